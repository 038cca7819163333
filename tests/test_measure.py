import cmath
import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def crrc(time, t0, tau, height):
    """Unit CR-RC pulse of the given height, starting at t0."""
    return [0.0 if t < t0 else height * (t - t0) / tau * math.exp(1 - (t - t0) / tau) for t in time]


def trapezoid(t, start, width, height, edge=1e-9):
    """Current pulse of the detector model: linear edges, charge height * width."""
    if t <= start or t >= start + width + edge:
        return 0.0
    if t < start + edge:
        return height * (t - start) / edge
    if t > start + width:
        return height * (start + width + edge - t) / edge
    return height


def grid(stop, step):
    return [i * step for i in range(int(round(stop / step)) + 1)]


class Waveforms(unittest.TestCase):
    def test_peak_of_crrc(self):
        time = grid(2e-6, 1e-9)
        out = [0.5 + v for v in crrc(time, 1e-6, 100e-9, 0.1)]
        base, t_peak, height = measure.pulse_height(time, out, 1e-6)
        self.assertAlmostEqual(base, 0.5, places=9)
        self.assertAlmostEqual(t_peak, 1.1e-6, delta=0.5e-9)
        self.assertAlmostEqual(height, 0.1, delta=1e-5)

    def test_negative_pulse_has_negative_height(self):
        time = grid(2e-6, 1e-9)
        out = [0.5 - v for v in crrc(time, 1e-6, 100e-9, 0.1)]
        _, _, height = measure.pulse_height(time, out, 1e-6)
        self.assertLess(height, 0.01)

    def test_pulse_centre_and_charge(self):
        time = grid(4e-6, 0.5e-9)
        current = [trapezoid(t, 2e-6, 10e-9, 2e-6) for t in time]
        (start, centre, charge), = measure.pulses(time, current)
        self.assertAlmostEqual(centre, 2.0055e-6, delta=0.2e-9)
        self.assertAlmostEqual(charge, 20e-15, delta=0.3e-15)

    def test_pulse_sign_is_kept(self):
        time = grid(4e-6, 0.5e-9)
        current = [trapezoid(t, 2e-6, 10e-9, -2e-6) for t in time]
        (_, _, charge), = measure.pulses(time, current)
        self.assertLess(charge, 0)

    def test_two_pulses_in_order(self):
        time = grid(8e-6, 0.5e-9)
        current = [trapezoid(t, 2e-6, 10e-9, 0.4e-6) + trapezoid(t, 5e-6, 10e-9, 2e-6) for t in time]
        found = measure.pulses(time, current)
        self.assertEqual(len(found), 2)
        self.assertAlmostEqual(found[0][2] / found[1][2], 0.2, delta=0.002)

    def test_small_pulse_beside_large_one(self):
        time = grid(12e-6, 0.5e-9)
        current = [trapezoid(t, 2e-6, 10e-9, 0.4e-6) + trapezoid(t, 5e-6, 10e-9, 0.2e-6)
                   + trapezoid(t, 8e-6, 10e-9, 2e-6) for t in time]
        charges = [charge / 1e-15 for _, _, charge in measure.pulses(time, current)]
        self.assertEqual(len(charges), 3)
        for found, expected in zip(charges, (4, 2, 20)):
            self.assertAlmostEqual(found, expected, delta=0.02 * expected)

    def test_edges_direction(self):
        time = grid(10, 1)
        values = [0, 0, 1, 1, 1, 0, 0, 1, 0, 0, 0]
        self.assertEqual(measure.edges(time, values, 0.5, rising=True), [1.5, 6.5])
        self.assertEqual(measure.edges(time, values, 0.5, rising=False), [4.5, 7.5])

    def test_step_time(self):
        time = grid(2e-6, 1e-9)
        values = [0.9 if t < 1e-6 else 0.86 if t > 1.002e-6 else 0.9 - 0.04 * (t - 1e-6) / 2e-9 for t in time]
        self.assertAlmostEqual(measure.step_time(time, values), 1.001e-6, delta=0.05e-9)

    def test_mean(self):
        time = grid(10e-6, 10e-9)
        values = [1e-3 if t < 5e-6 else 3e-3 for t in time]
        self.assertAlmostEqual(measure.mean(time, values, 0, 10e-6), 2e-3, delta=1e-5)
        self.assertAlmostEqual(measure.mean(time, values, 6e-6, 10e-6), 3e-3, delta=1e-9)


