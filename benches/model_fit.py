"""Parameters of the channel model, fitted to the transistor runs of one corner.

Usage: python3 benches/model_fit.py RUN_DIR TEMP_C [OUTPUT]

RUN_DIR holds model.log (the operating point and calibration prints), model_4fc.txt and
model_20fc.txt, as benches/lib/model_runs.ctl writes them.
"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

BOLTZMANN_EV = 8.617333262e-5  # V/K

# The transistor runs, as in benches/lib/model_runs.ctl
HIT_TIME = 2e-6
PULSE_START = 0.5e-9  # a rectangle with the trapezoid's area and centre
PULSE_WIDTH = 10e-9
SMALL_CHARGE = 4e-15
LARGE_CHARGE = 20e-15
INJECTION_TIME = 5e-6
INJECTION_NOMINAL = 100e-15  # Cinj as drawn, stepped by 40 mV for 4 fC
ILEAK = 1e-9
N_COPIES = 3
HYSTERESIS = 1e-3  # keeps the model's hit from toggling at the threshold; not a fit

GRID = 0.2e-9
TAIL_FROM = 2e-6  # after the hit; the shaped pulse is below 1 uV from here
TAIL_TO = 20e-6


class FitError(Exception):
    pass


# TABLES

def read_runs(folder):
    """Operating point values and the two waveform tables, as numpy columns."""
    try:
        values = measure.read_values(os.path.join(folder, "model.log"))
        tables = {}
        for name in ("model_4fc.txt", "model_20fc.txt"):
            table = measure.read_table(os.path.join(folder, name))
            tables[name] = {
                "time": np.array(measure.column(table, "time")),
                "vsd": np.array(measure.column(table, "v(xdut.csa_out)")) - np.array(measure.column(table, "v(in)")),
                "a1": np.array(measure.column(table, "v(xdut.xp.xshaper.a1out)")),
                "out": np.array(measure.column(table, "v(out)")),
            }
    except MeasureError as error:
        raise FitError(str(error))
    for name in ("code", "vref_v", "rth_ohm"):
        if name not in values:
            raise FitError("model.log has no %s" % name)
    for table in tables.values():
        if np.any(np.diff(table["time"]) <= 0):
            raise FitError("time does not increase in a waveform table")
        if table["time"][-1] < HIT_TIME + 1e-6:
            raise FitError("a waveform table ends before the hit has been shaped")
    return values, tables


def uniform(table, name, t_from, t_to, step=GRID):
    time = table["time"]
    if t_from < time[0] or t_to > time[-1]:
        raise FitError("window %.4g s to %.4g s lies outside the table" % (t_from, t_to))
    grid = np.arange(t_from, t_to, step)
    return grid, np.interp(grid, time, table[name])


def mean_before(table, name, t_event, span=300e-9, guard=10e-9):
    _, values = uniform(table, name, t_event - span, t_event - guard)
    return float(values.mean())


# PULSE SHAPES

def lag_response(t, taus, width=PULSE_WIDTH):
    """Cascade of first-order lags driven by a unit-area rectangle of the given width from t = 0.

    Partial fractions of the cascade; poles closer than 1e-4 are moved apart, since their
    sum is then exact to far better than the fit needs.
    """
    taus = list(taus)
    for i in range(len(taus)):
        for j in range(i):
            if abs(taus[i] - taus[j]) < 1e-4 * taus[j]:
                taus[i] = taus[j] * (1 + 1e-4)

    def integral(x):
        x = np.maximum(x, 0.0)
        total = np.ones_like(x)
        for i, tau in enumerate(taus):
            weight = tau ** (len(taus) - 1)
            for j, other in enumerate(taus):
                if j != i:
                    weight /= tau - other
            total -= weight * np.exp(-x / tau)
        return np.where(x > 0, total, 0.0)

    return (integral(t) - integral(t - width)) / width


def stage1_shape(t, amplitude, tau1, tau_lag, t0):
    """a1out - base for a hit: the step amplitude times the CR decay, after one lag."""
    return -amplitude * tau1 * lag_response(t - t0, [tau1, tau_lag])


def shaper_shape(t, amplitude, tau1, tau2, tau_lag, t0):
    """out - base for a hit: CR (tau1), two RC lags (tau2, tau_lag), times the step amplitude."""
    return amplitude * tau1 * lag_response(t - t0, [tau1, tau2, tau_lag])


def least_squares(residual, start, iterations=200):
    """Levenberg-Marquardt with a forward-difference Jacobian."""
    p = np.array(start, dtype=float)
    r = residual(p)
    cost = float(r @ r)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(r), len(p)))
        for i in range(len(p)):
            delta = 1e-6 * max(abs(p[i]), 1e-3)
            shifted = p.copy()
            shifted[i] += delta
            jacobian[:, i] = (residual(shifted) - r) / delta
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        improved = False
        while damping < 1e12:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
            trial = p + step
            r_trial = residual(trial)
            cost_trial = float(r_trial @ r_trial)
            if np.isfinite(cost_trial) and cost_trial < cost:
                p, r, cost = trial, r_trial, cost_trial
                damping = max(damping / 10, 1e-12)
                improved = True
                break
            damping *= 10
        if not improved or np.max(np.abs(step) / np.maximum(np.abs(p), 1e-30)) < 1e-10:
            break
    if not np.all(np.isfinite(p)):
        raise FitError("the fit did not converge")
    return p, math.sqrt(cost / len(r))


def fit_stage1(t, a1, t_hit):
    """Step amplitude, tau1, lag and start of stage 1's pulse (a1 less its baseline)."""
    start = [-a1.min() * 1.3, math.log(80e-9), math.log(10e-9), t_hit]

    def residual(p):
        return stage1_shape(t, p[0], math.exp(p[1]), math.exp(p[2]), p[3]) - a1

    p, rms = least_squares(residual, start)
    return {"amplitude": p[0], "tau1": math.exp(p[1]), "tau_lag": math.exp(p[2]), "t0": p[3], "rms": rms}


