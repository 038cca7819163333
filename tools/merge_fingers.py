"""Merge the parallel fingers of an extracted netlist into one device each.

Usage: python3 tools/merge_fingers.py EXTRACTED.spice > MERGED.spice

Magic writes one instance for every finger. Fingers of the same model, width, length and
junction geometry whose drain and source join the same two nets (in either order), with the
same gate and bulk, become one instance of one finger with m and mult set to the count.
Every other line, capacitors included, is kept as it is.

The kit's corner models shift each device's threshold by a term that grows as its w
shrinks, and they read w as the whole instance's width. A merged instance must therefore
keep one finger's width: a 15-finger mirror of 1 um fingers written as w=15 nf=15 carried
10% less current at ss_cold than its fingers. The junction geometry stays per finger for
the same reason: BSIM4 drops the gate edge from each side's perimeter and clips what is left
at zero, so fingers with no source area of their own cannot be averaged with the others.
mult enters only the kit's mismatch term, which it scales as for the whole device.
"""

import re
import sys

MOS = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet\S*) (.*)$")


def parameters(text):
    values = {}
    for key, value in re.findall(r"(\w+)=(\S+)", text):
        values[key] = value
    return values


def number(text):
    scale = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def merge(lines):
    groups = {}
    kept = []
    for line in lines:
        match = MOS.match(line.rstrip("\n"))
        if not match:
            kept.append(("line", line.rstrip("\n")))
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest)
        if set(values) - {"ad", "pd", "as", "ps", "w", "l"} or "w" not in values or "l" not in values:
            raise ValueError("unexpected parameters on %s" % name)
        drain_side = (number(values.get("ad", "0")), number(values.get("pd", "0")))
        source_side = (number(values.get("as", "0")), number(values.get("ps", "0")))
        if (drain, drain_side) > (source, source_side):
            drain, source = source, drain
            drain_side, source_side = source_side, drain_side
        key = (model, drain, source, gate, bulk, values["l"], values["w"], drain_side, source_side)
        if key not in groups:
            groups[key] = {"name": name, "count": 0}
            kept.append(("mos", key))
        groups[key]["count"] += 1
    out = []
    for kind, item in kept:
        if kind == "line":
            out.append(item)
            continue
        model, drain, source, gate, bulk, length, width, drain_side, source_side = item
        group = groups[item]
        out.append("%s %s %s %s %s %s ad=%.6g pd=%.6g as=%.6g ps=%.6g w=%s l=%s mult=%d m=%d" % (
            group["name"], drain, gate, source, bulk, model,
            drain_side[0], drain_side[1], source_side[0], source_side[1],
            width, length, group["count"], group["count"]))
    return out


def main(argv):
    if len(argv) != 2:
        print("usage: merge_fingers.py EXTRACTED.spice", file=sys.stderr)
        return 2
    with open(argv[1]) as handle:
        lines = handle.readlines()
    if not any(line.startswith(".subckt") for line in lines):
        print("merge_fingers.py: %s holds no subcircuit" % argv[1], file=sys.stderr)
        return 1
    print("\n".join(merge(lines)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