class Undershoot(unittest.TestCase):
    def waveform(self, tail):
        time = grid(28e-6, 5e-9)
        pulse = crrc(time, 2e-6, 100e-9, 0.5)
        out = [0.5 + p + (tail * 0.5 * math.exp(-(t - 5e-6) / 3e-6) if t > 5e-6 else 0) for t, p in zip(time, pulse)]
        return time, out

    def test_known_undershoot(self):
        time, out = self.waveform(-0.005)
        self.assertAlmostEqual(measure.undershoot_pct(time, out, 2e-6), 0.5, delta=0.02)

    def test_overshoot_tail_is_zero(self):
        time, out = self.waveform(+0.005)
        self.assertEqual(measure.undershoot_pct(time, out, 2e-6), 0.0)

    def test_tail_sign(self):
        time, out = self.waveform(-0.005)
        self.assertAlmostEqual(measure.tail_pct(time, out, 2e-6), -0.5, delta=0.02)

    def test_short_table_fails(self):
        time, out = self.waveform(-0.005)
        cut = [i for i, t in enumerate(time) if t <= 20e-6]
        with self.assertRaises(MeasureError):
            measure.undershoot_pct([time[i] for i in cut], [out[i] for i in cut], 2e-6)


class Settling(unittest.TestCase):
    def test_exponential_settling(self):
        time = grid(100e-6, 10e-9)
        signal = [0 if t < 10e-6 else 15e-6 * (1 - math.exp(-(t - 10e-6) / 2e-6)) for t in time]
        delay, final = measure.settle_time(time, signal, 10e-6, 100e-6)
        self.assertAlmostEqual(final, 15e-6, delta=1e-9)
        self.assertAlmostEqual(delay, 2e-6 * math.log(10), delta=20e-9)

    def test_settled_during_ramp(self):
        time = grid(100e-6, 10e-9)
        signal = [15e-6 * min(1, t / 5e-6) for t in time]
        delay, _ = measure.settle_time(time, signal, 10e-6, 100e-6)
        self.assertEqual(delay, 0.0)

    def test_late_disturbance_counts(self):
        time = grid(100e-6, 10e-9)
        signal = [15e-6 if not 40e-6 < t < 41e-6 else 5e-6 for t in time]
        delay, _ = measure.settle_time(time, signal, 10e-6, 100e-6)
        self.assertAlmostEqual(delay, 31e-6 - 10e-9, delta=20e-9)


class BandEntry(unittest.TestCase):
    def test_exponential_entry(self):
        time = grid(100e-6, 10e-9)
        signal = [400e-6 * (1 - math.exp(-max(t - 10e-6, 0) / 5e-6)) for t in time]
        entry = measure.band_entry(time, signal, 400e-6, 4e-6, 10e-6)
        self.assertAlmostEqual(entry, 5e-6 * math.log(100), delta=20e-9)

    def test_last_entry_after_a_late_excursion(self):
        time = grid(100e-6, 10e-9)
        signal = [0.5 + (0.01 if 30e-6 < t < 31e-6 else 0.0) for t in time]
        entry = measure.band_entry(time, signal, 0.5, 2e-3, 10e-6)
        self.assertAlmostEqual(entry, 21e-6, delta=20e-9)

    def test_excursion_below_counts(self):
        time = grid(100e-6, 10e-9)
        signal = [0.5 - (0.01 if 30e-6 < t < 31e-6 else 0.0) for t in time]
        self.assertAlmostEqual(measure.band_entry(time, signal, 0.5, 2e-3, 10e-6), 21e-6, delta=20e-9)

    def test_inside_from_the_start(self):
        time = grid(100e-6, 10e-9)
        signal = [0.5 + (0.01 if t < 9e-6 else 0.0) for t in time]
        self.assertEqual(measure.band_entry(time, signal, 0.5, 2e-3, 10e-6), 0.0)

    def test_outside_at_the_end_fails(self):
        time = grid(100e-6, 10e-9)
        signal = [0.5 + 1e-4 * t / 1e-6 for t in time]
        with self.assertRaises(MeasureError):
            measure.band_entry(time, signal, 0.5, 2e-3, 10e-6)


