import math
import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import post  # noqa: E402
from measure import MeasureError  # noqa: E402
from test_post import figures, write_table  # noqa: E402


def hit_table(path, tau, charge=4e-15, gain=25e-3 / 1e-15, t_hit=0.4e-6):
    """CR-RC pulse after a 10 ns detector pulse centred on t_hit; it peaks tau after t_hit."""
    rows = []
    start = t_hit - 5e-9
    for i in range(3001):
        t = i * 1e-9
        current = charge / 10e-9 if start < t <= start + 10e-9 else 0.0
        x = (t - t_hit) / tau
        out = 0.45 + (gain * charge * x * math.exp(1 - x) if t > t_hit else 0.0)
        rows.append((t, out, current))
    write_table(path, ["time", "v(out)", "i(vsense)"], rows)


class Peaking(unittest.TestCase):
    def setUp(self):
        self.run = tempfile.mkdtemp(prefix="tilpz_peaking_")
        self.addCleanup(shutil.rmtree, self.run)

    def test_shift_in_both_orders(self):
        hit_table(os.path.join(self.run, "peaking.txt"), 104e-9)
        hit_table(os.path.join(self.run, "peaking_out.txt"), 100e-9)
        values = figures(post.peaking, self.run)
        self.assertAlmostEqual(values["tp_ns"], 104, delta=1.0)
        self.assertAlmostEqual(values["tp_out_cal_ns"], 100, delta=1.0)
        self.assertAlmostEqual(values["cal_shift_ns"], 4, delta=0.3)
        self.assertAlmostEqual(values["gain_mv_fc"], 25, delta=0.3)
        hit_table(os.path.join(self.run, "peaking.txt"), 97e-9)
        self.assertAlmostEqual(figures(post.peaking, self.run)["cal_shift_ns"], -3, delta=0.3)

    def test_missing_second_calibration_fails(self):
        hit_table(os.path.join(self.run, "peaking.txt"), 100e-9)
        with self.assertRaises(MeasureError):
            figures(post.peaking, self.run)
