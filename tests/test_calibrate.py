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
        # s(12) = 0.986 peaks 98.6 ns after the step's centre, code 13 105.3 ns. The test pin adds
        # the buffer's 1.2 ns, which the 106.2 ns target allows for: 106.5 ns is nearer than 99.8.
        code, tp = calibrate("100n")
        self.assertEqual(code, 13)
        self.assertAlmostEqual(tp, 106.5, delta=0.5)

    def test_first_code_past_target_kept(self):
        # s(13) of 101 ns gives 106.4 ns, 107.6 ns on the test pin, nearer than code 12 at 100.8.
        code, tp = calibrate("101n")
        self.assertEqual(code, 13)
        self.assertAlmostEqual(tp, 107.6, delta=0.5)

    def test_slow_shaper(self):
        # s(10) = 0.865 of 120 ns gives 103.8 ns, 105.0 ns on the test pin, nearer than code 11
        # at 112.1 ns: the code below the first past the target is kept.
        code, tp = calibrate("120n")
        self.assertEqual(code, 10)
        self.assertAlmostEqual(tp, 105.0, delta=0.5)

    def test_calibration_on_out(self):
        # The case's tout follows out only while ten is raised, which cal_on_out skips.
        code, tp = calibrate("120n", on_out=True)
        self.assertEqual(code, 10)
        self.assertAlmostEqual(tp, 103.8, delta=0.5)

    def test_end_of_range(self):
        # Even code 15 peaks early on a fast shaper; the search must stop there.
        code, _ = calibrate("60n")
        self.assertEqual(code, 15)
