import os
import re
import shutil
import subprocess
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASE = os.path.join(HERE, "cases", "calibrate_crrc.sp")
FRAGMENT = os.path.join(HERE, "..", "benches", "lib", "calibrate.ctl")


def calibrate(base, on_out=False):
    """Run the calibration search on the ideal CR-RC case with RC products of base * s(code)."""
    folder = tempfile.mkdtemp(prefix="tilpz_cal_")
    try:
        with open(CASE) as handle:
            text = handle.read()
        text = text.replace("base=100n", "base=%s" % base)
        text = text.replace("../../benches/lib/calibrate.ctl", os.path.abspath(FRAGMENT))
        if on_out:
            text = text.replace(".include", "set cal_on_out\n.include", 1)
        deck = os.path.join(folder, "case.sp")
        with open(deck, "w") as handle:
            handle.write(text)
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=300)
    finally:
        shutil.rmtree(folder)
    log = result.stdout + result.stderr
    code = re.search(r"^code = ([-0-9.e+]+)", log, re.M)
    tp = re.search(r"^tp_cal_ns = ([-0-9.e+]+)", log, re.M)
    if result.returncode != 0 or not code or not tp:
        raise AssertionError("calibration run failed:\n%s" % log[-2000:])
    return int(round(float(code.group(1)))), float(tp.group(1))


class Calibration(unittest.TestCase):
    def test_nominal_shaper(self):
        # s(12) = 0.987 gives 98.7 ns plus the 1 ns edge; code 13 gives 106.2 ns.
        code, tp = calibrate("100n")
        self.assertEqual(code, 12)
        self.assertAlmostEqual(tp, 99.7, delta=1.0)

    def test_first_code_past_target_kept(self):
        # s(12) of 101 ns gives 100.6 ns, nearer than code 11 at 94.3 ns.
        code, tp = calibrate("101n")
        self.assertEqual(code, 12)
        self.assertAlmostEqual(tp, 100.6, delta=1.0)

    def test_slow_shaper(self):
        # s(9) = 0.810 of 120 ns gives 98.2 ns, nearer than code 10 at 104.8 ns.
        code, tp = calibrate("120n")
        self.assertEqual(code, 9)
        self.assertAlmostEqual(tp, 98.2, delta=1.0)

    def test_calibration_on_out(self):
        # The case's tout follows out only while ten is raised, which cal_on_out skips.
        code, tp = calibrate("120n", on_out=True)
        self.assertEqual(code, 9)
        self.assertAlmostEqual(tp, 98.2, delta=1.0)

    def test_end_of_range(self):
        # Even code 15 peaks early on a fast shaper; the search must stop there.
        code, _ = calibrate("60n")
        self.assertEqual(code, 15)
