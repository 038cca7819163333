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


def crrc(t, peak, tau=100e-9):
    """CR-RC pulse of the given peak, starting at t = 0."""
    if t <= 0:
        return 0.0
    return peak * (t / tau) * math.exp(1 - t / tau)


def current_pulse(t, start, charge):
    """10 ns of current with 1 ns edges, as the benches' detector gives."""
    top = charge / 10e-9
    if t <= start or t >= start + 11e-9:
        return 0.0
    return top * min(1.0, (t - start) / 1e-9, (start + 11e-9 - t) / 1e-9)


def time_grid(end, step, pulses):
    """Uniform samples with 0.25 ns ones across each pulse."""
    times = {round(i * step, 15) for i in range(int(round(end / step)) + 1)}
    for start in pulses:
        times.update(round(start - 2e-9 + k * 0.25e-9, 15) for k in range(61))
    return sorted(times)


# SUPPLY STEP

def supply_table(path, moves, gain_mv_fc=25.0, order=("up", "down"), hits=(), hit_high_from=None, step=10e-9):
    """Idle channel with a 4 fC hit at 2 us and vdd steps of 20 mV at 10 and 50 us.

    moves gives the peak of out's answer to each step in volts, a CR-RC pulse 300 ns long.
    """
    supply = 1.8 if order[0] == "up" else 1.82
    levels = {"up": 0.02, "down": -0.02}
    rows = []
    for t in time_grid(90e-6, step, (2e-6,)):
        vdd = supply
        for t_step, name in ((10e-6, order[0]), (50e-6, order[1])):
            if t > t_step:
                vdd += levels[name] * min(1.0, (t - t_step) / 10e-9)
        out = 0.52 + crrc(t - 2e-6, gain_mv_fc * 1e-3 * 4)
        for t_step, name in ((10e-6, order[0]), (50e-6, order[1])):
            out += crrc(t - t_step, moves[name], tau=300e-9)
        high = 2.05e-6 < t < 2.3e-6 or any(start < t < start + 100e-9 for start in hits)
        if hit_high_from is not None and t > hit_high_from:
            high = True
        rows.append((t, out, 1.8 if high else 0.0, vdd, current_pulse(t, 2e-6, 4e-15)))
    write_table(path, ["time", "v(out)", "v(hit)", "v(vdd)", "i(vsense)"], rows)


class SupplyStep(unittest.TestCase):
    def setUp(self):
        self.run = tempfile.mkdtemp(prefix="tilpz_supply_")
        self.addCleanup(shutil.rmtree, self.run)
        self.path = os.path.join(self.run, "supply_step.txt")

    def test_known_moves(self):
        supply_table(self.path, {"up": -5e-3, "down": 3e-3})
        values = figures(post.supply_step, self.run)
        self.assertAlmostEqual(values["gain_mv_fc"], 25.0, delta=0.2)
        self.assertAlmostEqual(values["up_mv"], -5.0, delta=0.1)
        self.assertAlmostEqual(values["down_mv"], 3.0, delta=0.1)
        self.assertAlmostEqual(values["up_fc"], 0.2, delta=0.005)
        self.assertAlmostEqual(values["move_fc"], 0.2, delta=0.005)
        self.assertEqual(values["hits"], 0)

    def test_worst_step_in_both_orders(self):
        supply_table(self.path, {"up": 3e-3, "down": -6e-3})
        self.assertAlmostEqual(figures(post.supply_step, self.run)["move_fc"], 0.24, delta=0.005)
        supply_table(self.path, {"up": 6e-3, "down": -3e-3}, order=("down", "up"))
        values = figures(post.supply_step, self.run)
        self.assertAlmostEqual(values["up_mv"], 6.0, delta=0.1)
        self.assertAlmostEqual(values["down_mv"], -3.0, delta=0.1)
        self.assertAlmostEqual(values["move_fc"], 0.24, delta=0.005)

    def test_charge_follows_the_gain(self):
        supply_table(self.path, {"up": -5e-3, "down": 3e-3}, gain_mv_fc=12.5)
        self.assertAlmostEqual(figures(post.supply_step, self.run)["move_fc"], 0.4, delta=0.01)

    def test_false_hits_are_counted(self):
        supply_table(self.path, {"up": -5e-3, "down": 3e-3}, hits=(50.1e-6,))
        self.assertEqual(figures(post.supply_step, self.run)["hits"], 1)
        supply_table(self.path, {"up": -5e-3, "down": 3e-3}, hit_high_from=5e-6)
        self.assertEqual(figures(post.supply_step, self.run)["hits"], 1)
        supply_table(self.path, {"up": -5e-3, "down": 3e-3}, hit_high_from=2.1e-6)
        self.assertEqual(figures(post.supply_step, self.run)["hits"], 1)

    def test_one_step_only_fails(self):
        supply_table(self.path, {"up": -5e-3, "down": 3e-3}, order=("up", "up"))
        with self.assertRaises(MeasureError):
            figures(post.supply_step, self.run)

    def test_missing_table_fails(self):
        with self.assertRaises(MeasureError):
            figures(post.supply_step, self.run)

    def test_garbled_table_fails(self):
        supply_table(self.path, {"up": -5e-3, "down": 3e-3})
        with open(self.path, "a") as handle:
            handle.write(" 9.1e-05 nan 0 1.8 0\n")
        with self.assertRaises(MeasureError):
            figures(post.supply_step, self.run)


