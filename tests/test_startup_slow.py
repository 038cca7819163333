import math
import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import post  # noqa: E402
from measure import MeasureError  # noqa: E402
from test_post import figures, write_table  # noqa: E402

RAMP_END = 1e-3


class SlowRamp(unittest.TestCase):
    def setUp(self):
        self.run = tempfile.mkdtemp(prefix="tilpz_slow_")
        self.addCleanup(shutil.rmtree, self.run)

    def write_ramp(self, input_tau=4e-6, out_tau=6e-6, out_step=50e-3, release=RAMP_END, dc=True, ramp_end=True):
        # The CSA sits latched at zero current and out 0.2 V low until release, then both
        # approach their DC values (300 uA and 0.55 V); out starts out_step from its own.
        rows = []
        for i in range(6501):
            t = i * 0.2e-6
            late = t - release
            if late < 0:
                csa, out = 0.0, 0.35
            else:
                csa = 300e-6 * (1 - math.exp(-late / input_tau))
                out = 0.55 + out_step * math.exp(-late / out_tau)
            rows.append((t, 5e-6, csa, out, 0.2))
        write_table(os.path.join(self.run, "startup_slow.txt"),
                    ["time", "bias_current", "input_current", "output", "v(vgr)"], rows)
        with open(os.path.join(self.run, "startup_slow_values.txt"), "w") as handle:
            if ramp_end:
                handle.write("ramp_end = %.6e\n" % RAMP_END)
        if dc:
            with open(os.path.join(self.run, "ready_values.txt"), "w") as handle:
                handle.write("input_dc = 3.0e-04\nout_dc = 5.5e-01\nvgr_dc = 2.0e-01\n")

    def test_known_answer_from_the_ramp_end(self):
        self.write_ramp()
        values = figures(post.startup_slow, self.run)
        self.assertAlmostEqual(values["input_entry_us"], 4 * math.log(100), delta=0.05)
        self.assertAlmostEqual(values["out_entry_us"], 6 * math.log(25), delta=0.05)
        self.assertAlmostEqual(values["ready_us"], 6 * math.log(25), delta=0.05)

    def test_late_release_counts_in_full(self):
        self.write_ramp(release=RAMP_END + 60e-6)
        values = figures(post.startup_slow, self.run)
        self.assertAlmostEqual(values["ready_us"], 60 + 6 * math.log(25), delta=0.05)

    def test_ready_is_the_later_entry_in_both_orders(self):
        self.write_ramp(input_tau=8e-6, out_tau=2e-6)
        values = figures(post.startup_slow, self.run)
        self.assertAlmostEqual(values["ready_us"], 8 * math.log(100), delta=0.05)
        self.write_ramp(input_tau=2e-6, out_tau=8e-6)
        values = figures(post.startup_slow, self.run)
        self.assertAlmostEqual(values["ready_us"], 8 * math.log(25), delta=0.05)

    def test_out_from_below(self):
        self.write_ramp(out_step=-50e-3)
        values = figures(post.startup_slow, self.run)
        self.assertAlmostEqual(values["out_entry_us"], 6 * math.log(25), delta=0.05)

    def test_still_outside_at_the_end_fails(self):
        self.write_ramp(release=RAMP_END + 299e-6)
        with self.assertRaises(MeasureError):
            figures(post.startup_slow, self.run)

    def test_missing_ramp_end_fails(self):
        self.write_ramp(ramp_end=False)
        with self.assertRaises(MeasureError):
            figures(post.startup_slow, self.run)

    def test_missing_dc_values_fail(self):
        self.write_ramp(dc=False)
        with self.assertRaises(MeasureError):
            figures(post.startup_slow, self.run)

    def test_missing_table_fails(self):
        self.write_ramp()
        os.remove(os.path.join(self.run, "startup_slow.txt"))
        with self.assertRaises(MeasureError):
            figures(post.startup_slow, self.run)

    def test_garbled_table_fails(self):
        self.write_ramp()
        with open(os.path.join(self.run, "startup_slow.txt"), "a") as handle:
            handle.write(" 1.4e-03 nan 3.0e-04\n")
        with self.assertRaises(MeasureError):
            figures(post.startup_slow, self.run)


if __name__ == "__main__":
    unittest.main()