class Hits(unittest.TestCase):
    windows = [(2e-6, 3e-6), (5e-6, 6e-6), (8e-6, 9e-6)]

    def test_clean(self):
        self.assertEqual(measure.hit_errors([2.1e-6, 5.1e-6, 8.1e-6], self.windows), (0, 0))

    def test_missed_and_double(self):
        self.assertEqual(measure.hit_errors([2.1e-6, 2.2e-6, 8.1e-6], self.windows), (1, 1))
        self.assertEqual(measure.hit_errors([2.1e-6, 5.1e-6, 5.2e-6], self.windows), (1, 1))

    def test_false_outside(self):
        self.assertEqual(measure.hit_errors([1e-6, 2.1e-6, 5.1e-6, 8.1e-6], self.windows), (0, 1))


class FiringThreshold(unittest.TestCase):
    def search(self, threshold, supply=1.62):
        """A bisection over 0 to 4 fC against a channel that fires from threshold up."""
        charges, levels = [0.0], [0.0]
        low, high = 0.0, 4.0
        for _ in range(8):
            charge = (low + high) / 2
            fired = charge >= threshold
            charges.append(charge)
            levels.append(supply if fired else 1e-6)
            low, high = (low, charge) if fired else (charge, high)
        return charges, levels, [supply] * len(charges)

    def test_known_threshold(self):
        charge, gap = measure.firing_threshold(*self.search(1.3))
        self.assertAlmostEqual(charge, 1.3, delta=4.0 / 256)
        self.assertGreaterEqual(charge, 1.3)
        self.assertAlmostEqual(gap, 4.0 / 256, places=9)
        self.assertAlmostEqual(measure.firing_threshold(*self.search(0.65))[0], 0.65, delta=4.0 / 256)

    def test_order_of_runs_does_not_matter(self):
        charges, levels, supplies = self.search(2.2)
        forward = measure.firing_threshold(charges, levels, supplies)
        backward = measure.firing_threshold(charges[::-1], levels[::-1], supplies[::-1])
        self.assertEqual(forward, backward)

    def test_half_supply_decides(self):
        charges, supplies = [0.0, 1.0, 2.0], [1.8] * 3
        self.assertEqual(measure.firing_threshold(charges, [0.0, 0.85, 0.95], supplies)[0], 2.0)
        self.assertEqual(measure.firing_threshold(charges, [0.0, 0.95, 0.95], supplies)[0], 1.0)

    def test_fires_without_charge(self):
        charges, levels, supplies = self.search(1.3)
        levels[0] = 1.62
        self.assertEqual(measure.firing_threshold(charges, levels, supplies), (0.0, 0.0))

    def test_never_fires_fails(self):
        with self.assertRaises(MeasureError):
            measure.firing_threshold(*self.search(5.0))

    def test_silent_above_a_firing_charge_fails(self):
        with self.assertRaises(MeasureError):
            measure.firing_threshold([0.0, 1.0, 2.0], [0.0, 1.62, 0.0], [1.62] * 3)

    def test_no_run_without_charge_fails(self):
        with self.assertRaises(MeasureError):
            measure.firing_threshold([1.0, 2.0], [0.0, 1.62], [1.62] * 2)

    def test_short_input_fails(self):
        with self.assertRaises(MeasureError):
            measure.firing_threshold([0.0, 1.0], [0.0], [1.62, 1.62])