def fit_shaper(t, out, t_hit, tau1):
    """Step amplitude, tau2, lag and start of the shaped pulse, with tau1 from stage 1."""
    start = [out.max() * math.e, math.log(80e-9), math.log(15e-9), t_hit]

    def residual(p):
        return shaper_shape(t, p[0], tau1, math.exp(p[1]), math.exp(p[2]), p[3]) - out

    p, rms = least_squares(residual, start)
    return {"amplitude": p[0], "tau2": math.exp(p[1]), "tau_lag": math.exp(p[2]), "t0": p[3], "rms": rms}


# CSA

def csa_step(t, vsd, t_centre):
    """Step of the CSA output at the hit's centre, from a parabola through its decay."""
    window = (t >= t_centre + 150e-9) & (t <= t_centre + 2.5e-6)
    if window.sum() < 10:
        raise FitError("too few samples on the CSA decay")
    x = t[window] - t_centre
    coefficients = np.polyfit(x, vsd[window], 2)
    return float(coefficients[-1])


def fit_feedback(t, vsd, cf, ileak, ut):
    """Mf's current against its source-drain voltage along a large hit's decay.

    Cf dv/dt = ileak - I, so I is known at every sample. In weak inversion
    ln I = ln Is + v / vn + ln(1 - exp(-v / ut)), linear in (ln Is, 1 / vn).
    """
    current = ileak - cf * np.gradient(vsd, t)
    if np.any(current <= 0):
        raise FitError("Mf's current is not positive along the decay")
    y = np.log(current) - np.log(1.0 - np.exp(-vsd / ut))
    slope, offset = np.polyfit(vsd, y, 1)
    if slope <= 0:
        raise FitError("Mf's current does not grow with its source-drain voltage (slope %.3g /V)" % slope)
    vn = 1.0 / slope
    residual = y - (offset + slope * vsd)
    return vn, math.exp(offset), float(np.sqrt(np.mean(residual ** 2)))


def rest_point(scale, vn, ut, ileak):
    """Source-drain voltage where the fitted Mf carries ileak."""
    low, high = 1e-7, 1.0
    for _ in range(200):
        mid = 0.5 * (low + high)
        if scale * math.exp(mid / vn) * (1 - math.exp(-mid / ut)) < ileak:
            low = mid
        else:
            high = mid
    return mid