# OVERLOAD

def overload_table(path, dip, fall_tau=1e-6, reference_peak=0.5, first=20e-15, second=200e-15, end=60e-6):
    """A reference hit at 2 us and an overload at 30 us that holds out at the rail for 0.5 us.

    Out then drops to dip below its baseline and returns with fall_tau.
    """
    base = 0.5
    rows = []
    for t in time_grid(end, 5e-9, (2e-6, 30e-6)):
        out = base + crrc(t - 2e-6, reference_peak)
        if 30e-6 < t <= 30.5e-6:
            out = 1.75
        elif t > 30.5e-6:
            out = base - dip * math.exp(-(t - 30.5e-6) / fall_tau)
        current = current_pulse(t, 2e-6, first) + current_pulse(t, 30e-6, second)
        rows.append((t, out, current))
    write_table(path, ["time", "v(out)", "i(vsense)"], rows)


class Overload(unittest.TestCase):
    def setUp(self):
        self.run = tempfile.mkdtemp(prefix="tilpz_overload_")
        self.addCleanup(shutil.rmtree, self.run)
        self.path = os.path.join(self.run, "overload.txt")

    def test_known_dip_and_recovery(self):
        overload_table(self.path, 20e-3)
        values = figures(post.overload, self.run)
        self.assertAlmostEqual(values["reference_fc"], 20.0, delta=0.1)
        self.assertAlmostEqual(values["overload_fc"], 200.0, delta=1.0)
        self.assertAlmostEqual(values["dip_mv"], 20.0, delta=0.1)
        self.assertAlmostEqual(values["dip_pct"], 4.0, delta=0.05)
        # 0.5 us on the rail, then 1 us times ln 2 down to 10 mV, from the pulse centre
        self.assertAlmostEqual(values["recovery_us"], 0.5 - 0.005 + math.log(2), delta=0.01)

    def test_dip_share_follows_the_reference(self):
        overload_table(self.path, 20e-3, reference_peak=0.25)
        self.assertAlmostEqual(figures(post.overload, self.run)["dip_pct"], 8.0, delta=0.1)

    def test_small_dip_recovers_off_the_rail(self):
        overload_table(self.path, 5e-3, fall_tau=3e-6)
        values = figures(post.overload, self.run)
        self.assertAlmostEqual(values["dip_mv"], 5.0, delta=0.1)
        self.assertAlmostEqual(values["recovery_us"], 0.5, delta=0.01)

    def test_no_dip_reads_zero(self):
        overload_table(self.path, -30e-3)
        self.assertEqual(figures(post.overload, self.run)["dip_mv"], 0.0)

    def test_overload_first_fails(self):
        overload_table(self.path, 20e-3, first=200e-15, second=20e-15)
        with self.assertRaises(MeasureError):
            figures(post.overload, self.run)

    def test_short_table_fails(self):
        overload_table(self.path, 20e-3, end=40e-6)
        with self.assertRaises(MeasureError):
            figures(post.overload, self.run)

    def test_never_back_fails(self):
        overload_table(self.path, 20e-3, fall_tau=1e-3)
        with self.assertRaises(MeasureError):
            figures(post.overload, self.run)

    def test_missing_table_fails(self):
        with self.assertRaises(MeasureError):
            figures(post.overload, self.run)

    def test_garbled_table_fails(self):
        overload_table(self.path, 20e-3)
        with open(self.path, "a") as handle:
            handle.write(" 6.1e-05 0.5\n")
        with self.assertRaises(MeasureError):
            figures(post.overload, self.run)


if __name__ == "__main__":
    unittest.main()
