"""CSA settling, amplifier delay, calibrated code and collection per corner, as doc/collection.rst.

Usage: python3 tools/collection_table.py [CORNER ...]
"""

import math
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import corners  # noqa: E402
import measure  # noqa: E402
import trimtable  # noqa: E402

LOCKED = ["tt", "ss_hot", "ss_cold", "ff_cold", "fs_hot"]
CROSSINGS = ["sf_cold", "ff_hot", "tt_passives_high", "tt_passives_low"]

# CHANNEL AFTER CALIBRATION
# A 4 fC hit from the 10 pF detector at 0.4 us, with the code that the calibration picks.
CHANNEL = """
vdd vdd 0 {vdd}
.param cdet=10p ileak=1n ith=1u qcal=0 qhit=0 thit=3u b0=0 b1=0 b2=1 b3=1
.include %(channel)s
.include %(fixture)s
idet det 0 pulse(0 0.4u 0.4u 1n 1n 9n 1)
.control
set num_threads=1
save v(out) v(tout) v(xdut.csa_out) i(vsense)
.include %(calibrate)s
print code > code.txt
tran 0.1n 1.5u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata hit.txt v(out) v(xdut.csa_out) i(vsense)
.endc
"""

# PASSIVES
# One res_high_po and one MIM unit as drawn in the shaper, for the corner's RC factor.
PASSIVES = """
vr a 0 0.1
xr a 0 0 sky130_fd_pr__res_high_po w=1.41 l=50
vc c 0 dc 0 ac 1
xc c 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
.control
set num_threads=1
op
let r = 0.1 / abs(i(vr))
print r > r.txt
ac lin 1 1meg 1meg
let c = abs(imag(i(vc))) / (2 * 3.141592653589793 * 1e6)
print c > c.txt
.endc
"""


def read(text, name):
    match = re.search(r"^%s = ([-+0-9.eE]+)" % name, text, re.M)
    if not match:
        raise RuntimeError("no %s in the output" % name)
    return float(match.group(1))


def collection(corner):
    config = "signoff/tilpz.toml" if corner in LOCKED else "tools/crossings.toml"
    out = os.path.join("build", "collection_table", corner)
    command = ["signoff", "sim", config, "collection", "--corner", corner, "--out", out, "--samples", "0", "-j", "1"]
    result = subprocess.run(command, cwd=corners.ROOT, capture_output=True, text=True, timeout=3600)
    match = re.search(r"ratio_pct=([-+0-9.eE]+)", result.stdout)
    if not match:
        raise RuntimeError("collection did not run at %s: %s" % (corner, (result.stdout + result.stderr)[-300:]))
    return float(match.group(1))


def point(corner):
    fixture = os.path.join(corners.ROOT, "benches", "lib", "fixture.sp")
    channel = os.path.join(corners.ROOT, "benches", "lib", "channel.sp")
    calibrate = os.path.join(corners.ROOT, "benches", "lib", "calibrate.ctl")
    texts = corners.run("tilpz hit after calibration", corner, CHANNEL % {"channel": channel, "fixture": fixture, "calibrate": calibrate},
                        ["code.txt", "hit.txt"])
    code = int(round(read(texts["code.txt"], "code")))
    with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as handle:
        handle.write(texts["hit.txt"])
    try:
        table = measure.read_table(handle.name)
    finally:
        os.unlink(handle.name)
    time, out, csa = table["time"], table["v(out)"], table["v(xdut.csa_out)"]
    (start, t_hit, _), = measure.pulses(time, table["i(vsense)"])
    _, t_peak, _ = measure.pulse_height(time, out, t_hit)
    # The CSA's approach to its top after the current pulse ends, fitted until it is within 5%
    # of the step, so that the slow decay through Mf does not bend the fit.
    end = start + 11e-9
    base = measure.mean(time, csa, start - 100e-9, start - 5e-9)
    _, top = measure.peak(time, csa, end, end + 300e-9)
    stop = next(t for t, value in zip(time, csa) if t > end and top - value < 0.05 * (top - base))
    settle = measure.decay_time_constant(time, [-value for value in csa], end + 2e-9, stop, -top)

    rc = corners.run("tilpz passives", corner, PASSIVES, ["r.txt", "c.txt"])
    product = read(rc["r.txt"], "r") * read(rc["c.txt"], "c")
    return {"code": code, "tp": t_peak - t_hit, "settle": settle, "product": product}


def main(argv):
    names = argv[1:] or LOCKED + CROSSINGS
    for name in names:
        if name not in corners.CORNERS:
            print("unknown corner %s" % name, file=sys.stderr)
            return 2
    jobs = list(dict.fromkeys(["tt"] + names))
    with ThreadPoolExecutor(max_workers=4) as pool:
        points = dict(zip(jobs, pool.map(point, jobs)))
        ratios = dict(zip(names, pool.map(collection, names)))

    rows = []
    for name in names:
        p = points[name]
        factor = p["product"] / points["tt"]["product"]
        own = 100e-9 * trimtable.scale(p["code"]) * factor
        rows.append((name, p["settle"] * 1e9, p["code"], trimtable.scale(p["code"]), factor, own * 1e9,
                     p["tp"] * 1e9, (p["tp"] - own) * 1e9, p["settle"] / own, ratios[name]))

    header = ["Corner", "CSA tau (ns)", "Code", "s", "RC factor", "Own RC (ns)", "tp (ns)",
              "Delay (ns)", "tau / RC", "Collection (%)"]
    cells = [[r[0], "%.1f" % r[1], "%d" % r[2], "%.3f" % r[3], "%.3f" % r[4], "%.1f" % r[5], "%.1f" % r[6],
              "%.1f" % r[7], "%.3f" % r[8], "%.2f" % r[9]] for r in rows]
    widths = [max(len(header[i]), max(len(c[i]) for c in cells)) for i in range(len(header))]
    rule = "  ".join("=" * w for w in widths)
    lines = [
        "Collection and speed per corner",
        "===============================",
        "",
        "Generated by tools/collection_table.py (make collection_table); do not edit. Every column",
        "but the last comes from the schematic netlists, core included; Collection is the",
        "collection bench's ratio through signoff, on the extracted core. CSA tau is the time",
        "constant with which csa_out settles after a 4 fC hit from the 10 pF detector, fitted from",
        "the end of the current pulse until it is within 5% of its top. The code is the one that",
        "the calibration picks at the corner. Own RC is 100 ns times s(code) times the corner's RC",
        "factor, the product of one res_high_po and one MIM unit against tt. For a CR-RC shaper",
        "the peak comes one RC after the hit, so the delay is what the amplifiers add: tp less the",
        "own RC.",
        "",
        rule,
        "  ".join(h.ljust(w) for h, w in zip(header, widths)),
        rule,
    ]
    for c in cells:
        lines.append("  ".join(v.ljust(w) for v, w in zip(c, widths)))
    lines += [rule, ""]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
