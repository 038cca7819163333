#!/usr/bin/env python3
"""Writes xschem/shaper.sch from the device list below."""
import math
import os
import sys

OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "shaper.sch")

# res_high_po, W = 1 um, tt 27 C: R = R_FIXED + R_PER_UM * L
R_FIXED = 380.3
R_PER_UM = 324.8
MIM_CA = 2e-15          # F/um2, sides grow by 0.15 um
CC1 = 0.35e-12
RZ1 = 10000.0
CC2 = 0.45e-12
RZ2 = 20000.0
W16 = 10
A1_LOAD_L = 2
A2_LOAD_L = 4
A2_TAIL_UNITS = 4
W26 = 5 * 30 / (2.5 * A2_TAIL_UNITS)  # M25 density at 30 uA
BIAS_PFET = "pfet_01v8_lvt"

# switch on-resistance at tt, subtracted from every tap
RON_SH = 359.0
RON_R2 = 93.0
RON_R3 = 699.0

lines = []
counter = {"l": 0, "p": 0}


def fmt(v):
    return ("%.3f" % v).rstrip("0").rstrip(".")


def text(x, y, s, size=0.2):
    lines.append("T {%s} %d %d 0 0 %s %s {}" % (s, x, y, size, size))


def lab(x, y, net, flip=False):
    counter["l"] += 1
    rot = "2" if flip else "0"
    lines.append("C {devices/lab_pin.sym} %d %d %s 0 {name=l%d lab=%s}" % (x, y, rot, counter["l"], net))


def pin(kind, y, net):
    counter["p"] += 1
    lines.append("C {devices/%s.sym} 40 %d 0 0 {name=p%d lab=%s}" % (kind, y, counter["p"], net))


def mos(model, name, x, y, w, l, nf, d, g, s, b, note):
    lines.append("C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=%s W=%s L=%s nf=%d mult=1 model=%s spiceprefix=X}"
                 % (model, x, y, name, fmt(w), fmt(l), nf, model))
    top, bottom = (s, d) if model.startswith("pfet") else (d, s)
    lab(x + 20, y - 30, top, True)
    lab(x - 20, y, g)
    lab(x + 20, y + 30, bottom, True)
    lab(x + 20, y, b, True)
    text(x + 45, y + 5, note)


def res(name, x, y, length, p, m, note):
    lines.append("C {sky130_fd_pr/res_high_po.sym} %d %d 0 0 {name=%s W=1 L=%s model=res_high_po spiceprefix=X mult=1}"
                 % (x, y, name, fmt(length)))
    lab(x, y - 30, p, True)
    lab(x, y + 30, m, True)
    lab(x - 20, y, "vss")
    text(x + 25, y + 5, note)


def res_length(r):
    return (r - R_FIXED) / R_PER_UM


def cap(name, x, y, c, top, bottom, note):
    side = math.sqrt(c / MIM_CA) - 0.15
    lines.append("C {sky130_fd_pr/cap_mim_m3_1.sym} %d %d 0 0 {name=%s model=cap_mim_m3_1 W=%s L=%s MF=1 spiceprefix=X}"
                 % (x, y, name, fmt(side), fmt(side)))
    lab(x, y - 30, top, True)
    lab(x, y + 30, bottom, True)
    text(x + 25, y + 5, note)


lines += ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
text(0, -1160, "CR-RC shaper", 0.5)

# PORTS
y = -1080
for kind, net in [("iopin", "vg1"), ("opin", "out"), ("ipin", "vref"),
                  ("ipin", "tp_code[3]"), ("ipin", "tp_code[2]"), ("ipin", "tp_code[1]"), ("ipin", "tp_code[0]"),
                  ("iopin", "ib1"), ("iopin", "ib2"), ("iopin", "vdd"), ("iopin", "vss")]:
    pin(kind, y, net)
    y += 30

# VREF FILTER
x0, y0 = 300, -1100
text(x0 - 40, y0 - 60, "VREF FILTER", 0.3)
text(x0 - 40, y0 - 35, "Gates only on vref_f, so the triode string carries no DC current.")
chain = ["vref"] + ["vref_%d" % i for i in range(1, 10)] + ["vref_f"]
for i in range(10):
    mos("nfet_01v8", "MF%d" % (i + 1), x0 + 200 * i, y0 + 40, 0.5, 20, 1, chain[i], "vdd", chain[i + 1], "vss",
        "triode, 10 in series: 10 us at ff_cold" if i == 0 else "as MF1")
for i in range(2):
    mos("pfet_01v8", "MF%d" % (i + 11), x0 + 260 * i, y0 + 160, 20, 20, 2, "vdd", "vref_f", "vdd", "vdd",
        "inverted gate, about 3.3 pF")