class Loops(unittest.TestCase):
    @staticmethod
    def impedances(y_a, y_b, y_f, gm):
        y11, y12, y21, y22 = y_a + y_f, -y_f, -y_f + gm, y_b + y_f
        det = y11 * y22 - y12 * y21
        return (y22 / det, -y21 / det), (-y12 / det, y11 / det)

    def test_known_return_ratio(self):
        # Feedback conductance between the ends of a transconductor, loads at each end.
        z_in, z_out = self.impedances(1e-3, 1e-3, 1e-3, 10e-3)
        expected = 10e-3 * 1e-3 / ((2e-3) * (2e-3) - 1e-6)
        self.assertAlmostEqual(measure.return_ratio(z_in, z_out).real, expected, places=6)

    def test_sign_of_return_ratio(self):
        z_in, z_out = self.impedances(1e-3, 1e-3, 1e-3, -10e-3)
        self.assertLess(measure.return_ratio(z_in, z_out).real, 0)

    def test_unilateral_feedback(self):
        # A cascode-like feedback: current into node 1 set by node 2 only.
        g_forward, g_back, y_a, y_b = 1e-3, 2e-3, 1e-4, 1e-4
        y11, y12, y21, y22 = y_a, -g_back, g_forward, y_b
        det = y11 * y22 - y12 * y21
        z_in, z_out = (y22 / det, -y21 / det), (-y12 / det, y11 / det)
        expected = g_back * g_forward / (y_a * y_b)
        self.assertAlmostEqual(measure.return_ratio(z_in, z_out, reciprocal=False).real, expected, delta=1e-6 * expected)

    def test_phase_margin_known(self):
        frequency = [10 ** (3 + i / 20) for i in range(141)]
        ratio = [1e6 / f * cmath.exp(-1j * math.radians(120)) for f in frequency]
        self.assertAlmostEqual(measure.phase_margin(frequency, ratio), 60.0, places=6)
        inverted = [-value for value in ratio]
        self.assertAlmostEqual(measure.phase_margin(frequency, inverted), 120.0, places=6)

    def test_phase_margin_two_poles(self):
        frequency = [10 ** (2 + i / 50) for i in range(400)]
        ratio = [1e3 / ((1 + 1j * f / 1e3) * (1 + 1j * f / 1e6)) for f in frequency]
        # Crossover solved by bisection on the same expression.
        low, high = 1e3, 1e8
        for _ in range(200):
            middle = math.sqrt(low * high)
            if abs(1e3 / ((1 + 1j * middle / 1e3) * (1 + 1j * middle / 1e6))) > 1:
                low = middle
            else:
                high = middle
        expected = 180 - math.degrees(math.atan(low / 1e3) + math.atan(low / 1e6))
        self.assertAlmostEqual(measure.phase_margin(frequency, ratio), expected, delta=0.3)

    def test_no_crossover_fails(self):
        frequency = [1e3, 1e4, 1e5]
        with self.assertRaises(MeasureError):
            measure.phase_margin(frequency, [0.5, 0.2, 0.1])
        with self.assertRaises(MeasureError):
            measure.phase_margin(frequency, [50, 20, 10])


class PeakFit(unittest.TestCase):
    def pulses(self, shift):
        time = grid(2e-6, 0.2e-9)
        first = [0.5 + v for v in crrc(time, 1e-6, 60e-9, 0.1)]
        second = [0.9 + v for v in crrc(time, 1e-6 + shift, 60e-9, 0.09)]
        return time, first, second

    def test_known_shift(self):
        time, first, second = self.pulses(1.5e-9)
        t_first, v_first = measure.peak_fit(time, first, 0.5, 1e-6, 2e-6)
        t_second, _ = measure.peak_fit(time, second, 0.9, 1e-6, 2e-6)
        # The top of a CR-RC pulse falls more slowly than it rises, which moves the vertex late.
        self.assertAlmostEqual(t_first, 1.06e-6, delta=2e-9)
        self.assertAlmostEqual(v_first, 0.6, delta=1e-4)
        self.assertAlmostEqual(t_second - t_first, 1.5e-9, delta=0.05e-9)

    def test_sign_of_shift(self):
        time, first, second = self.pulses(-3e-9)
        t_first, _ = measure.peak_fit(time, first, 0.5, 1e-6, 2e-6)
        t_second, _ = measure.peak_fit(time, second, 0.9, 1e-6, 2e-6)
        self.assertAlmostEqual(t_second - t_first, -3e-9, delta=0.05e-9)

    def test_no_pulse_fails(self):
        time = grid(2e-6, 1e-9)
        with self.assertRaises(MeasureError):
            measure.peak_fit(time, [0.5] * len(time), 0.6, 1e-6, 2e-6)

    def test_summit_at_window_edge_fails(self):
        time, first, _ = self.pulses(0)
        with self.assertRaises(MeasureError):
            measure.peak_fit(time, first, 0.5, 1e-6, 1.05e-6)


