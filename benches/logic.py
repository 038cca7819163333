import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SEQUENCER = "src/rtl/selftest.sv"
SIMULATION_S = 600

CASE = re.compile(r"^case (\S+): (pass|FAIL)\b")
CHECKED = re.compile(r"^checked (\d+) output bits$")


class LogicError(Exception):
    pass


def figure(name, lines):
    """The one line "name = integer" among lines; any other line naming the figure is an error."""
    found = [line for line in lines if line.split("=")[0].strip() == name]
    if len(found) != 1:
        raise LogicError("expected one %s line, found %d" % (name, len(found)))
    match = re.match(r"^%s = (\d+)$" % re.escape(name), found[0])
    if not match:
        raise LogicError("unreadable figure line: %s" % found[0])
    return int(match.group(1))


def bench_figures(text):
    """Case verdicts and the failure count that the testbench printed."""
    lines = text.splitlines()
    verdicts = {}
    for line in lines:
        match = CASE.match(line)
        if match:
            if match.group(1) in verdicts:
                raise LogicError("case %s reported twice" % match.group(1))
            verdicts[match.group(1)] = match.group(2) == "pass"
        elif line.startswith("case "):
            raise LogicError("unreadable case line: %s" % line)
    if not verdicts:
        raise LogicError("the testbench reported no case")
    failures = figure("failures", lines)
    missed = sum(1 for passed in verdicts.values() if not passed)
    if failures != missed:
        raise LogicError("the testbench counts %d failures, but %d cases failed" % (failures, missed))
    return verdicts, failures


def reset_figures(text):
    """Unknown output bits that the reset test counted, and the bits it read."""
    lines = text.splitlines()
    checked = [int(match.group(1)) for match in map(CHECKED.match, lines) if match]
    if len(checked) != 1 or checked[0] == 0:
        raise LogicError("the reset test did not say how many output bits it read")
    unknown = figure("unknown_outputs", lines)
    if unknown > checked[0]:
        raise LogicError("more unknown bits than bits read")
    return unknown, checked[0]


def simulate(run_dir, name, sources):
    image = os.path.join(run_dir, name + ".vvp")
    log = os.path.join(run_dir, name + ".log")
    steps = [
        ["iverilog", "-g2012", "-Wall", "-o", image] + sources,
        ["vvp", "-n", image],
    ]
    with open(log, "w") as handle:
        for step in steps:
            handle.write("$ %s\n" % " ".join(step))
            handle.flush()
            try:
                result = subprocess.run(step, cwd=ROOT, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, timeout=SIMULATION_S)
            except (OSError, subprocess.TimeoutExpired) as error:
                raise LogicError("%s: %s" % (step[0], error))
            handle.write(result.stdout)
            if result.returncode != 0:
                raise LogicError("%s exited with %d, see %s" % (step[0], result.returncode, log))
    return result.stdout


def main():
    run_dir = os.path.abspath(os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else ""))
    if not os.path.isdir(run_dir):
        sys.exit("logic: no run folder (set SIGNOFF_DIR or give one)")
    try:
        bench = simulate(run_dir, "selftest_tb", ["-c", "tests/rtl/channel.f", SEQUENCER, "tests/rtl/selftest_tb.sv"])
        verdicts, failures = bench_figures(bench)
        reset = simulate(run_dir, "reset_tb", [SEQUENCER, "tests/rtl/reset_tb.sv"])
        unknown, _ = reset_figures(reset)
    except LogicError as error:
        sys.exit("logic: %s" % error)
    for name, passed in verdicts.items():
        print("%s %s" % ("pass" if passed else "FAIL", name), file=sys.stderr)
    print("failures = %d" % failures)
    print("unknown_outputs = %d" % unknown)


if __name__ == "__main__":
    main()