# BIAS MIRRORS
x0, y0 = 300, -820
text(x0 - 40, y0 - 60, "BIAS", 0.3)
mos(BIAS_PFET, "MB1", x0, y0, 8, 1, 2, "ib1", "ib1", "vdd", "vdd", "LVT diode, 10 uA: pin near 1.1 V")
mos(BIAS_PFET, "MB2", x0 + 260, y0, 4, 1, 2, "ib2", "ib2", "vdd", "vdd", "LVT diode, 5 uA, 2 um fingers")

# OP-AMPS
def opamp(n, y0, inverting, output, bias, tail, load, stage, cc, rz):
    """Two-stage Miller op-amp: LVT PMOS pair, NMOS mirror load, NMOS output stage."""
    x0 = 300
    prefix = "a%d_" % n
    text(x0 - 40, y0 - 60, "A%d" % n, 0.3)
    tail_w, tail_nf, tail_note = tail
    load_w, load_l, load_nf, load_note = load
    out_w, out_nf, out_note, source_w, source_nf, source_note = stage
    mos(BIAS_PFET, "M%d1" % n, x0, y0, tail_w, 1, tail_nf, prefix + "tail", bias, "vdd", "vdd", tail_note)
    mos("pfet_01v8_lvt", "M%d2" % n, x0 + 260, y0 + 110, 200, 1.5, 10, prefix + "mirror", inverting,
        prefix + "tail", prefix + "tail", "300 um2: offset budget")
    mos("pfet_01v8_lvt", "M%d3" % n, x0 + 520, y0 + 110, 200, 1.5, 10, prefix + "first", "vref_f",
        prefix + "tail", prefix + "tail", "300 um2: offset budget")
    mos("nfet_01v8", "M%d4" % n, x0 + 260, y0 + 220, load_w, load_l, load_nf, prefix + "mirror", prefix + "mirror",
        "vss", "vss", load_note)
    mos("nfet_01v8", "M%d5" % n, x0 + 520, y0 + 220, load_w, load_l, load_nf, prefix + "first", prefix + "mirror",
        "vss", "vss", load_note)
    mos("nfet_01v8", "M%d6" % n, x0 + 780, y0 + 220, out_w, load_l, out_nf, output, prefix + "first", "vss", "vss",
        out_note)
    mos(BIAS_PFET, "M%d7" % n, x0 + 780, y0, source_w, 1, source_nf, output, bias, "vdd", "vdd", source_note)
    cap("C%d1" % n, x0 + 1040, y0 + 100, cc, output, prefix + "comp", "Miller, sets loop bandwidth")
    res("R%d1" % n, x0 + 1040, y0 + 220, res_length(rz), prefix + "comp", prefix + "first",
        "zero into left half plane")


opamp(1, -640, "vg1", "a1out", "ib1",
      (80, 20, "tail, 10 x ib1 = 100 uA"),
      (25, A1_LOAD_L, 5, "50 uA, long L: low gm for noise and offset"),
      (W16, 2, "M15 x 2 / 5: no systematic offset", 16, 4, "20 uA, 2 x MB1: second pole"),
      CC1, RZ1)
opamp(2, -280, "vg2", "out", "ib2",
      (4 * A2_TAIL_UNITS, 2 * A2_TAIL_UNITS, "tail, %d x ib2" % A2_TAIL_UNITS),
      (5, A2_LOAD_L, 1, "%g uA, long L: low gm for noise and offset" % (2.5 * A2_TAIL_UNITS)),
      (W26, max(1, round(W26 / 5)), "M25 density at 30 uA", 24, 12, "30 uA: slews 35 mV/ns"),
      CC2, RZ2)

# SHAPING NETWORK
x0, y0 = 300, 80
text(x0 - 40, y0 - 60, "SHAPING NETWORK", 0.3)
text(x0 - 40, y0 - 35, "Each string is tapped at its code's value less the switch on-resistance at tt. "
     "Switches sit on the virtual-ground side, near vref.")
cap("C31", x0, y0 + 40, 0.6e-12, "a1out", "vg1", "Csh 0.6 pF, gain Cpz/Csh = 5")
cap("C32", x0 + 260, y0 + 40, 0.5e-12, "out", "vg2", "C3 0.5 pF")

# R2 is 15% below the 29.4 kOhm of the ideal gain, which makes up for the CSA's
# effective Cf (Cf plus junctions) and the ballistic deficit, so the channel peaks at 25 mV/fC.
R2_NOMINAL = 25e3

