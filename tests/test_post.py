import contextlib
import io
import math
import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import post  # noqa: E402
from measure import MeasureError  # noqa: E402


def write_table(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in rows:
            handle.write(" " + " ".join("%.9e" % value for value in row) + "\n")


def figures(function, run):
    buffer = io.StringIO()
    with contextlib.redirect_stdout(buffer):
        function(run)
    values = {}
    for line in buffer.getvalue().splitlines():
        if " = " in line:
            name, _, value = line.partition(" = ")
            values[name] = float(value)
    return values


class Run(unittest.TestCase):
    def setUp(self):
        self.run = tempfile.mkdtemp(prefix="tilpz_post_")
        self.addCleanup(shutil.rmtree, self.run)


class LoopMargin(Run):
    def write_loop(self, name, margin_deg, unity_hz):
        # An ideal transconductor across a feedback conductance, with a load that gives
        # the return ratio a pole at unity_hz / 100 and a second one placed for margin_deg.
        frequencies = [10 ** (3 + i / 20) for i in range(141)]
        inputs, outputs = [], []
        for f in frequencies:
            ratio = 100 / (1 + 1j * f / (unity_hz / 100)) * complexexp(90 - margin_deg, f, unity_hz)
            y_f = 1e-3
            y_a = y_b = 1e-3
            gm = ratio * ((y_a + y_f) * (y_b + y_f) - y_f ** 2) / y_f
            y11, y12, y21, y22 = y_a + y_f, -y_f, -y_f + gm, y_b + y_f
            det = y11 * y22 - y12 * y21
            z11, z21, z12, z22 = y22 / det, -y21 / det, -y12 / det, y11 / det
            inputs.append((f, z11.real, z11.imag, z21.real, z21.imag))
            outputs.append((f, z12.real, z12.imag, z22.real, z22.imag))
        write_table(os.path.join(self.run, "%s_input.txt" % name), ["frequency", "a", "a", "b", "b"], inputs)
        write_table(os.path.join(self.run, "%s_output.txt" % name), ["frequency", "a", "a", "b", "b"], outputs)

    def test_lowest_of_two_in_both_orders(self):
        self.write_loop("a2_on", 75, 10e6)
        self.write_loop("a1", 70, 30e6)
        self.write_loop("a2", 50, 10e6)
        values = figures(post.shaper_loop, self.run)
        self.assertAlmostEqual(values["pm_a1_deg"], 70, delta=1.0)
        self.assertAlmostEqual(values["pm_a2_deg"], 50, delta=1.0)
        self.assertAlmostEqual(values["pm_deg"], 50, delta=1.0)
        self.write_loop("a1", 50, 30e6)
        self.write_loop("a2", 70, 10e6)
        self.assertAlmostEqual(figures(post.shaper_loop, self.run)["pm_deg"], 50, delta=1.0)

    def test_buffer_on_counts(self):
        self.write_loop("a1", 70, 30e6)
        self.write_loop("a2", 66, 10e6)
        self.write_loop("a2_on", 62, 10e6)
        values = figures(post.shaper_loop, self.run)
        self.assertAlmostEqual(values["pm_a2_on_deg"], 62, delta=1.0)
        self.assertAlmostEqual(values["pm_deg"], 62, delta=1.0)

    def test_missing_table_fails(self):
        self.write_loop("a1", 70, 30e6)
        self.write_loop("a2", 70, 10e6)
        with self.assertRaises(MeasureError):
            figures(post.shaper_loop, self.run)


def complexexp(extra_deg, f, unity_hz):
    """A phase lag that reaches extra_deg at unity_hz, from a second pole."""
    pole = unity_hz / math.tan(math.radians(extra_deg)) if extra_deg > 0 else 1e30
    return 1 / (1 + 1j * f / pole) * abs(1 + 1j * unity_hz / pole)


def sequence_table(path, edges):
    """Hits of 4, 2 and 20 fC at 2, 5 and 8 us, 25 mV/fC CR-RC pulses, and hit high over edges."""
    rows = []
    step = 1e-9
    hits = [(2e-6, 0.4e-6), (5e-6, 0.2e-6), (8e-6, 2e-6)]
    for i in range(int(11e-6 / step) + 1):
        t = i * step
        current = sum(amplitude for start, amplitude in hits if start < t <= start + 10e-9)
        out = 0.5 + sum(
            25e-3 * amplitude * 10e-9 / 1e-15 * (t - start) / 100e-9 * math.exp(1 - (t - start) / 100e-9)
            for start, amplitude in hits if t > start)
        hit = 1.8 if any(a <= t < b for a, b in edges) else 0.0
        rows.append((t, out, hit, current))
    write_table(path, ["time", "v(out)", "v(hit)", "i(vsense)"], rows)


class Channel(Run):
    def write_channel(self, edges):
        sequence_table(os.path.join(self.run, "channel.txt"), edges)

    def test_clean_sequence(self):
        self.write_channel([(2.05e-6, 2.2e-6), (5.05e-6, 5.2e-6), (8.05e-6, 8.6e-6)])
        values = figures(post.channel, self.run)
        self.assertAlmostEqual(values["gain_mv_fc"], 25, delta=0.3)
        self.assertEqual(values["errors"], 0)

    def test_missed_and_false(self):
        self.write_channel([(2.05e-6, 2.2e-6), (8.05e-6, 8.6e-6), (9.5e-6, 9.6e-6)])
        values = figures(post.channel, self.run)
        self.assertEqual(values["missed"], 1)
        self.assertEqual(values["false_hits"], 1)
        self.assertEqual(values["errors"], 2)


class Startup(Run):
    def write_startup(self, final_amps, tau, input_tau=2e-6, out_tau=3e-6, dc=True, vgr_tau=8e-6):
        # The bias current rises after the ramp; the CSA current and out approach their
        # DC values (400 uA and 0.5 V) from zero and from 50 mV above.
        rows = []
        for i in range(5001):
            t = i * 20e-9
            late = max(t - 10e-6, 0.0)
            current = 0 if t < 10e-6 else final_amps * (1 - math.exp(-late / tau))
            csa = 400e-6 * (1 - math.exp(-late / input_tau))
            out = 0.5 + 50e-3 * math.exp(-late / out_tau)
            vgr = 0.4 + 0.1 * math.exp(-late / vgr_tau)
            rows.append((t, current, csa, out, vgr))
        write_table(os.path.join(self.run, "startup.txt"),
                    ["time", "bias_current", "input_current", "output", "v(vgr)"], rows)
        with open(os.path.join(self.run, "startup_values.txt"), "w") as handle:
            handle.write("ramp_end = 1.0e-05\n")
        if dc:
            with open(os.path.join(self.run, "ready_values.txt"), "w") as handle:
                handle.write("input_dc = 4.0e-04\nout_dc = 5.0e-01\nvgr_dc = 4.0e-01\n")

    def test_known_delay(self):
        self.write_startup(5e-6, 1e-6)
        self.assertAlmostEqual(figures(post.startup, self.run)["time_us"], math.log(10), delta=0.03)

    def test_no_figure_when_dead(self):
        self.write_startup(0.5e-6, 1e-6)
        values = figures(post.startup, self.run)
        self.assertNotIn("time_us", values)
        self.assertNotIn("ready_us", values)

    def test_ready_is_the_later_entry_in_both_orders(self):
        self.write_startup(5e-6, 1e-6, input_tau=5e-6, out_tau=2e-6)
        values = figures(post.startup, self.run)
        self.assertAlmostEqual(values["input_entry_us"], 5 * math.log(100), delta=0.05)
        self.assertAlmostEqual(values["out_entry_us"], 2 * math.log(25), delta=0.05)
        self.assertAlmostEqual(values["ready_us"], 5 * math.log(100), delta=0.05)
        self.write_startup(5e-6, 1e-6, input_tau=1e-6, out_tau=4e-6)
        values = figures(post.startup, self.run)
        self.assertAlmostEqual(values["ready_us"], 4 * math.log(25), delta=0.05)

    def test_vgr_entry(self):
        self.write_startup(5e-6, 1e-6, vgr_tau=8e-6)
        self.assertAlmostEqual(figures(post.startup, self.run)["vgr_entry_us"], 8 * math.log(10), delta=0.05)
        self.write_startup(5e-6, 1e-6, vgr_tau=4e-6)
        self.assertAlmostEqual(figures(post.startup, self.run)["vgr_entry_us"], 4 * math.log(10), delta=0.05)

    def test_missing_dc_values_fail(self):
        self.write_startup(5e-6, 1e-6, dc=False)
        with self.assertRaises(MeasureError):
            figures(post.startup, self.run)

    def test_garbled_table_fails(self):
        self.write_startup(5e-6, 1e-6)
        with open(os.path.join(self.run, "startup.txt"), "a") as handle:
            handle.write(" 1.0e-04 nan 4.0e-04\n")
        with self.assertRaises(MeasureError):
            figures(post.startup, self.run)


class TestBuffer(Run):
    def write_buffer(self, shift, off_farads=3e-15, off_amps=0.2e-9):
        rows = []
        step = 0.2e-9
        for i in range(int(3e-6 / step) + 1):
            t = i * step
            current = 0.4e-6 if 2e-6 < t <= 2.01e-6 else 0.0
            out = 0.52 + (0.1 * (t - 2.005e-6) / 60e-9 * math.exp(1 - (t - 2.005e-6) / 60e-9) if t > 2.005e-6 else 0)
            late = t - 2.005e-6 - shift
            tout = 1.05 + (0.094 * late / 60e-9 * math.exp(1 - late / 60e-9) if late > 0 else 0)
            rows.append((t, out, tout, current))
        write_table(os.path.join(self.run, "tbuf.txt"), ["time", "v(out)", "v(tout)", "i(vsense)"], rows)
        for state, farads in (("off", off_farads), ("on", 15e-15)):
            sweep = []
            for k in range(21):
                f = 10 ** (6 + k / 10)
                sweep.append((f, 1.0, 0.0, 1e-9, 2 * math.pi * f * farads))
            write_table(os.path.join(self.run, "tbuf_%s.txt" % state),
                        ["frequency", "v(probe_pin)", "v(probe_pin)", "i(vprobe_sense)", "i(vprobe_sense)"], sweep)
        with open(os.path.join(self.run, "tbuf_supply.txt"), "w") as handle:
            handle.write("off_supply_a = %g\nchannel_off_a = 7.3e-04\n" % off_amps)
            handle.write("on_supply_a = 2.17e-04\nchannel_on_a = 9.6e-04\n")

    def test_known_delay_and_load(self):
        self.write_buffer(1.5e-9)
        values = figures(post.tbuf, self.run)
        self.assertAlmostEqual(values["delay_ns"], 1.5, delta=0.05)
        self.assertAlmostEqual(values["tout_gain"], 0.94, delta=0.005)
        self.assertAlmostEqual(values["off_load_ff"], 3.0, delta=0.01)
        self.assertAlmostEqual(values["on_load_ff"], 15.0, delta=0.05)
        self.assertAlmostEqual(values["off_supply_na"], 0.2, delta=1e-6)
        self.assertAlmostEqual(values["channel_on_extra_ua"], 230, delta=0.01)

    def test_early_buffer_gives_negative_delay(self):
        self.write_buffer(-3e-9)
        self.assertAlmostEqual(figures(post.tbuf, self.run)["delay_ns"], -3.0, delta=0.05)

    def test_missing_supply_fails(self):
        self.write_buffer(1.5e-9)
        os.remove(os.path.join(self.run, "tbuf_supply.txt"))
        with self.assertRaises(MeasureError):
            figures(post.tbuf, self.run)

    def test_garbled_sweep_fails(self):
        self.write_buffer(1.5e-9)
        with open(os.path.join(self.run, "tbuf_off.txt"), "a") as handle:
            handle.write(" 1.0e8 nan 0 0 0\n")
        with self.assertRaises(MeasureError):
            figures(post.tbuf, self.run)


if __name__ == "__main__":
    unittest.main()


class Fallback(Run):
    def write_log(self, text):
        with open(os.path.join(self.run, "run.log"), "w") as handle:
            handle.write(text)

    def test_counts_each_fallback(self):
        once = "Note: Transient op started\nNote: Transient op finished successfully\n"
        self.write_log("Note: Starting source stepping\n" + once + "Initial Transient Solution\n" + once)
        self.assertEqual(figures(post.fallback, self.run)["optran_ops"], 2)

    def test_plain_operating_point_gives_zero(self):
        self.write_log("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
        self.assertEqual(figures(post.fallback, self.run)["optran_ops"], 0)

    def test_unfinished_fallback_fails(self):
        self.write_log("Note: Transient op started\n")
        with self.assertRaises(MeasureError):
            figures(post.fallback, self.run)

    def test_missing_log_fails(self):
        with self.assertRaises(MeasureError):
            figures(post.fallback, self.run)


class InjectionLine(Run):
    def write_line(self, hi_move, lo_move, gain=25e-3, hi_at=4e-6, lo_at=12e-6, with_values=True):
        rows = []
        for step in range(0, 2600):
            t = step * 10e-9
            out = 0.5
            if hi_at <= t < hi_at + 1e-6:
                out += hi_move
            if lo_at <= t < lo_at + 1e-6:
                out += lo_move
            current = 100e-9 if 20e-6 <= t < 20.01e-6 else 0.0
            if t >= 20e-6:
                out += gain * math.exp(1.0 - (t - 20e-6) / 100e-9) * (t - 20e-6) / 100e-9
            rows.append((t, out, current))
        write_table(os.path.join(self.run, "injection_line.txt"), ["time", "v(out)", "i(vsense)"], rows)
        if with_values:
            with open(os.path.join(self.run, "injection_line_values.txt"), "w") as handle:
                handle.write("hi_step_at = %g\nlo_step_at = %g\n" % (hi_at, lo_at))

    def test_known_moves(self):
        self.write_line(2.5e-3, -0.5e-3)
        values = figures(post.injection_line, self.run)
        self.assertAlmostEqual(values["gain_mv_fc"], 25, delta=0.5)
        self.assertAlmostEqual(values["tp_hi_fc"], 0.1, delta=0.005)
        self.assertAlmostEqual(values["tp_lo_fc"], 0.02, delta=0.001)
        self.assertAlmostEqual(values["line_fc"], 0.1, delta=0.005)

    def test_worst_line_in_both_orders(self):
        self.write_line(0.5e-3, -2.5e-3)
        values = figures(post.injection_line, self.run)
        self.assertAlmostEqual(values["line_fc"], 0.1, delta=0.005)

    def test_missing_step_times_fail(self):
        self.write_line(1e-3, 1e-3, with_values=False)
        with self.assertRaises(MeasureError):
            figures(post.injection_line, self.run)

    def test_hit_inside_a_window_fails(self):
        self.write_line(1e-3, 1e-3, lo_at=16e-6)
        with self.assertRaises(MeasureError):
            figures(post.injection_line, self.run)


class Threshold(Run):
    def write_trials(self, rows):
        write_table(os.path.join(self.run, "threshold_trials.txt"),
                    ["charge_fc", "hit_max_v", "vdd_v", "margin_v"], rows)

    def test_known_threshold_and_margin(self):
        self.write_trials([(0, 1e-6, 1.62, 0.021), (2, 1.62, 1.62, 0.021), (1, 1e-6, 1.62, 0.021),
                           (1.5, 1.62, 1.62, 0.021), (1.25, 1.62, 1.62, 0.021)])
        values = figures(post.threshold, self.run)
        self.assertAlmostEqual(values["threshold_fc"], 1.25, places=9)
        self.assertAlmostEqual(values["search_gap_fc"], 0.25, places=9)
        self.assertAlmostEqual(values["margin_mv"], 21.0, places=6)

    def test_stuck_high_is_zero(self):
        self.write_trials([(0, 1.62, 1.62, -0.007), (2, 1.62, 1.62, -0.007), (1, 1.62, 1.62, -0.007)])
        values = figures(post.threshold, self.run)
        self.assertEqual(values["threshold_fc"], 0.0)
        self.assertAlmostEqual(values["margin_mv"], -7.0, places=6)

    def test_missing_trials_fail(self):
        with self.assertRaises(MeasureError):
            figures(post.threshold, self.run)

    def test_garbled_trials_fail(self):
        with open(os.path.join(self.run, "threshold_trials.txt"), "w") as handle:
            handle.write("charge_fc hit_max_v vdd_v margin_v\n0 1e-6 1.62 0.02\n2 fired 1.62 0.02\n")
        with self.assertRaises(MeasureError):
            figures(post.threshold, self.run)
