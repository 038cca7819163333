"""Command bench of the channel model: transistor runs, parameter fit, model runs, figures."""

import os
import random
import subprocess
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402
import model_fit  # noqa: E402
import post  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL_FILES = "src/model/model.f"
KIT_INIT = ["set ngbehavior=hsa", "set ng_nomodcheck"]

HIT_TIME = 2e-6  # detector hits in the transistor runs
TRAIN_SEED = 1
TRAIN_HITS = 1200
TRAIN_RATE = 1e6
TRAIN_CHARGE = 20e-15
TRAIN_START = 50e-6
QUIET_FROM = 10e-6
# The average starts 30 us into the train, once the tails of earlier hits have built up, and
# takes only samples 1 us or more after the last hit.
TRAIN_SETTLE = 30e-6
SETTLED = 1e-6
TRAIN_TAIL = 5e-6
BURST_TIMEOUT_US = 400


def log(text):
    sys.stderr.write(text + "\n")


def emit(name, value):
    print("%s = %.6g" % (name, value))


# TRANSISTOR RUNS

DETECTOR_HIT = "idet det 0 pulse(0 {qdet / 10n} 2u 1n 1n 9n 1)"


def transistor_deck(header, netlist, title="tilpz model parameters: 4 and 20 fC hits at the calibrated code",
                    detector=DETECTOR_HIT, controls=("calibrate.ctl", "model_runs.ctl")):
    lines = [
        title,
        ".include %s" % header,
        ".include %s" % netlist,
        ".include %s" % os.path.join(ROOT, "spice", "tilpz.spice"),
        ".param cdet=10p ileak=1n ith=1u qcal=0 qhit=0 thit=5u qdet=0",
        ".param b0=0 b1=0 b2=1 b3=1",
        "vdd vdd 0 {vdd}",
        ".include %s" % os.path.join(ROOT, "benches", "lib", "channel.sp"),
        ".include %s" % os.path.join(ROOT, "benches", "lib", "fixture.sp"),
        ".include %s" % os.path.join(ROOT, "benches", "lib", "select.sp"),
        "",
        "* HITS",
        detector,
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(out) v(tout)",
    ]
    for control in controls:
        if control.endswith(".ctl"):
            with open(os.path.join(ROOT, "benches", "lib", control)) as handle:
                control = handle.read()
        lines.append(control.rstrip())
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def spice_init():
    """The start-up lines of the kit, then the channel's own from its signoff configuration."""
    with open(os.path.join(ROOT, "signoff", "tilpz.toml"), "rb") as handle:
        return KIT_INIT + tomllib.load(handle)["spice"]["init"]


