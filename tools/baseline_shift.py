"""Baseline shift under the 1 MHz train on transistors and on the model, same seed and hits.

A command bench of tools/baseline.toml (make baseline_shift). It fits the model at the corner as
the model bench does, runs the first TRANSISTOR_HITS hits of the model bench's train through
the extracted core, and the same hits through the model. It prints both shifts and the model's
shift over the model bench's full train, and writes them to baseline.txt.
"""

import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
import model  # noqa: E402
import model_fit  # noqa: E402
from measure import MeasureError  # noqa: E402

TRANSISTOR_HITS = 40
GRID = 1e-9  # the model's step


def detector_train(times, charge):
    """One detector source a hit, each the model bench's 10 ns pulse of the given charge."""
    return "\n".join("idet%d det 0 pulse(0 %.6e %.9e 1n 1n 9n 1)" % (number, charge / 10e-9, t)
                     for number, t in enumerate(times))


def train_control(stop):
    return "\n".join([
        "* TRAIN",
        "save v(out)",
        "tran 1n %.6e 0 2n" % stop,
        "wrdata baseline_train.txt v(out)",
    ])


def settled_means(time, out, times):
    """Mean of out over the quiet span and over samples 1 us after the last hit, as the model bench takes them."""
    grid = np.arange(model.QUIET_FROM, times[-1] + model.TRAIN_TAIL, GRID)
    if grid[-1] > time[-1]:
        raise MeasureError("the train run ends at %.4g s, before %.4g s" % (time[-1], grid[-1]))
    values = np.interp(grid, time, out)
    quiet = values[grid < model.TRAIN_START]
    hits = np.asarray(times)
    index = np.searchsorted(hits, grid, side="right") - 1
    last = np.where(index >= 0, hits[np.maximum(index, 0)], -np.inf)
    settled = (grid >= hits[0] + model.TRAIN_SETTLE) & (grid - last > model.SETTLED)
    if not quiet.size or not settled.any():
        raise MeasureError("no quiet or no settled samples in the train run")
    return float(quiet.mean()), float(values[settled].mean()), int(settled.sum())


def main():
    folder = os.path.abspath(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ["SIGNOFF_CORNER"]

    # FIT
    params, params_path = model.fit_corner(folder, header, netlist, float(os.environ["SIGNOFF_TEMP"]),
                                           "`signoff sim tools/baseline.toml baseline --corner %s`" % corner)

    # TRANSISTORS
    full = model.poisson_train(model.TRAIN_SEED, model.TRAIN_HITS, model.TRAIN_RATE, model.TRAIN_START)
    times = full[:TRANSISTOR_HITS]
    deck = model.transistor_deck(header, netlist, title="tilpz baseline under a 1 MHz train of 20 fC hits",
                                 detector=detector_train(times, model.TRAIN_CHARGE),
                                 controls=("calibrate.ctl", train_control(times[-1] + model.TRAIN_TAIL + 0.1e-6)))
    model.run_ngspice(folder, "baseline.sp", deck)
    table = measure.read_table(os.path.join(folder, "baseline_train.txt"))
    quiet, train, samples = settled_means(np.array(measure.column(table, "time")),
                                          np.array(measure.column(table, "v(out)")), times)
    transistor_shift = (train - quiet) * 1e3

    # MODEL
    quiet_model, train_model, _ = model.model_train(folder, "train_short", params_path, params, times)
    quiet_full, train_full, _ = model.model_train(folder, "train_full", params_path, params, full)

    figures = [
        ("hits", TRANSISTOR_HITS),
        ("settled_samples", samples),
        ("transistor_shift_mv", transistor_shift),
        ("model_shift_mv", (train_model - quiet_model) * 1e3),
        ("model_full_hits", model.TRAIN_HITS),
        ("model_full_shift_mv", (train_full - quiet_full) * 1e3),
        ("code", params["code"]),
    ]
    with open(os.path.join(folder, "baseline.txt"), "w") as handle:
        for name, value in figures:
            handle.write("%s %.6g\n" % (name, value))
    for name, value in figures:
        model.emit(name, value)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, model_fit.FitError, OSError, KeyError, ValueError) as error:
        sys.stderr.write("baseline: %s\n" % error)
        sys.exit(1)
