# ---------------------------------------------------------------------------
# logic.py    controller testbench and reset test in Icarus
# ---------------------------------------------------------------------------
import os
import pathlib
import re
import shutil
import subprocess
import sys

import common

TOP         = "ctrl_tb"
SOURCES     = [common.ROOT / "benches/ctrl_tb.sv", common.ROOT / "rtl/ctrl.sv"]
MINUTES     = 5
OUTPUTS     = 13
CONVERSIONS = 40

FAILURE = re.compile(r"FAIL \S+ at \d+\.\d{3} ns \((conversion \d+ \+ \d+\.\d{3} ns|outside every conversion)\): "
                     r".+, expected .+")
UNKNOWN = re.compile(r"UNKNOWN \S+ at \d+\.\d{3} ns: [xz] after reset")
COUNT   = re.compile(r"ctrl_tb: (unknown before reset|conversions|edges|failures|unknown outputs) (\d+)")
END     = "ctrl_tb: end"
# compiler lines that mean the image is missing or simulates something else
REFUSED = re.compile(r"(?i)\b(error|sorry)\b")


class TestbenchError(common.SimulationError):
    pass


def parse(text):
    """failures and unknown_outputs of one testbench run; a cut, garbled or inconsistent record raises."""
    lines = text.splitlines()
    failures, unknown, counts = 0, 0, {}
    for number, line in enumerate(lines, 1):
        found = COUNT.fullmatch(line)
        if FAILURE.fullmatch(line):
            failures += 1
        elif UNKNOWN.fullmatch(line):
            unknown += 1
        elif found:
            if found[1] in counts:
                raise TestbenchError(f"line {number} repeats the count of {found[1]}")
            counts[found[1]] = int(found[2])
        elif line == END:
            if number != len(lines):
                raise TestbenchError(f"line {number} of the testbench output is an end line before the last")
        else:
            raise TestbenchError(f"line {number} of the testbench output is not understood: {line[:120]!r}")

    if not lines or lines[-1] != END:
        raise TestbenchError("the testbench output stops before its end line")
    missing = [name for name in ("unknown before reset", "conversions", "edges", "failures", "unknown outputs")
               if name not in counts]
    if missing:
        raise TestbenchError(f"the testbench printed no count of {', '.join(missing)}")
    if counts["failures"] != failures:
        raise TestbenchError(f"the testbench counts {counts['failures']} failures but printed {failures}")
    if counts["unknown outputs"] != unknown:
        raise TestbenchError(f"the testbench counts {counts['unknown outputs']} unknown outputs but printed {unknown}")
    if counts["unknown before reset"] != OUTPUTS:
        raise TestbenchError(f"the reset test started with {counts['unknown before reset']} of {OUTPUTS} outputs "
                             "unknown, not every one")
    if counts["conversions"] < CONVERSIONS or counts["edges"] == 0:
        raise TestbenchError(f"the testbench checked {counts['conversions']} conversions and {counts['edges']} "
                             f"edges, fewer than {CONVERSIONS} conversions")
    return {"failures": counts["failures"], "unknown_outputs": counts["unknown outputs"]}


def simulate(folder):
    """Compile and run the testbench in folder and return what it printed."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise TestbenchError(f"{tool} is not on the path")
    image = folder / f"{TOP}.vvp"
    before = common.child_cpu()
    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-s", TOP, "-o", str(image), *map(str, SOURCES)],
                                  capture_output=True, text=True, timeout=MINUTES * 60)
        messages = compiled.stdout + compiled.stderr
        (folder / f"{TOP}_compile.log").write_text(messages)
        refused = [line for line in messages.splitlines() if REFUSED.search(line)]
        if compiled.returncode != 0 or refused or not image.is_file():
            raise TestbenchError(f"iverilog failed ({refused[0] if refused else 'exit ' + str(compiled.returncode)})")
        for line in messages.splitlines():
            print(f"logic: iverilog: {line}", file=sys.stderr)

        done = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True,
                              timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise TestbenchError(f"the testbench ran past {MINUTES} minutes") from None
    finally:
        common.CPU_SECONDS[TOP] = common.child_cpu() - before

    (folder / f"{TOP}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or done.stderr.strip():
        first = done.stderr.strip().splitlines()[0] if done.stderr.strip() else f"exit {done.returncode}"
        raise TestbenchError(f"vvp failed ({first})")
    return done.stdout


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise TestbenchError("run this bench through signoff; SIGNOFF_DIR not set")
    figures = parse(simulate(pathlib.Path(folder)))
    common.report(figures | {"sim_cpu_min": common.cpu_minutes()})


if __name__ == "__main__":
    common.entry(main, "logic")
