#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# seq.py              Sequencer testbench and reset test in Icarus
# ---------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/seq.sv", "rtl/model.sv"]


class Testbench:
    def __init__(self, top, source, count, marker, checks):
        self.top    = top        # module name
        self.source = source     # relative to the project's root
        self.count  = count      # count line, printed as the figure of that name
        self.marker = marker     # start of each line that the count counts
        self.checks = checks     # figure name for the testbench's checks line


TESTBENCHES = [
    Testbench("seq_tb",       "tests/seq_tb.sv",       "failures",        "FAIL ",    "checks"),
    Testbench("seq_reset_tb", "tests/seq_reset_tb.sv", "unknown_outputs", "UNKNOWN ", "reset_checks"),
]


class LogError(Exception):
    pass


# ---------------------------------------------------------------------------
# Log reader
# ---------------------------------------------------------------------------
def count_line(lines, name):
    """The value of the one line 'name = N' of a log."""
    found = [line.strip() for line in lines if line.startswith(name)]
    if not found:
        raise LogError(f"no {name} line")
    if len(found) > 1:
        raise LogError(f"{len(found)} {name} lines")
    match = re.fullmatch(rf"{name} = (\d+)", found[0])
    if not match:
        raise LogError(f"garbled {name} line {found[0]!r}")
    return int(match.group(1))


def read_log(text, count, marker):
    """The count and the number of checks from a testbench's log.

    The count must equal the lines listed under the marker, and at least
    one check must have run.
    """
    lines = text.splitlines()
    value = count_line(lines, count)
    checks = count_line(lines, "checks")
    if checks == 0:
        raise LogError("no checks ran")
    listed = sum(line.startswith(marker) for line in lines)
    if listed != value:
        raise LogError(f"{count} = {value}, but {listed} lines start with {marker.strip()}")
    if value > checks:
        raise LogError(f"{count} = {value} exceeds checks = {checks}")
    return value, checks


# ---------------------------------------------------------------------------
# Icarus
# ---------------------------------------------------------------------------
def run(command, folder, log):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise SystemExit(f"seq: {command[0]} is not installed")
    (folder / log).write_text(result.stdout + result.stderr)
    return result


def simulate(bench, folder):
    """Compile and run one testbench; return its count and its checks."""
    image = folder / f"{bench.top}.vvp"
    sources = [str(ROOT / name) for name in [bench.source, *SOURCES]]
    result = run(["iverilog", "-g2012", "-Wall", "-s", bench.top, "-o", str(image), *sources],
                 folder, f"{bench.top}_compile.log")
    for line in (result.stdout + result.stderr).splitlines():
        print(f"iverilog: {line}", file=sys.stderr)
    if result.returncode != 0 or not image.is_file():
        raise SystemExit(f"seq: iverilog failed on {bench.source} (see {folder}/{bench.top}_compile.log)")

    result = run(["vvp", "-n", str(image)], folder, f"{bench.top}.log")
    if result.returncode != 0:
        raise SystemExit(f"seq: vvp exited {result.returncode} on {bench.top} (see {folder}/{bench.top}.log)")
    text = result.stdout + result.stderr
    try:
        value, checks = read_log(text, bench.count, bench.marker)
    except LogError as error:
        raise SystemExit(f"seq: {bench.top}: {error} (see {folder}/{bench.top}.log)")
    for line in text.splitlines():
        if line.startswith(bench.marker):
            print(line, file=sys.stderr)
    return value, checks


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seq").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for bench in TESTBENCHES:
        value, checks = simulate(bench, folder)
        print(f"{bench.count} = {value}", flush=True)
        print(f"{bench.checks} = {checks}", flush=True)


if __name__ == "__main__":
    main()