def decay_time(cf, vn, ut, v0, ileak):
    """Small-signal decay at rest: Cf over Mf's conductance ileak d(ln I)/dv."""
    slope = 1.0 / vn + 1.0 / (ut * (math.exp(v0 / ut) - 1.0))
    return cf / (ileak * slope)


# POLE-ZERO RATIO

def low_pass(values, step, tau):
    """First-order lag of a sampled signal, held between samples."""
    alpha = math.exp(-step / tau)
    result = np.empty_like(values)
    state = values[0]
    for i, value in enumerate(values):
        state = alpha * state + (1 - alpha) * value
        result[i] = state
    return result


def tail_regressor(dvdt, step, gain, tau1, tau2):
    """The model's tail per unit (1 - k) / k: -G tau1 dv/dt through both shaper lags.

    With Cf dv/dt = ileak - I and Cpz = k N Cf, stage 1 gets N ileak - N Cf (1 - k) dv/dt,
    so out moves by -G tau1 ((1 - k) / k) dv/dt, G being the two stage gains together.
    """
    return -gain * tau1 * low_pass(low_pass(dvdt, step, tau1), step, tau2)


def fit_pz_ratio(t, vsd, out, t_hit, gain, tau1, tau2, base):
    """k = Rpz Cpz / (Rf Cf) from out's slow tail after a large hit, with a free baseline."""
    dvdt = np.gradient(vsd, t)
    step = t[1] - t[0]
    regressor = tail_regressor(dvdt, step, gain, tau1, tau2)
    window = (t >= t_hit + TAIL_FROM) & (t <= t_hit + TAIL_TO)
    if window.sum() < 100:
        raise FitError("too few samples on the tail")
    matrix = np.vstack([regressor[window], np.ones(window.sum())]).T
    (ratio, offset), _, _, _ = np.linalg.lstsq(matrix, out[window] - base, rcond=None)
    if ratio <= -1:
        raise FitError("pole-zero tail out of range")
    residual = out[window] - base - matrix @ np.array([ratio, offset])
    return 1.0 / (1.0 + ratio), float(offset), float(np.sqrt(np.mean(residual ** 2)))


# WHOLE FIT

