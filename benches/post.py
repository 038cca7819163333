"""Figures of one bench run, read from the tables its deck wrote in $SIGNOFF_DIR.

Usage: python3 benches/post.py BENCH [RUN_DIR]
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402
from measure import MeasureError, column  # noqa: E402

ELECTRONS_PER_FC = 6241.509
STARTUP_TYPICAL_A = 5.2e-6  # core current of the bias at tt, 1.8 V, 27 C
READY_CURRENT_SHARE = 0.01  # CSA input current, of its DC value
READY_OUT_V = 2e-3  # out, from its DC value
FBIAS_SETTLE_V = 10e-3  # vgr, from its DC value
LOAD_HZ = 10e6  # well below the probe source's pole, far above any leakage corner
RECOVERY_BAND_V = 10e-3  # out, from its baseline before the overload


def emit(name, value):
    print("%s = %.6g" % (name, value))


def detector_hits(table):
    hits = measure.pulses(column(table, "time"), column(table, "i(vsense)"))
    return [(centre, charge / 1e-15) for _, centre, charge in hits]


def single_hit(run, name):
    """out and its one detector hit: time, out, hit centre, charge in fC, peak time, height."""
    table = measure.read_table(os.path.join(run, name))
    time, out = column(table, "time"), column(table, "v(out)")
    hits = detector_hits(table)
    if len(hits) != 1:
        raise MeasureError("%s: expected one detector hit, found %d" % (name, len(hits)))
    t_hit, charge = hits[0]
    _, t_peak, height = measure.pulse_height(time, out, t_hit)
    return time, out, t_hit, charge, t_peak, height


# BENCHES

def tail_figures(run, name, span):
    """Undershoot, tail, peak and charge of the one hit in a table, over span after it."""
    time, out, t_hit, charge, _, height = single_hit(run, name)
    emit("undershoot_pct", measure.undershoot_pct(time, out, t_hit, span=span))
    emit("tail_pct", measure.tail_pct(time, out, t_hit, span=span))
    emit("peak_mv", height * 1e3)
    emit("charge_fc", charge)
    return height, charge


def undershoot(run):
    tail_figures(run, "undershoot.txt", 25e-6)


def core_pz(run):
    height, charge = tail_figures(run, "core_pz.txt", 10e-6)
    emit("gain_mv_fc", height * 1e3 / charge)


def peaking(run):
    _, _, t_hit, charge, t_peak, height = single_hit(run, "peaking.txt")
    tp = (t_peak - t_hit) * 1e9
    emit("tp_ns", tp)
    emit("gain_mv_fc", height * 1e3 / charge)
    _, _, t_hit, _, t_peak, _ = single_hit(run, "peaking_out.txt")
    emit("tp_out_cal_ns", (t_peak - t_hit) * 1e9)
    emit("cal_shift_ns", tp - (t_peak - t_hit) * 1e9)


def collection(run):
    heights = []
    for name in ("with_detector.txt", "without_detector.txt"):
        table = measure.read_table(os.path.join(run, name))
        time = column(table, "time")
        t_step = measure.step_time(time, column(table, "v(tp_hi)"))
        _, _, height = measure.pulse_height(time, column(table, "v(out)"), t_step)
        if height <= 0:
            raise MeasureError("%s: no pulse after the injection" % name)
        heights.append(height)
    emit("peak_with_mv", heights[0] * 1e3)
    emit("peak_without_mv", heights[1] * 1e3)
    emit("ratio_pct", heights[0] / heights[1] * 100.0)


def noise(run):
    _, _, _, charge, _, height = single_hit(run, "gain.txt")
    volts_per_electron = height / (charge * ELECTRONS_PER_FC)
    values = measure.read_values(os.path.join(run, "noise.txt"))
    if "onoise_total" not in values:
        raise MeasureError("noise.txt holds no onoise_total")
    emit("gain_mv_fc", height * 1e3 / charge)
    emit("enc_e", values["onoise_total"] / volts_per_electron)
    for rank, (device, volts) in enumerate(measure.contributors(values)[:8], start=1):
        print("contributor %d: %s %.0f e" % (rank, device, volts / volts_per_electron))


def power(run):
    table = measure.read_table(os.path.join(run, "power.txt"))
    time = column(table, "time")
    supply = [-current * volts for current, volts in zip(column(table, "i(vdd)"), column(table, "v(vdd)"))]
    emit("power_mw", measure.mean(time, supply, time[-1] - 5e-6, time[-1]) * 1e3)


def hit_sequence(path):
    """Gains and comparator errors of the 4, 2 and 20 fC sequence in one table."""
    table = measure.read_table(path)
    time, out, hit = column(table, "time"), column(table, "v(out)"), column(table, "v(hit)")
    hits = detector_hits(table)
    if len(hits) != 3:
        raise MeasureError("%s: expected three detector hits, found %d" % (os.path.basename(path), len(hits)))
    gains = {}
    for t_hit, charge in hits:
        _, _, height = measure.pulse_height(time, out, t_hit)
        gains[charge] = height * 1e3 / charge
    supply = max(hit)
    edges = measure.edges(time, hit, 0.5 * supply, rising=True)
    windows = [(t_hit, t_hit + 1e-6) for t_hit, _ in hits]
    missed, false = measure.hit_errors(edges, windows)
    return gains, missed, false


def channel(run):
    gains, missed, false = hit_sequence(os.path.join(run, "channel.txt"))
    for charge in gains:
        emit("gain_%.0ffc_mv_fc" % charge, gains[charge])
    emit("gain_mv_fc", gains[min(gains, key=lambda charge: abs(charge - 4))])
    emit("missed", missed)
    emit("false_hits", false)
    emit("errors", missed + false)


def channel_temp(run):
    total = 0
    for name in ("cold", "hot"):
        _, missed, false = hit_sequence(os.path.join(run, "channel_%s.txt" % name))
        emit("missed_%s" % name, missed)
        emit("false_hits_%s" % name, false)
        total += missed + false
    emit("errors", total)


def threshold(run):
    table = measure.read_table(os.path.join(run, "threshold_trials.txt"))
    charge, gap = measure.firing_threshold(
        column(table, "charge_fc"), column(table, "hit_max_v"), column(table, "vdd_v"))
    emit("threshold_fc", charge)
    emit("search_gap_fc", gap)
    quiet = column(table, "charge_fc").index(0.0)
    emit("margin_mv", column(table, "margin_v")[quiet] * 1e3)


def loop_margin(run, loops):
    margins = {}
    for name in loops:
        into_input = measure.read_table(os.path.join(run, "%s_input.txt" % name))
        into_output = measure.read_table(os.path.join(run, "%s_output.txt" % name))
        frequency = column(into_input, "frequency")
        ratio = [
            measure.return_ratio((z11, z21), (z12, z22), reciprocal=loops[name])
            for z11, z21, z12, z22 in zip(
                column(into_input, "a"), column(into_input, "b"),
                column(into_output, "a"), column(into_output, "b"))
        ]
        margins[name] = measure.phase_margin(frequency, ratio)
        emit("pm_%s_deg" % name, margins[name])
    emit("pm_deg", min(margins.values()))


def csa_loop(run):
    loop_margin(run, {"csa": True})


def replica_loop(run):
    loop_margin(run, {"replica": False})


def fbias_loop(run):
    loop_margin(run, {"fbias": False})


def shaper_loop(run):
    loop_margin(run, {"a1": True, "a2": True, "a2_on": True})


def startup(run):
    table, ramp_end = ramp_table(run, "startup")
    time = column(table, "time")
    delay, final = measure.settle_time(time, column(table, "bias_current"), ramp_end, 100e-6)
    emit("bias_ua", final * 1e6)
    if final < STARTUP_TYPICAL_A / 3:
        print("no figure: the bias settled at %.3g uA, below a third of %.3g uA" % (final * 1e6, STARTUP_TYPICAL_A * 1e6))
        return
    emit("time_us", delay * 1e6)
    ready(run, table, ramp_end)


def startup_slow(run):
    table, ramp_end = ramp_table(run, "startup_slow")
    ready(run, table, ramp_end)


def ramp_table(run, name):
    values = measure.read_values(os.path.join(run, name + "_values.txt"))
    if "ramp_end" not in values:
        raise MeasureError("%s_values.txt holds no ramp_end" % name)
    return measure.read_table(os.path.join(run, name + ".txt")), values["ramp_end"]


def ready(run, table, ramp_end):
    dc = measure.read_values(os.path.join(run, "ready_values.txt"))
    for name in ("input_dc", "out_dc", "vgr_dc"):
        if name not in dc:
            raise MeasureError("ready_values.txt holds no %s" % name)
    if dc["input_dc"] <= 0:
        raise MeasureError("the operating point gives no CSA input current")
    time = column(table, "time")
    input_entry = measure.band_entry(
        time, column(table, "input_current"), dc["input_dc"], READY_CURRENT_SHARE * dc["input_dc"], ramp_end)
    out_entry = measure.band_entry(time, column(table, "output"), dc["out_dc"], READY_OUT_V, ramp_end)
    emit("input_entry_us", input_entry * 1e6)
    emit("out_entry_us", out_entry * 1e6)
    emit("ready_us", max(input_entry, out_entry) * 1e6)
    vgr_entry = measure.band_entry(time, column(table, "v(vgr)"), dc["vgr_dc"], FBIAS_SETTLE_V, ramp_end)
    emit("vgr_entry_us", vgr_entry * 1e6)


def decay(run):
    table = measure.read_table(os.path.join(run, "decay.txt"))
    time, out = column(table, "time"), column(table, "v(csa_out)")
    hits = detector_hits(table)
    if len(hits) != 1:
        raise MeasureError("decay.txt: expected one detector hit, found %d" % len(hits))
    t_hit, _ = hits[0]
    base = measure.mean(time, out, t_hit - 1e-6, t_hit - 20e-9)
    _, _, height = measure.pulse_height(time, out, t_hit, before=1e-6)
    emit("step_mv", height * 1e3)

    # Fit from 0.5 us after the hit until the excess falls to a tenth, at most 8 us, so
    # that a fast decay is not fitted in the simulator's noise floor.
    start = t_hit + 0.5e-6
    first = next(i for i, t in enumerate(time) if t >= start)
    stop = t_hit + 8e-6
    for t, value in zip(time[first:], out[first:]):
        if value - base < 0.1 * (out[first] - base):
            stop = min(stop, t)
            break
    emit("tau_us", measure.decay_time_constant(time, out, start, stop, base) * 1e6)


def tbuf(run):
    table = measure.read_table(os.path.join(run, "tbuf.txt"))
    time, out, tout = column(table, "time"), column(table, "v(out)"), column(table, "v(tout)")
    hits = detector_hits(table)
    if len(hits) != 1:
        raise MeasureError("tbuf.txt: expected one detector hit, found %d" % len(hits))
    t_hit, charge = hits[0]
    peaks = []
    for values in (out, tout):
        base, _, height = measure.pulse_height(time, values, t_hit)
        t_peak, _ = measure.peak_fit(time, values, base, t_hit, t_hit + 1e-6)
        peaks.append((t_peak, height))
    emit("delay_ns", (peaks[1][0] - peaks[0][0]) * 1e9)
    emit("tout_gain", peaks[1][1] / peaks[0][1])
    emit("charge_fc", charge)

    loads = {}
    for state in ("off", "on"):
        sweep = measure.read_table(os.path.join(run, "tbuf_%s.txt" % state))
        loads[state] = measure.capacitance(
            column(sweep, "frequency"), column(sweep, "v(probe_pin)"), column(sweep, "i(vprobe_sense)"), LOAD_HZ)
    emit("off_load_ff", loads["off"] * 1e15)
    emit("on_load_ff", loads["on"] * 1e15)

    supply = measure.read_values(os.path.join(run, "tbuf_supply.txt"))
    for name in ("off_supply_a", "on_supply_a", "channel_off_a", "channel_on_a"):
        if name not in supply:
            raise MeasureError("tbuf_supply.txt holds no %s" % name)
    emit("off_supply_na", supply["off_supply_a"] * 1e9)
    emit("on_supply_ua", supply["on_supply_a"] * 1e6)
    emit("channel_on_extra_ua", (supply["channel_on_a"] - supply["channel_off_a"]) * 1e6)


def line_move(time, out, t_step, settle):
    """Largest move of out from its level before t_step, up to t_step + settle, in V."""
    base = measure.mean(time, out, t_step - 500e-9, t_step - 20e-9)
    window = [i for i, t in enumerate(time) if t_step <= t <= t_step + settle]
    if not window:
        raise MeasureError("no samples after the step at %.4g s" % t_step)
    return max(abs(out[i] - base) for i in window)


def injection_line(run):
    values = measure.read_values(os.path.join(run, "injection_line_values.txt"))
    time, out, t_hit, charge, _, height = single_hit(run, "injection_line.txt")
    if height <= 0:
        raise MeasureError("no positive pulse after the reference hit")
    gain = height / charge
    settle = 6e-6
    moves = []
    for name in ("hi_step_at", "lo_step_at"):
        if name not in values:
            raise MeasureError("injection_line_values.txt has no %s" % name)
        if values[name] + settle > t_hit:
            raise MeasureError("the reference hit falls inside the window after %s" % name)
        moves.append(line_move(time, out, values[name], settle) / gain)
    emit("gain_mv_fc", gain * 1e3)
    emit("tp_hi_fc", moves[0])
    emit("tp_lo_fc", moves[1])
    emit("line_fc", max(moves))
def supply_step(run):
    table = measure.read_table(os.path.join(run, "supply_step.txt"))
    time, out = column(table, "time"), column(table, "v(out)")
    hit, supply = column(table, "v(hit)"), column(table, "v(vdd)")
    hits = detector_hits(table)
    if len(hits) != 1:
        raise MeasureError("supply_step.txt: expected one detector hit, found %d" % len(hits))
    t_hit, charge = hits[0]
    _, _, height = measure.pulse_height(time, out, t_hit)
    if height <= 0:
        raise MeasureError("supply_step.txt: no pulse after the gain hit")
    gain = height / charge

    # Steps of vdd, each up to the next or to the end of the table
    middle = 0.5 * (min(supply) + max(supply))
    steps = sorted([(t, "up") for t in measure.edges(time, supply, middle, rising=True)]
                   + [(t, "down") for t in measure.edges(time, supply, middle, rising=False)])
    if sorted(name for _, name in steps) != ["down", "up"]:
        raise MeasureError("supply_step.txt: expected one rising and one falling step of vdd, found %d steps" % len(steps))
    if steps[0][0] < t_hit + 2e-6:
        raise MeasureError("supply_step.txt: the first supply step comes before the gain hit has settled")
    moves = {}
    for index, (t_step, name) in enumerate(steps):
        t_end = steps[index + 1][0] if index + 1 < len(steps) else time[-1]
        base = measure.mean(time, out, t_step - 1e-6, t_step - 20e-9)
        window = [value - base for t, value in zip(time, out) if t_step <= t <= t_end]
        if len(window) < 2:
            raise MeasureError("supply_step.txt: no samples after the %s step" % name)
        moves[name] = max(window, key=abs)
        emit("%s_mv" % name, moves[name] * 1e3)
        emit("%s_fc" % name, abs(moves[name]) / gain)

    # Comparator hits from 1 us after the gain hit; a hit still high then counts as one
    level = 0.5 * max(supply)
    t_quiet = t_hit + 1e-6
    fired = len([t for t in measure.edges(time, hit, level, rising=True) if t > t_quiet])
    stuck = [value for t, value in zip(time, hit) if t <= t_quiet][-1] > level
    emit("gain_mv_fc", gain * 1e3)
    emit("move_fc", max(abs(move) for move in moves.values()) / gain)
    emit("hits", fired + (1 if stuck else 0))


def overload(run):
    table = measure.read_table(os.path.join(run, "overload.txt"))
    time, out = column(table, "time"), column(table, "v(out)")
    hits = detector_hits(table)
    if len(hits) != 2:
        raise MeasureError("overload.txt: expected two detector hits, found %d" % len(hits))
    (t_first, q_first), (t_second, q_second) = sorted(hits)
    if q_second < 5 * q_first:
        raise MeasureError("overload.txt: the second hit (%.3g fC) is not the overload after a "
                           "reference hit (%.3g fC)" % (q_second, q_first))
    _, _, reference = measure.pulse_height(time, out, t_first)
    if reference <= 0:
        raise MeasureError("overload.txt: no pulse after the reference hit")
    if time[-1] < t_second + 20e-6:
        raise MeasureError("overload.txt: the table ends %.3g us after the overload" % ((time[-1] - t_second) * 1e6))
    base = measure.mean(time, out, t_second - 1e-6, t_second - 20e-9)
    lowest = min(value for t, value in zip(time, out) if t >= t_second)
    dip = max(0.0, base - lowest)
    emit("reference_fc", q_first)
    emit("overload_fc", q_second)
    emit("reference_peak_mv", reference * 1e3)
    emit("dip_mv", dip * 1e3)
    emit("dip_pct", dip / reference * 100.0)
    emit("recovery_us", measure.band_entry(time, out, base, RECOVERY_BAND_V, t_second) * 1e6)


BENCHES = {
    "undershoot": undershoot,
    "peaking": peaking,
    "collection": collection,
    "noise": noise,
    "power": power,
    "channel": channel,
    "threshold": threshold,
    "csa_loop": csa_loop,
    "shaper_loop": shaper_loop,
    "startup": startup,
    "startup_slow": startup_slow,
    "channel_temp": channel_temp,
    "decay": decay,
    "replica_loop": replica_loop,
    "fbias_loop": fbias_loop,
    "core_pz": core_pz,
    "tbuf": tbuf,
    "selftest": lambda run: None,
    "injection_line": injection_line,
    "supply_step": supply_step,
    "overload": overload,
}


def fallback_count(path):
    """Operating points in an ngspice log that came from its transient fallback (optran)."""
    try:
        with open(path, errors="replace") as handle:
            log = handle.read()
    except OSError as error:
        raise MeasureError("no ngspice log: %s" % error)
    started = log.count("Note: Transient op started")
    finished = log.count("Note: Transient op finished successfully")
    if started != finished:
        raise MeasureError("transient fallback started %d times, finished %d" % (started, finished))
    if started:
        print("post.py: %d operating point(s) in %s came from ngspice's transient fallback"
              % (started, os.path.basename(path)), file=sys.stderr)
    return started


def fallback(run):
    emit("optran_ops", fallback_count(os.path.join(run, "run.log")))


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print("usage: post.py {%s} [RUN_DIR]" % "|".join(sorted(BENCHES)), file=sys.stderr)
        return 2
    run = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not run:
        print("post.py: no run folder (SIGNOFF_DIR is not set)", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](run)
        fallback(run)
    except MeasureError as error:
        print("post.py %s: %s" % (argv[1], error), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
