import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))

import merge_fingers  # noqa: E402

TOOL = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools", "merge_fingers.py")

NETLIST = """* test
.subckt part a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=2 ps=6 w=5 l=0.5
X1 b g a vss sky130_fd_pr__nfet_01v8_lvt ad=2 pd=6 as=1 ps=4 w=5 l=0.5
X6 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=0 pd=0 as=2 ps=6 w=5 l=0.5
X2 a b g vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=5 l=0.5
X3 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=5 l=1
X5 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=2 l=0.5
X4 a b sky130_fd_pr__cap_mim_m3_1 l=15.6 w=15.6
C0 a b 1.5e-15
.ends
"""


def devices(lines):
    found = {}
    for line in lines:
        if line.startswith("X"):
            fields = line.split()
            found[fields[0]] = (fields[1:5], merge_fingers.parameters(line))
    return found


class Merge(unittest.TestCase):
    def test_parallel_fingers_in_either_order(self):
        merged = devices(merge_fingers.merge(NETLIST.splitlines(True)))
        nets, values = merged["X0"]
        self.assertEqual(nets, ["a", "g", "b", "vss"])
        self.assertEqual(float(values["w"]), 5)
        self.assertEqual(int(values["m"]), 2)
        self.assertEqual(int(values["mult"]), 2)
        self.assertNotIn("nf", values)
        # X1 runs b to a, so its source side joins X0's drain side.
        self.assertEqual(float(values["ad"]), 1)
        self.assertEqual(float(values["pd"]), 4)
        self.assertEqual(float(values["as"]), 2)
        self.assertEqual(float(values["ps"]), 6)
        self.assertNotIn("X1", merged)

    def test_other_junction_geometry_stays_apart(self):
        merged = devices(merge_fingers.merge(NETLIST.splitlines(True)))
        self.assertEqual(int(merged["X6"][1]["m"]), 1)
        self.assertEqual(float(merged["X6"][1]["pd"]), 0)

    def test_other_gate_or_length_stays_apart(self):
        merged = devices(merge_fingers.merge(NETLIST.splitlines(True)))
        self.assertEqual(float(merged["X2"][1]["w"]), 5)
        self.assertEqual(float(merged["X3"][1]["w"]), 5)
        self.assertIn("X4", merged)

    def test_other_width_stays_apart(self):
        merged = devices(merge_fingers.merge(NETLIST.splitlines(True)))
        self.assertEqual(float(merged["X5"][1]["w"]), 2)
        self.assertEqual(int(merged["X5"][1]["m"]), 1)

    def test_capacitors_kept(self):
        lines = merge_fingers.merge(NETLIST.splitlines(True))
        self.assertIn("C0 a b 1.5e-15", lines)

    def test_unknown_parameter_fails(self):
        with self.assertRaises(ValueError):
            merge_fingers.merge(["X0 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=1 mult=2\n"])

    def test_file_without_subcircuit_fails(self):
        with tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False) as handle:
            handle.write("garbled\n")
        try:
            result = subprocess.run([sys.executable, TOOL, handle.name], capture_output=True, text=True)
        finally:
            os.unlink(handle.name)
        self.assertNotEqual(result.returncode, 0)
