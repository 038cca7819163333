import math
import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402
import post  # noqa: E402
from measure import MeasureError  # noqa: E402
from test_post import figures, write_table  # noqa: E402


def decay_table(path, tau, step_volts, t_hit=5e-6, base=0.52, charge=1e-15):
    rows = []
    for i in range(4001):
        t = i * 10e-9
        current = charge / 10e-9 if t_hit < t <= t_hit + 10e-9 else 0.0
        out = base + (step_volts * math.exp(-(t - t_hit) / tau) if t > t_hit else 0.0)
        rows.append((t, out, current))
    write_table(path, ["time", "v(csa_out)", "i(vsense)"], rows)


class DecayFit(unittest.TestCase):
    def test_known_time_constant(self):
        time = [i * 10e-9 for i in range(2001)]
        values = [0.5 + 2e-3 * math.exp(-t / 5e-6) for t in time]
        self.assertAlmostEqual(measure.decay_time_constant(time, values, 1e-6, 8e-6, 0.5), 5e-6, delta=0.01e-6)

    def test_wrong_final_value_biases_the_fit(self):
        # A final value taken too low stretches the apparent time constant.
        time = [i * 10e-9 for i in range(2001)]
        values = [0.5 + 2e-3 * math.exp(-t / 5e-6) for t in time]
        self.assertGreater(measure.decay_time_constant(time, values, 1e-6, 8e-6, 0.4995), 5.5e-6)

    def test_rising_signal_fails(self):
        time = [i * 10e-9 for i in range(2001)]
        values = [0.5 + 2e-3 * (1 - math.exp(-t / 5e-6)) + 1e-4 for t in time]
        with self.assertRaises(MeasureError):
            measure.decay_time_constant(time, values, 1e-6, 8e-6, 0.5)

    def test_signal_below_final_fails(self):
        time = [i * 10e-9 for i in range(2001)]
        values = [0.5 - 2e-3 * math.exp(-t / 5e-6) for t in time]
        with self.assertRaises(MeasureError):
            measure.decay_time_constant(time, values, 1e-6, 8e-6, 0.5)


class DecayBench(unittest.TestCase):
    def setUp(self):
        self.run = tempfile.mkdtemp(prefix="tilpz_decay_")
        self.addCleanup(shutil.rmtree, self.run)

    def test_two_time_constants(self):
        for tau in (5e-6, 2.5e-6):
            decay_table(os.path.join(self.run, "decay.txt"), tau, 2e-3)
            values = figures(post.decay, self.run)
            self.assertAlmostEqual(values["tau_us"], tau * 1e6, delta=0.02 * tau * 1e6)
            self.assertAlmostEqual(values["step_mv"], 2.0, delta=0.05)

    def test_missing_table_fails(self):
        with self.assertRaises(MeasureError):
            figures(post.decay, self.run)


class CorePoleZero(unittest.TestCase):
    def setUp(self):
        self.run = tempfile.mkdtemp(prefix="tilpz_core_pz_")
        self.addCleanup(shutil.rmtree, self.run)

    def write(self, gain_mv_fc, tail):
        # A 20 fC hit at 1 us, a CR-RC pulse of 100 ns, and a flat tail of the given share.
        rows = []
        t_hit, charge = 1e-6, 20e-15
        for i in range(6001):
            t = i * 2e-9
            current = charge / 10e-9 if t_hit - 5e-9 < t <= t_hit + 5e-9 else 0.0
            x = (t - t_hit) / 100e-9
            height = gain_mv_fc * 1e-3 * 20
            out = 0.5 + (height * (x * math.exp(1 - x) + tail * (1 - math.exp(-x))) if t > t_hit else 0.0)
            rows.append((t, out, current))
        write_table(os.path.join(self.run, "core_pz.txt"), ["time", "v(out)", "i(vsense)"], rows)

    def test_gain_and_undershoot(self):
        self.write(25.0, -0.02)
        values = figures(post.core_pz, self.run)
        self.assertAlmostEqual(values["gain_mv_fc"], 25.0, delta=0.5)
        self.assertAlmostEqual(values["undershoot_pct"], 2.0, delta=0.3)
        self.write(12.5, 0.01)
        values = figures(post.core_pz, self.run)
        self.assertAlmostEqual(values["gain_mv_fc"], 12.5, delta=0.3)
        self.assertEqual(values["undershoot_pct"], 0)

    def test_missing_table_fails(self):
        with self.assertRaises(MeasureError):
            figures(post.core_pz, self.run)
