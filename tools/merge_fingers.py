"""Merge the parallel fingers of an extracted netlist into one device each.

Usage: python3 tools/merge_fingers.py EXTRACTED.spice > MERGED.spice

Magic writes one instance for every finger. Fingers of the same model and length whose
drain and source join the same two nets (in either order), with the same gate and bulk,
become one instance with the summed width and junction geometry and nf set to the count,
as the schematic draws them. Every other line, capacitors included, is kept as it is.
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
    order = []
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
        ends = tuple(sorted((drain, source)))
        key = (model, ends, gate, bulk, values["l"])
        flipped = (drain, source) != ends
        area_d, area_s = number(values.get("ad", "0")), number(values.get("as", "0"))
        perim_d, perim_s = number(values.get("pd", "0")), number(values.get("ps", "0"))
        if flipped:
            area_d, area_s, perim_d, perim_s = area_s, area_d, perim_s, perim_d
        if key not in groups:
            groups[key] = {"name": name, "w": 0.0, "nf": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            order.append(key)
            kept.append(("mos", key))
        group = groups[key]
        group["w"] += number(values["w"])
        group["nf"] += 1
        group["ad"] += area_d
        group["as"] += area_s
        group["pd"] += perim_d
        group["ps"] += perim_s
    out = []
    for kind, item in kept:
        if kind == "line":
            out.append(item)
            continue
        model, (drain, source), gate, bulk, length = item
        group = groups[item]
        out.append("%s %s %s %s %s %s ad=%.6g pd=%.6g as=%.6g ps=%.6g w=%.6g l=%s nf=%d" % (
            group["name"], drain, gate, source, bulk, model,
            group["ad"], group["pd"], group["as"], group["ps"], group["w"], length, group["nf"]))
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
