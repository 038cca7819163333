import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import logic  # noqa: E402
from logic import LogicError  # noqa: E402

BENCH = """case reset_state: pass
tilpz_model: gain 25 mV/fC
case dead_channel: FAIL (flag 0)
case edges_2_0_1_1: pass
failures = 1
selftest_tb.sv:357: $finish called at 1077296300 (1ps)
"""

RESET = """inputs at 0 in reset: 0 unknown output bits
inputs at 1 in reset: 3 unknown output bits
checked 29588 output bits
unknown_outputs = 3
"""


class Bench(unittest.TestCase):
    def test_reads_verdicts_and_failures(self):
        verdicts, failures = logic.bench_figures(BENCH)
        self.assertEqual(failures, 1)
        self.assertEqual(verdicts, {"reset_state": True, "dead_channel": False, "edges_2_0_1_1": True})

    def test_count_must_match_verdicts(self):
        with self.assertRaises(LogicError):
            logic.bench_figures(BENCH.replace("failures = 1", "failures = 0"))
        with self.assertRaises(LogicError):
            logic.bench_figures(BENCH.replace("edges_2_0_1_1: pass", "edges_2_0_1_1: FAIL"))

    def test_garbled_input_fails(self):
        garbled = [
            "",
            BENCH.replace("failures = 1\n", ""),
            BENCH + "failures = 1\n",
            BENCH.replace("failures = 1", "failures = one"),
            BENCH.replace("failures = 1", "failures = 1.0"),
            BENCH.replace("failures = 1", "failures ="),
            BENCH.replace("case dead_channel: FAIL", "case dead_channel FAIL"),
            BENCH.replace("edges_2_0_1_1", "dead_channel"),
            "failures = 0\n",
            BENCH[: BENCH.index("case edges")],
        ]
        for text in garbled:
            with self.subTest(text=text):
                with self.assertRaises(LogicError):
                    logic.bench_figures(text)


class Reset(unittest.TestCase):
    def test_reads_unknown_outputs(self):
        self.assertEqual(logic.reset_figures(RESET), (3, 29588))

    def test_garbled_input_fails(self):
        garbled = [
            "",
            RESET.replace("unknown_outputs = 3\n", ""),
            RESET + "unknown_outputs = 0\n",
            RESET.replace("unknown_outputs = 3", "unknown_outputs = x"),
            RESET.replace("checked 29588 output bits\n", ""),
            RESET.replace("checked 29588", "checked 0"),
            RESET.replace("checked 29588", "checked 2"),
        ]
        for text in garbled:
            with self.subTest(text=text):
                with self.assertRaises(LogicError):
                    logic.reset_figures(text)


@unittest.skipUnless(shutil.which("iverilog"), "Icarus Verilog is not installed")
class Simulate(unittest.TestCase):
    def test_compile_error_fails(self):
        run = tempfile.mkdtemp(prefix="tilpz_logic_")
        self.addCleanup(shutil.rmtree, run)
        source = os.path.join(run, "broken.sv")
        with open(source, "w") as handle:
            handle.write("module broken; initial begin $display(\"failures = 0\") end endmodule\n")
        with self.assertRaises(LogicError):
            logic.simulate(run, "broken", [source])

    def test_fatal_fails(self):
        run = tempfile.mkdtemp(prefix="tilpz_logic_")
        self.addCleanup(shutil.rmtree, run)
        source = os.path.join(run, "fatal.sv")
        with open(source, "w") as handle:
            handle.write("module fatal; initial $fatal(1, \"no parameter file\"); endmodule\n")
        with self.assertRaises(LogicError):
            logic.simulate(run, "fatal", [source])


if __name__ == "__main__":
    unittest.main()