ratio = (1.2 / 0.45) ** (1.0 / 15)
strings = [
    ("sh", "a1out", "vg1", 75e3, RON_SH, "Rsh", (4, 2)),
    ("r2", "a1out", "vg2", R2_NOMINAL * 0.45, RON_R2, "R2", (14, 7)),
    ("r3", "out", "vg2", 200e3 * 0.45, RON_R3, "R3", (2, 1)),
]
switch_notes = {"sh": "Ron 0.36 kohm, under 0.5%", "r2": "Ron = Ron(R3 switch) / 7.5",
                "r3": "Ron 0.7 kohm, under 0.8%"}
for row, (tag, start, vg, r0, ron, label, (w, nf)) in enumerate(strings):
    ys = y0 + 200 + row * 340
    text(x0 - 40, ys - 50, "%s string, %s to %s" % (label, start, vg), 0.25)
    previous_tap = start
    previous_target = 0.0
    for k in range(16):
        target = r0 * ratio ** k - ron
        seg = target - previous_target
        tap = "%s_tap%d" % (tag, k)
        res("R%s%d" % (tag.upper(), k), x0 + 140 * k, ys, res_length(seg), previous_tap, tap,
            ("tap %d, step %.2f kohm" % (k, seg / 1e3)) if k else ("tap 0, %.1f kohm" % (seg / 1e3)))
        mos("nfet_01v8", "MS%s%d" % (tag.upper(), k), x0 + 140 * k, ys + 150, w, 0.15, nf, tap, "sel%d" % k, vg,
            "vss", switch_notes[tag] if k == 0 else "as MS%s0" % tag.upper())
        previous_tap = tap
        previous_target = target

# DECODER
x0, y0 = 300, 1300
text(x0 - 40, y0 - 60, "CODE DECODER", 0.3)
text(x0 - 40, y0 - 35, "Static one-hot 4 to 16, predecoded in pairs of bits.")
for i in range(4):
    x = x0 + 200 * i
    mos("pfet_01v8", "MI%dP" % i, x, y0 + 20, 1, 0.15, 1, "code_b%d" % i, "tp_code[%d]" % i, "vdd", "vdd", "static gate, minimum size")
    mos("nfet_01v8", "MI%dN" % i, x, y0 + 120, 1, 0.15, 1, "code_b%d" % i, "tp_code[%d]" % i, "vss", "vss", "static gate, minimum size")


def nand2(name, x, y, a, b, z):
    mos("pfet_01v8", name + "PA", x, y, 1, 0.15, 1, z, a, "vdd", "vdd", "static gate, minimum size")
    mos("pfet_01v8", name + "PB", x + 140, y, 1, 0.15, 1, z, b, "vdd", "vdd", "static gate, minimum size")
    mos("nfet_01v8", name + "NA", x, y + 100, 1, 0.15, 1, z, a, name.lower() + "_mid", "vss", "static gate, minimum size")
    mos("nfet_01v8", name + "NB", x + 140, y + 100, 1, 0.15, 1, name.lower() + "_mid", b, "vss", "vss", "static gate, minimum size")


def nor2(name, x, y, a, b, z):
    mos("pfet_01v8", name + "PA", x, y, 2, 0.15, 1, name.lower() + "_mid", a, "vdd", "vdd", "static gate, minimum size")
    mos("pfet_01v8", name + "PB", x + 140, y, 2, 0.15, 1, z, b, name.lower() + "_mid", "vdd", "static gate, minimum size")
    mos("nfet_01v8", name + "NA", x, y + 100, 1, 0.15, 1, z, a, "vss", "vss", "static gate, minimum size")
    mos("nfet_01v8", name + "NB", x + 140, y + 100, 1, 0.15, 1, z, b, "vss", "vss", "static gate, minimum size")


def bit(index, value):
    return "tp_code[%d]" % index if value else "code_b%d" % index


for j in range(4):
    nand2("XL%d" % j, x0 + 300 * j, y0 + 280, bit(1, j >> 1), bit(0, j & 1), "pre_low_b%d" % j)
    nand2("XH%d" % j, x0 + 300 * j, y0 + 520, bit(3, j >> 1), bit(2, j & 1), "pre_high_b%d" % j)
for k in range(16):
    nor2("XS%d" % k, x0 + 300 * (k % 8), y0 + 760 + 240 * (k // 8), "pre_low_b%d" % (k & 3),
         "pre_high_b%d" % (k >> 2), "sel%d" % k)

lines.append("T {Generated by xschem/gen/shaper.py. Edit the script, not this file.} 0 -1040 0 0 0.25 0.25 {}")
with open(OUT, "w") as handle:
    handle.write("\n".join(lines) + "\n")
