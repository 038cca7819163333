"""DC operating point of the channel at each corner, written as doc/dc_table.rst.

Usage: python3 tools/dctable.py CORNER...
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import corners  # noqa: E402

# NET VOLTAGES
NETS = [
    ("vref", "xdut.vref"),
    ("vgf", "xdut.xcore.vgf"),
    ("vdr", "xdut.vdr"),
    ("vrx", "xdut.xp.xfbias.vrx"),
    ("csa_out", "xdut.csa_out"),
    ("vg1", "xdut.vg1"),
    ("a1out", "xdut.xp.xshaper.a1out"),
    ("out", "out"),
    ("thr", "xdut.xp.xdisc.thr"),
    ("CSA input drain", "xdut.xcore.xcsa.casc"),
    ("CSA load drain", "xdut.xcore.xcsa.ptop"),
    ("vbp", "xdut.vbp"),
    ("vcasp", "xdut.vcasp"),
    ("vcasn", "xdut.vcasn"),
]

# HEADROOM
# |vds| - |vdsat| of each input pair's tail device and of each pair device itself. The
# comparator's row is its pair device at the reference (thr).
TAILS = [
    ("A1 tail", "m.xdut.xp.xshaper.xm11.msky130_fd_pr__pfet_01v8_lvt"),
    ("A2 tail", "m.xdut.xp.xshaper.xm21.msky130_fd_pr__pfet_01v8_lvt"),
    ("comparator tail", "m.xdut.xp.xdisc.xm2.msky130_fd_pr__pfet_01v8"),
    ("A1 pair, vg1 side", "m.xdut.xp.xshaper.xm12.msky130_fd_pr__pfet_01v8_lvt"),
    ("A1 pair, vref side", "m.xdut.xp.xshaper.xm13.msky130_fd_pr__pfet_01v8_lvt"),
    ("A2 pair, vg2 side", "m.xdut.xp.xshaper.xm22.msky130_fd_pr__pfet_01v8_lvt"),
    ("A2 pair, vref side", "m.xdut.xp.xshaper.xm23.msky130_fd_pr__pfet_01v8_lvt"),
    ("comparator pair, thr side", "m.xdut.xp.xdisc.xm5.msky130_fd_pr__pfet_01v8_lvt"),
    ("feedback bias tail", "m.xdut.xp.xfbias.xm9.msky130_fd_pr__pfet_01v8"),
    ("feedback bias pair, vdr side", "m.xdut.xp.xfbias.xm12.msky130_fd_pr__pfet_01v8_lvt"),
]

BUDGET = {"vgf": 0.1, "tail": 0.1, "a1out_min": 0.15, "out_margin": 0.2}

BODY = """
vdd vdd 0 {vdd}
.param cdet=10p ileak=1n ith=1u qcal=0 qhit=0 thit=3u b0=0 b1=0 b2=0 b3=1
.include %(channel)s
.include %(fixture)s
idet det 0 pulse(0 2u 2u 1n 1n 9n 1)
.control
set num_threads=1
op
%(prints)s
destroy all
save v(xdut.xp.xshaper.a1out) v(out)
tran 1n 3u 0 5n
meas tran a1out_min min v(xdut.xp.xshaper.a1out) from=2u to=3u
meas tran out_max max v(out) from=2u to=3u
print a1out_min out_max > hit.txt
.endc
"""


def measure(corner):
    prints = []
    for index, (_, net) in enumerate(NETS):
        prints.append("let net%d = v(%s)" % (index, net))
    for index, (_, device) in enumerate(TAILS):
        path = device
        prints.append("let tail%d = abs(@%s[vds]) - abs(@%s[vdsat])" % (index, path, path))
    prints.append("let supply = -i(vdd)")
    names = ["net%d" % i for i in range(len(NETS))] + ["tail%d" % i for i in range(len(TAILS))] + ["supply"]
    prints.append("print %s > op.txt" % " ".join(names))
    body = BODY % {"channel": os.path.join(corners.ROOT, "benches", "lib", "channel.sp"),
                   "fixture": os.path.join(corners.ROOT, "benches", "lib", "fixture.sp"), "prints": "\n".join(prints)}
    texts = corners.run("tilpz operating point", corner, body, ["op.txt", "hit.txt"])
    values = {}
    for text in texts.values():
        for line in text.splitlines():
            if "=" in line:
                name, _, value = line.partition("=")
                values[name.strip()] = float(value.split()[0])
    missing = [name for name in names + ["a1out_min", "out_max"] if name not in values]
    if missing:
        raise RuntimeError("%s: no value for %s" % (corner, ", ".join(missing)))
    return values


def main(argv):
    names = argv[1:] or ["tt", "ss_hot", "ss_cold", "ff_cold"]
    for name in names:
        if name not in corners.CORNERS:
            print("unknown corner %s" % name, file=sys.stderr)
            return 2
    with ThreadPoolExecutor(max_workers=4) as pool:
        results = dict(zip(names, pool.map(measure, names)))

    rows = [(label, ["%.3f" % results[c]["net%d" % i] for c in names]) for i, (label, _) in enumerate(NETS)]
    rows += [("%s headroom" % label, ["%.3f" % results[c]["tail%d" % i] for c in names]) for i, (label, _) in enumerate(TAILS)]
    rows.append(("a1out lowest, 20 fC", ["%.3f" % results[c]["a1out_min"] for c in names]))
    rows.append(("vdd - out highest, 20 fC", ["%.3f" % (corners.CORNERS[c][1] - results[c]["out_max"]) for c in names]))
    rows.append(("supply current (uA)", ["%.0f" % (results[c]["supply"] * 1e6) for c in names]))

    misses = []
    for c in names:
        if results[c]["net1"] < BUDGET["vgf"]:
            misses.append("vgf at %s" % c)
        for i, (label, _) in enumerate(TAILS):
            if results[c]["tail%d" % i] < BUDGET["tail"]:
                misses.append("%s at %s" % (label, c))
        if results[c]["a1out_min"] < BUDGET["a1out_min"]:
            misses.append("stage 1 at 20 fC at %s" % c)
        if corners.CORNERS[c][1] - results[c]["out_max"] < BUDGET["out_margin"]:
            misses.append("out at 20 fC at %s" % c)

    width = max(len(label) for label, _ in rows)
    lines = [
        "DC operating point",
        "==================",
        "",
        "Generated by tools/dctable.py (make dctable) from the schematic netlists; do not edit.",
        "Voltages are in volts. Each column is one operating point of the whole channel at the",
        "nominal peaking code (8) with ith = 1 uA and the 10 pF detector leaking 1 nA, plus one",
        "20 fC hit for the two rows that name it. Headroom is |vds| - |vdsat| of each input",
        "pair's tail device and of each pair device. The comparator's row is its pair device at",
        "the reference. The budgets are vgf at least 0.1 V, every headroom row at least 0.1 V,",
        "a1out at least 0.15 V and out at most vdd - 0.2 V at 20 fC.",
        "",
    ]
    header = ["Quantity".ljust(width)] + [c.rjust(8) for c in names]
    rule = ["=" * width] + ["=" * 8 for _ in names]
    lines.append("  ".join(rule))
    lines.append("  ".join(header))
    lines.append("  ".join(rule))
    for label, cells in rows:
        lines.append("  ".join([label.ljust(width)] + [cell.rjust(8) for cell in cells]))
    lines.append("  ".join(rule))
    lines.append("")
    if misses:
        lines.append("Outside the headroom budget: %s." % ", ".join(misses))
    else:
        lines.append("Every quantity above is inside its headroom budget at these corners.")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