def fit(folder, temp_c):
    values, tables = read_runs(folder)
    small, large = tables["model_4fc.txt"], tables["model_20fc.txt"]
    ut = BOLTZMANN_EV * (temp_c + 273.15)
    t_centre = HIT_TIME + PULSE_START + PULSE_WIDTH / 2

    # CSA step and feedback
    t, vsd = uniform(small, "vsd", HIT_TIME - 300e-9, INJECTION_TIME - 100e-9)
    vsd_base = mean_before(small, "vsd", HIT_TIME)
    step = csa_step(t, vsd - vsd_base, t_centre)
    if step <= 0:
        raise FitError("the CSA output does not rise after the hit")
    cf = SMALL_CHARGE / step

    t, vsd = uniform(large, "vsd", HIT_TIME + TAIL_FROM, HIT_TIME + TAIL_TO, 10e-9)
    vn, scale, iv_rms = fit_feedback(t, vsd, cf, ILEAK, ut)
    v0 = rest_point(scale, vn, ut, ILEAK)
    tau_f = decay_time(cf, vn, ut, v0, ILEAK)

    # Shaper
    t, a1 = uniform(small, "a1", HIT_TIME - 50e-9, HIT_TIME + 700e-9)
    stage1 = fit_stage1(t, a1 - mean_before(small, "a1", HIT_TIME), HIT_TIME)
    t, out = uniform(small, "out", HIT_TIME - 50e-9, HIT_TIME + 700e-9)
    out_base = mean_before(small, "out", HIT_TIME)
    shaper = fit_shaper(t, out - out_base, HIT_TIME, stage1["tau1"])
    gain1 = stage1["amplitude"] / step
    gain2 = shaper["amplitude"] / stage1["amplitude"]
    tau1, tau2 = stage1["tau1"], shaper["tau2"]

    # Injection against the detector
    peak_detector = measure.pulse_height(list(small["time"]), list(small["out"]), HIT_TIME)[2]
    peak_injection = measure.pulse_height(list(small["time"]), list(small["out"]), INJECTION_TIME)[2]
    cinj = INJECTION_NOMINAL * peak_injection / peak_detector

    # Pole-zero ratio
    t, vsd = uniform(large, "vsd", HIT_TIME - 300e-9, HIT_TIME + TAIL_TO + 0.5e-6, 1e-9)
    _, out = uniform(large, "out", HIT_TIME - 300e-9, HIT_TIME + TAIL_TO + 0.5e-6, 1e-9)
    k, tail_offset, tail_rms = fit_pz_ratio(t, vsd, out, HIT_TIME, gain1 * gain2, tau1, tau2,
                                            mean_before(large, "out", HIT_TIME))

    params = {
        "code": int(round(values["code"])),
        "cf": cf,
        "tau_csa": shaper["tau_lag"],
        "tau_f": tau_f,
        "ileak": ILEAK,
        "mf_vn": vn,
        "ut": ut,
        "n_copies": N_COPIES,
        "pz_ratio": k,
        "csh": k * N_COPIES * cf / gain1,
        "tau1": tau1,
        "gain2": gain2,
        "tau2": tau2,
        "vref": values["vref_v"],
        "rth": values["rth_ohm"],
        "hysteresis": HYSTERESIS,
        "cinj": cinj,
    }
    report = {
        "csa_step_mv_fc": step * 1e3 / (SMALL_CHARGE * 1e15),
        "gain1": gain1,
        "stage1_lag_ns": stage1["tau_lag"] * 1e9,
        "stage1_rms_mv": stage1["rms"] * 1e3,
        "shaper_rms_mv": shaper["rms"] * 1e3,
        "mf_fit_rms": iv_rms,
        "rest_vsd_mv": v0 * 1e3,
        "rest_vsd_measured_mv": vsd_base * 1e3,
        "tail_offset_uv": tail_offset * 1e6,
        "tail_rms_uv": tail_rms * 1e6,
        "peak_mv": peak_detector * 1e3,
    }
    for name, value in params.items():
        if not math.isfinite(value) or (name != "vref" and value <= 0):
            raise FitError("fitted %s is %g" % (name, value))
    return params, report


COMMENTS = {
    "code": "calibrated peaking code",
    "cf": "F, 4 fC over the CSA step",
    "tau_csa": "s, CSA and op-amp lag",
    "tau_f": "s, decay at rest with ileak",
    "ileak": "A, detector leakage of the runs",
    "mf_vn": "V, Mf's exponential slope",
    "ut": "V, kT/q",
    "n_copies": "Mf copies in the pole-zero network",
    "pz_ratio": "k = Rpz Cpz / (Rf Cf)",
    "csh": "F, Cpz over the stage 1 gain",
    "tau1": "s, Rsh Csh at the code",
    "gain2": "R3 / R2",
    "tau2": "s, R3 C3 at the code",
    "vref": "V",
    "rth": "Ohm",
    "hysteresis": "V, set, not a fit",
    "cinj": "F, from the injection against the detector",
}


def write(params, path, first_line):
    with open(path, "w") as handle:
        handle.write("# %s\n" % first_line)
        for name, value in params.items():
            handle.write("%-11s %-14s # %s\n" % (name, ("%d" % value) if name == "code" else ("%.7g" % value),
                                                 COMMENTS[name]))


def main(argv):
    if len(argv) not in (3, 4):
        sys.stderr.write(__doc__)
        return 2
    folder, temp_c = argv[1], float(argv[2])
    params, report = fit(folder, temp_c)
    for name, value in report.items():
        sys.stderr.write("%s %.6g\n" % (name, value))
    output = argv[3] if len(argv) == 4 else os.path.join(folder, "model.params")
    write(params, output, "Written by benches/model_fit.py from the transistor runs in %s" % folder)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (FitError, OSError, ValueError) as error:
        sys.stderr.write("model_fit: %s\n" % error)
        sys.exit(1)
