import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(os.path.dirname(HERE), "benches")
sys.path.insert(0, BENCHES)

import model_fit  # noqa: E402


def lag_chain(t, taus, width, step):
    """Cascade of unity-gain lags driven by a unit-area rectangle from t = 0, by Euler steps."""
    fine = np.arange(t[0], t[-1] + step, step)
    drive = np.where((fine >= 0) & (fine < width), 1.0 / width, 0.0)
    states = [0.0] * len(taus)
    result = np.empty_like(fine)
    for i, value in enumerate(drive):
        signal = value
        for j, tau in enumerate(taus):
            states[j] += step / tau * (signal - states[j])
            signal = states[j]
        result[i] = signal
    return np.interp(t, fine, result)


def mf_current(v, scale, vn, ut):
    return scale * np.exp(v / vn) * (1 - np.exp(-v / ut))


def pz_tail(k, hit=2e-6, stop=24e-6, step=1e-9):
    """CSA output and out of the model's equations after a 20 fC hit at a known k."""
    cf, ileak, vn, ut, copies = 0.6e-12, 1e-9, 0.16, 0.0259, 3
    gain1, gain2, tau1, tau2 = 6.0, 7.0, 70e-9, 90e-9
    scale = ileak / mf_current(8e-3, 1.0, vn, ut)
    cpz = k * copies * cf
    csh = cpz / gain1
    rsh = tau1 / csh
    t = np.arange(0, stop, step)
    vsd = np.empty_like(t)
    out = np.empty_like(t)
    v, a, o = 8e-3, 0.0, 0.0
    a = -rsh * copies * ileak
    o = -gain2 * a
    for i, time in enumerate(t):
        jump = 20e-15 / cf if abs(time - hit) < step / 2 else 0.0
        current = mf_current(v, scale, vn, ut)
        dv = (ileak - current) * step / cf + jump
        i1 = copies * current + cpz * dv / step
        v += dv
        a += step / tau1 * (-rsh * i1 - a)
        o += step / tau2 * (-gain2 * a - o)
        vsd[i], out[i] = v, o
    return t, vsd, out, gain1 * gain2, tau1, tau2


class ShapeFit(unittest.TestCase):

    def test_cr_rc2_comes_back(self):
        amplitude1, tau1, lag1 = 0.045, 70e-9, 11e-9
        amplitude, tau2, lag = 0.32, 90e-9, 9e-9
        t0 = 2.0041e-6
        t = np.arange(1.95e-6, 2.7e-6, 0.2e-9)
        a1 = -amplitude1 * tau1 * lag_chain(t - t0, [tau1, lag1], 10e-9, 0.01e-9)
        out = amplitude * tau1 * lag_chain(t - t0, [tau1, tau2, lag], 10e-9, 0.01e-9)

        stage1 = model_fit.fit_stage1(t, a1, 2e-6)
        self.assertAlmostEqual(stage1["amplitude"] / amplitude1, 1, delta=0.01)
        self.assertAlmostEqual(stage1["tau1"] / tau1, 1, delta=0.01)
        self.assertAlmostEqual(stage1["tau_lag"] / lag1, 1, delta=0.01)

        shaper = model_fit.fit_shaper(t, out, 2e-6, stage1["tau1"])
        self.assertAlmostEqual(shaper["amplitude"] / amplitude, 1, delta=0.01)
        self.assertAlmostEqual(shaper["tau2"] / tau2, 1, delta=0.01)
        self.assertAlmostEqual(shaper["tau_lag"] / lag, 1, delta=0.01)

    def test_unequal_lags_in_both_orders(self):
        t = np.arange(0, 1e-6, 1e-9)
        forward = model_fit.lag_response(t, [80e-9, 20e-9])
        backward = model_fit.lag_response(t, [20e-9, 80e-9])
        self.assertLess(np.max(np.abs(forward - backward)), 1e-9 * np.max(forward))
        area = np.sum(forward) * 1e-9
        self.assertAlmostEqual(area, 1.0, delta=0.01)

    def test_feedback_slope(self):
        v = np.linspace(9e-3, 35e-3, 400)
        vn, ut, scale, cf, ileak = 0.16, 0.0259, 2e-9, 0.6e-12, 1e-9
        # Cf dv/dt = ileak - I along a decay, in reverse time order as a real decay
        t = np.cumsum(np.concatenate([[0], cf * np.diff(v[::-1]) / (ileak - mf_current(v[::-1][1:], scale, vn, ut))]))
        fitted_vn, fitted_scale, _ = model_fit.fit_feedback(t, v[::-1], cf, ileak, ut)
        self.assertAlmostEqual(fitted_vn / vn, 1, delta=0.02)


class PoleZeroFit(unittest.TestCase):

    def check(self, k):
        t, vsd, out, gain, tau1, tau2 = pz_tail(k)
        base = float(np.mean(out[(t > 1.7e-6) & (t < 1.99e-6)]))
        fitted, _, _ = model_fit.fit_pz_ratio(t, vsd, out, 2e-6, gain, tau1, tau2, base)
        self.assertAlmostEqual(fitted, k, delta=0.001)

    def test_k_below_one(self):
        self.check(0.97)

    def test_k_above_one(self):
        self.check(1.03)

    def test_tail_sign(self):
        t, vsd, out, _, _, _ = pz_tail(0.9)
        base = float(np.mean(out[(t > 1.7e-6) & (t < 1.99e-6)]))
        self.assertGreater(np.interp(6e-6, t, out), base)


class BadRuns(unittest.TestCase):

    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(model_fit.FitError):
                model_fit.fit(folder, 27)

    def test_garbled_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "model.log"), "w") as handle:
                handle.write("code = 8\nvref_v = 0.51\nrth_ohm = 25000\n")
            header = "time v(xdut.csa_out) v(in) v(xdut.xp.xshaper.a1out) v(out)\n"
            for name in ("model_4fc.txt", "model_20fc.txt"):
                with open(os.path.join(folder, name), "w") as handle:
                    handle.write(header + "0 0.52 0.51 0.51 0.52\n1e-9 0.52 0.51 nan 0.52\n2e-9 0.52 0.51 0.51\n")
            with self.assertRaises(model_fit.FitError):
                model_fit.fit(folder, 27)
            result = subprocess.run([sys.executable, os.path.join(BENCHES, "model_fit.py"), folder, "27"],
                                    capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertFalse(os.path.exists(os.path.join(folder, "model.params")))


if __name__ == "__main__":
    unittest.main()