class Capacitance(unittest.TestCase):
    def sweep(self, farads, siemens=1e-9):
        frequency = [10 ** (6 + i / 10) for i in range(21)]
        voltage = [complex(0.9, 0.1)] * len(frequency)
        current = [v * complex(siemens, 2 * math.pi * f * farads) for f, v in zip(frequency, voltage)]
        return frequency, voltage, current

    def test_known_capacitance(self):
        frequency, voltage, current = self.sweep(20e-15)
        self.assertAlmostEqual(measure.capacitance(frequency, voltage, current, 10e6), 20e-15, delta=0.01e-15)
        frequency, voltage, current = self.sweep(40e-15)
        self.assertAlmostEqual(measure.capacitance(frequency, voltage, current, 3e6), 40e-15, delta=0.02e-15)

    def test_outside_sweep_fails(self):
        frequency, voltage, current = self.sweep(20e-15)
        with self.assertRaises(MeasureError):
            measure.capacitance(frequency, voltage, current, 1e9)

    def test_garbled_sweep_fails(self):
        frequency, voltage, current = self.sweep(20e-15)
        with self.assertRaises(MeasureError):
            measure.capacitance(frequency, voltage, current[:-1], 10e6)
        with self.assertRaises(MeasureError):
            measure.capacitance(frequency, [0j] * len(frequency), current, 10e6)


class Files(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_table_with_complex_columns(self):
        path = self.write(" frequency a a b b\n 1e3 1 -2 3 4\n 1e4 5 6 7 8\n")
        table = measure.read_table(path)
        self.assertEqual(table["frequency"], [1e3, 1e4])
        self.assertEqual(table["a"], [1 - 2j, 5 + 6j])
        self.assertEqual(table["b"], [3 + 4j, 7 + 8j])

    def test_missing_file(self):
        with self.assertRaises(MeasureError):
            measure.read_table("/nonexistent/table.txt")
        with self.assertRaises(MeasureError):
            measure.read_values("/nonexistent/values.txt")

    def test_garbled_table(self):
        for text in (" time v(out)\n 0 1\n 1e-9 x\n", " time v(out)\n 0 1\n 1e-9\n", " time v(out)\n 0 nan\n 1 1\n", " time v(out)\n"):
            with self.assertRaises(MeasureError):
                measure.read_table(self.write(text))

    def test_values(self):
        path = self.write("onoise_total = 2.0e-4\nonoise_total_r1 = 1.0e-4\n")
        self.assertEqual(measure.read_values(path)["onoise_total"], 2e-4)
        with self.assertRaises(MeasureError):
            measure.read_values(self.write("onoise_total = garbled\n"))
        with self.assertRaises(MeasureError):
            measure.read_values(self.write("no values here\n"))

    def test_missing_column(self):
        path = self.write(" time v(out)\n 0 1\n 1 2\n")
        with self.assertRaises(MeasureError):
            measure.column(measure.read_table(path), "v(hit)")


class Noise(unittest.TestCase):
    values = {
        "onoise_total": 3e-3,
        "onoise_total_r1": 1e-3,
        "onoise_total_r1_thermal": 1e-3,
        "onoise_total_r10": 2e-3,
        "onoise_total_r10_thermal": 2e-3,
        "onoise_total_m1": 0.5e-3,
        "onoise_total_m1_id": 0.4e-3,
        "onoise_total_m1_1overf": 0.3e-3,
    }

    def test_order_and_names(self):
        self.assertEqual(measure.contributors(self.values), [("r10", 2e-3), ("r1", 1e-3), ("m1", 0.5e-3)])

    def test_order_does_not_follow_input(self):
        reversed_values = dict(reversed(list(self.values.items())))
        self.assertEqual(measure.contributors(reversed_values)[0][0], "r10")


if __name__ == "__main__":
    unittest.main()
