#!/usr/bin/env python3
"""Write xschem/bias.sch from the device table below."""
import os
import sys
import textwrap

OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bias.sch")

PORTS = [("opin", "vbp"), ("opin", "vcasp"), ("opin", "vcasn"), ("iopin", "ib_ref"),
         ("iopin", "ib_fb"), ("iopin", "ib1"), ("iopin", "ib2"), ("iopin", "ib_disc"),
         ("iopin", "vdd"), ("iopin", "vss")]

# name, kind, W, L, nf, (d, g, s, b), note
N, P, NL, PL = "nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"
SECTIONS = [
    ("BETA MULTIPLIER", None, [
        ("M1", N, 20, 1, 8, ("n1", "n1", "vss", "vss"), "8 units of 2.5 um, weak inversion"),
        ("M2", N, 80, 1, 32, ("pcore", "n1", "rtop", "vss"), "32 units: dVgs is n UT ln 4"),
        ("M3", P, 10, 1, 2, ("n1", "pcore", "vdd", "vdd"), "mirror, 5 um fingers for a valid bin"),
        ("M4", P, 10, 1, 2, ("pcore", "pcore", "vdd", "vdd"), "mirror diode, same as M3"),
        ("R1", "res", 1, 14.4, None, ("rtop", "vss", "vss"), "5.1 kOhm: 10 uA at 53 mV"),
    ]),
    ("START-UP", "Pulls n1 up while pcore sits near vdd. Once the core runs, pcore is at most 0.12 V above n1, so M5 is off and draws no current.", [
        ("M5", N, 4, 0.5, 1, ("vdd", "pcore", "n1", "vss"), "W/L 8 for a fast ss_cold start"),
    ]),
    ("VBP", "Cascoded diode of the CSA load unit, so its drain sits where the load's does.", [
        ("M7", N, 40, 1, 16, ("vbp", "n1", "vss", "vss"), "16 units, 20 uA"),
        ("M8", P, 10, 4, 2, ("vbpd", "vbp", "vdd", "vdd"), "2 load fingers at 20 uA"),
        ("M9", PL, 10, 0.5, 2, ("vbp", "vcasp", "vbpd", "vdd"), "cascode unit as in CSA"),
        ("M10", P, 10, 4, 2, ("ib_ref", "vbp", "vdd", "vdd"), "replica source, 1/20 of load"),
    ]),
    ("VCASP", "vdd minus one LVT cascode Vsg minus the drop on R2, which sets the load drain about 0.7 V below vdd, well clear of the load's 0.42 V saturation voltage.", [
        ("M11", N, 10, 1, 4, ("vcasp", "n1", "vss", "vss"), "4 units, 5 uA"),
        ("M12", PL, 10, 0.5, 2, ("vcasp", "vcasp", "cpr", "vdd"), "cascode unit, Vsg replica"),
        ("R2", "res", 0.35, 150, None, ("vdd", "cpr", "vdd"), "150 kOhm: 0.75 V at 5 uA"),
    ]),
    ("VCASN", "Cascode Vgs plus the drop on R3, which sets the input device drain.", [
        ("M13", P, 10, 2, 2, ("vcasn", "pcore", "vdd", "vdd"), "L 2 for about 4 uA"),
        ("M14", NL, 5, 0.5, 2, ("vcasn", "vcasn", "cnr", "vss"), "half a cascode unit, Vgs replica"),
        ("R3", "res", 0.35, 66, None, ("cnr", "vss", "vss"), "67 kOhm: 0.28 V at 4 uA"),
    ]),
    ("IB_FB", "Long-L divider, 1.7 uA in and 90 nA out.", [
        ("M15", N, 5, 2, 2, ("fbd", "n1", "vss", "vss"), "2 units at L 2, 1.7 uA"),
        ("M16", P, 10, 4, 2, ("fbd", "fbd", "vdd", "vdd"), "divider diode, 5 um fingers"),
        ("M17", P, 2, 20, 1, ("ib_fb", "fbd", "vdd", "vdd"), "W/L 1/25 of diode, 90 nA"),
    ]),
    ("SINKS", None, [
        ("M18", N, 20, 1, 8, ("ib1", "n1", "vss", "vss"), "8 units, 10 uA"),
        ("M19", N, 10, 1, 4, ("ib2", "n1", "vss", "vss"), "4 units, 5 uA"),
        ("M20", N, 10, 1, 4, ("ib_disc", "n1", "vss", "vss"), "4 units, 5 uA"),
    ]),
]


def fmt(v):
    return ("%g" % v)


def main():
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "T {Bias generator} 0 -960 0 0 0.5 0.5 {}"]
    label = 0
    y = -880
    for index, (kind, name) in enumerate(PORTS):
        lines.append("C {devices/%s.sym} 40 %d 0 0 {name=p%d lab=%s}" % (kind, y + 30 * index, index + 1, name))

    x0 = 240
    for column, (title, note, devices) in enumerate(SECTIONS):
        x = x0 + 420 * column
        lines.append("T {%s} %d -920 0 0 0.3 0.3 {}" % (title, x - 40))
        if note:
            lines.append("T {%s} %d -890 0 0 0.2 0.2 {}" % ("\n".join(textwrap.wrap(note, 44)), x - 40))
        for row, (name, kind, w, l, nf, pins, reason) in enumerate(devices):
            y = -780 + 120 * row
            if kind == "res":
                top, bottom, body = pins
                lines.append("C {sky130_fd_pr/res_high_po.sym} %d %d 0 0 {name=%s W=%s L=%s model=res_high_po spiceprefix=X mult=1}"
                             % (x + 20, y, name, fmt(w), fmt(l)))
                for (px, py), net in (((x + 20, y - 30), top), ((x + 20, y + 30), bottom), ((x, y), body)):
                    label += 1
                    lines.append("C {devices/lab_pin.sym} %d %d %d 0 {name=l%d lab=%s}"
                                 % (px, py, 0 if px == x else 2, label, net))
                lines.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (reason, x + 45, y - 5))
                continue
            drain, gate, source, bulk = pins
            top, bottom = (source, drain) if kind.startswith("pfet") else (drain, source)
            lines.append("C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=%s W=%s L=%s nf=%d mult=1 model=%s spiceprefix=X}"
                         % (kind, x, y, name, fmt(w), fmt(l), nf, kind))
            for (px, py, rot), net in (((x + 20, y - 30, 2), top), ((x - 20, y, 0), gate),
                                        ((x + 20, y + 30, 2), bottom), ((x + 20, y, 2), bulk)):
                label += 1
                lines.append("C {devices/lab_pin.sym} %d %d %d 0 {name=l%d lab=%s}" % (px, py, rot, label, net))
            lines.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (reason, x + 45, y - 5))

    lines.append("T {Generated by xschem/gen/bias.py. Edit the script, not this file.} 0 -1040 0 0 0.25 0.25 {}")
    with open(OUT, "w") as handle:
        handle.write("\n".join(lines) + "\n")


main()
