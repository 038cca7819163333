import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import baseline_page  # noqa: E402
import baseline_shift  # noqa: E402
from measure import MeasureError  # noqa: E402

import model  # noqa: E402


def stepped_out(times, shift, spike=0.1, stop=None):
    """out at 0.5 V that moves by shift once the train starts, with a tall spike for 1 us after each hit."""
    stop = stop or times[-1] + model.TRAIN_TAIL + 1e-6
    time = np.arange(0.0, stop, 0.5e-9)
    out = np.full_like(time, 0.5)
    out[time >= model.TRAIN_START] += shift
    for t in times:
        out[(time >= t) & (time < t + 0.9e-6)] += spike
    return time, out


class SettledMeans(unittest.TestCase):
    def setUp(self):
        self.times = model.poisson_train(model.TRAIN_SEED, 40, model.TRAIN_RATE, model.TRAIN_START)

    def test_known_shift_without_the_pulses(self):
        time, out = stepped_out(self.times, 2e-3)
        quiet, train, samples = baseline_shift.settled_means(time, out, self.times)
        self.assertAlmostEqual(quiet, 0.5, places=9)
        self.assertAlmostEqual((train - quiet) * 1e3, 2.0, places=6)
        self.assertGreater(samples, 1000)

    def test_sign_of_a_falling_baseline(self):
        time, out = stepped_out(self.times, -1e-3)
        quiet, train, _ = baseline_shift.settled_means(time, out, self.times)
        self.assertAlmostEqual((train - quiet) * 1e3, -1.0, places=6)

    def test_run_that_ends_early_fails(self):
        time, out = stepped_out(self.times, 2e-3, stop=self.times[-1])
        with self.assertRaises(MeasureError):
            baseline_shift.settled_means(time, out, self.times)

    def test_pulses_not_counted(self):
        # a pulse held past 1 us would enter the mean
        time, out = stepped_out(self.times, 0.0, spike=0.1)
        quiet, train, _ = baseline_shift.settled_means(time, out, self.times)
        self.assertLess(abs(train - quiet), 1e-9)


class Page(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_reads_every_figure(self):
        path = self.write("hits 40\nsettled_samples 4028\ntransistor_shift_mv 2.5691\nmodel_shift_mv 2.6002\n"
                          "model_full_hits 1200\nmodel_full_shift_mv 2.4036\ncode 8\n")
        text = baseline_page.page(baseline_page.read_figures(path))
        self.assertIn("2.569", text)
        self.assertIn("2.404", text)

    def test_missing_figure_fails(self):
        path = self.write("hits 40\ntransistor_shift_mv 2.5\n")
        with self.assertRaises(ValueError):
            baseline_page.read_figures(path)

    def test_garbled_line_fails(self):
        path = self.write("hits 40 extra\n")
        with self.assertRaises(ValueError):
            baseline_page.read_figures(path)

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            baseline_page.read_figures("/nonexistent/baseline.txt")


if __name__ == "__main__":
    unittest.main()