def run_ngspice(folder, deck_name, text):
    with open(os.path.join(folder, deck_name), "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(spice_init()) + "\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=folder)
    log_name = os.path.splitext(deck_name)[0] + ".log"
    with open(os.path.join(folder, log_name), "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                env=environment)
    with open(os.path.join(folder, log_name)) as handle:
        text = handle.read()
    bad = [line for line in text.splitlines() if "error" in line.lower() and "no error" not in line.lower()]
    if result.returncode != 0 or bad:
        raise MeasureError("ngspice failed on %s: %s" % (deck_name, "; ".join(bad[:5]) or "exit %d" % result.returncode))
    return os.path.join(folder, log_name)


# MODEL RUNS

def poisson_train(seed, count, rate, start):
    """Hit times of a seeded Poisson train, s."""
    generator = random.Random(seed)
    times = []
    t = start
    for _ in range(count):
        t += generator.expovariate(rate)
        times.append(t)
    return times


def write_hits(path, times, charge):
    with open(path, "w") as handle:
        for t in times:
            handle.write("%.4f %.6e\n" % (t * 1e9, charge))


def run_icarus(folder, name, top, bench, parameters, extra_sources=()):
    """Compile one model bench with its parameters and run it; its stdout."""
    sources = ["-c", MODEL_FILES, os.path.join("benches", "model", bench)] + list(extra_sources)
    image = os.path.join(folder, name + ".vvp")
    options = []
    for key, value in parameters.items():
        text = '"%s"' % value if isinstance(value, str) else repr(value)
        options.append("-P%s.%s=%s" % (top, key, text))
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", image] + options + sources, cwd=ROOT,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError("iverilog failed on %s: %s" % (bench, compiled.stderr.strip()[:500]))
    result = subprocess.run(["vvp", "-n", image], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise MeasureError("the model run %s failed: %s" % (name, (result.stdout + result.stderr).strip()[-500:]))
    return result.stdout


def model_values(text, key):
    """Numbers after KEY on the one line of a model log that starts with it."""
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == key:
            return [float(field) for field in fields[1:]]
    raise MeasureError("the model printed no %s" % key)


def write_wave(path, time, out):
    with open(path, "w") as handle:
        handle.write("time v(out)\n")
        for t, v in zip(time, out):
            handle.write("%.6e %.9e\n" % (t, v))


def model_train(folder, name, params_path, params, times):
    """Mean of out before the train and between its settled hits, from the model."""
    write_hits(os.path.join(folder, name + ".hits"), times, TRAIN_CHARGE)
    text = run_icarus(folder, name, "hits", "hits.sv", {
        "PARAMS": params_path, "HITS": name + ".hits", "QUIET_FROM_NS": QUIET_FROM * 1e9,
        "QUIET_TO_NS": TRAIN_START * 1e9, "TRAIN_FROM_NS": (times[0] + TRAIN_SETTLE) * 1e9,
        "STOP_NS": (times[-1] + TRAIN_TAIL) * 1e9, "SETTLED_NS": SETTLED * 1e9, "CODE": params["code"]})
    return model_values(text, "quiet_mean")[0], model_values(text, "train_mean")[0], text


def fit_corner(folder, header, netlist, temp, run):
    """Transistor runs and fit at one corner; the parameters and the file they are written to."""
    log_path = run_ngspice(folder, "model.sp", transistor_deck(header, netlist))
    emit("optran_ops", post.fallback_count(log_path))
    params, report = model_fit.fit(folder, temp)
    for name, value in report.items():
        log("fit: %s %.6g" % (name, value))
    params_path = os.path.join(folder, "model.params")
    model_fit.write(params, params_path, "Written by benches/model_fit.py from %s, extracted core" % run)
    return params, params_path


def main():
    folder = os.path.abspath(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    corner = os.environ["SIGNOFF_CORNER"]

    # Transistors and fit
    params, params_path = fit_corner(folder, header, netlist, temp,
                                     "`signoff sim signoff/tilpz.toml model --corner %s`" % corner)

    # One 4 fC hit
    table = measure.read_table(os.path.join(folder, "model_4fc.txt"))
    time, out = measure.column(table, "time"), measure.column(table, "v(out)")
    _, _, transistor_peak = measure.pulse_height(time, out, HIT_TIME)
    window = [i for i, t in enumerate(time) if HIT_TIME - 0.5e-6 <= t <= HIT_TIME + 1.5e-6]
    write_wave(os.path.join(folder, "hit_4fc_transistor.txt"), [time[i] for i in window], [out[i] for i in window])

    write_hits(os.path.join(folder, "hit_4fc.hits"), [HIT_TIME], 4e-15)
    run_icarus(folder, "hit_4fc", "hits", "hits.sv", {
        "PARAMS": params_path, "HITS": "hit_4fc.hits", "WAVE": "hit_4fc_model.txt",
        "WAVE_FROM_NS": (HIT_TIME - 0.5e-6) * 1e9, "WAVE_TO_NS": (HIT_TIME + 1.5e-6) * 1e9,
        "STOP_NS": (HIT_TIME + 1.6e-6) * 1e9, "CODE": params["code"]})
    table = measure.read_table(os.path.join(folder, "hit_4fc_model.txt"))
    _, _, model_peak = measure.pulse_height(measure.column(table, "time"), measure.column(table, "v(out)"), HIT_TIME)
    log("peak: transistors %.3f mV, model %.3f mV" % (transistor_peak * 1e3, model_peak * 1e3))

    # Baseline under a 1 MHz train
    times = poisson_train(TRAIN_SEED, TRAIN_HITS, TRAIN_RATE, TRAIN_START)
    quiet, train, text = model_train(folder, "train", params_path, params, times)
    log("train: %d hits, %d settled samples" % (model_values(text, "hits")[0], model_values(text, "train_mean")[1]))

    # Self-test burst
    ith = transistor_peak / 4 / params["rth"]
    text = run_icarus(folder, "burst", "burst", "burst.sv", {
        "PARAMS": params_path, "ITH": ith, "CODE": params["code"], "TIMEOUT_US": float(BURST_TIMEOUT_US)},
        extra_sources=[os.path.join("src", "rtl", "selftest.sv")])
    flag, hits = model_values(text, "burst_flag")
    log("burst: %d hits counted by the model bench" % hits)

    emit("peak_error_pct", abs(model_peak - transistor_peak) / transistor_peak * 100)
    emit("baseline_shift_mv", (train - quiet) * 1e3)
    emit("burst_flag", flag)
    emit("pz_ratio", params["pz_ratio"])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, model_fit.FitError, OSError, subprocess.SubprocessError, KeyError, ValueError) as error:
        log("model: %s" % error)
        sys.exit(1)
