#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sar_bench.py   SAR testbenches in Icarus, figures for signoff
# ----------------------------------------------------------------------------
"""Compiles and runs the SAR testbenches in $SIGNOFF_DIR and prints their
figures as 'name = value'. Exits non-zero when a compile or a run fails or a
log lacks its figure or its count line."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# name, sources, figure, count line
BENCHES = [
    ("sar_tb",
     ["benches/sar_tb.sv", "model/akamix_model.sv", "rtl/sar_cal.sv"],
     "failures",
     re.compile(r"^ran (\d+) of (\d+) cases\b")),
    ("sar_reset_tb",
     ["benches/sar_reset_tb.sv", "rtl/sar_cal.sv"],
     "unknown_outputs",
     re.compile(r"^checked (\d+) output bits in (\d+) samples of (\d+) power-ups$")),
]

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
STOPPED = re.compile(r"^\s*(FATAL|ERROR|Error|VVP error|internal error)\b")


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Log reading
# ----------------------------------------------------------------------------

def figure(text, name):
    """The count printed exactly once as 'name = N'."""
    values = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        if match.group(1) != name:
            raise BenchError(f"unexpected figure line: {line.strip()}")
        if not re.fullmatch(r"\d+", match.group(2)):
            raise BenchError(f"{name} is not a count: {match.group(2)!r}")
        values.append(int(match.group(2)))
    if not values:
        raise BenchError(f"no {name} line")
    if len(values) > 1:
        raise BenchError(f"{len(values)} {name} lines")
    return values[0]


def count_line(text, pattern):
    """The numbers of the one line matching pattern; every one must be
    positive, and for a line of cases run, the first two must agree."""
    found = [pattern.match(line.strip()) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise BenchError(f"{len(found)} lines matching '{pattern.pattern}'")
    numbers = [int(group) for group in found[0].groups()]
    if any(number <= 0 for number in numbers):
        raise BenchError(f"empty run: {found[0].group(0)}")
    if "cases" in pattern.pattern and numbers[0] != numbers[1]:
        raise BenchError(f"short run: {found[0].group(0)}")
    return numbers


def read_log(text, name, pattern):
    for line in text.splitlines():
        if STOPPED.match(line):
            raise BenchError(f"simulator reported: {line.strip()}")
    count_line(text, pattern)
    return figure(text, name)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(command, log_path):
    try:
        result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise BenchError(f"cannot run {command[0]}: {error}")
    with open(log_path, "w") as handle:
        handle.write(result.stdout)
    return result.returncode, result.stdout


def bench(out, name, sources, figure_name, pattern):
    image = os.path.join(out, name + ".vvp")
    status, text = run(["iverilog", "-g2012", "-o", image] + sources,
                       os.path.join(out, name + "_compile.log"))
    if status != 0:
        sys.stdout.write(text)
        raise BenchError(f"{name}: iverilog exited with {status}")

    status, text = run(["vvp", "-n", image], os.path.join(out, name + ".log"))
    for line in text.splitlines():
        if not FIGURE.match(line):
            print(line)
    if status != 0:
        raise BenchError(f"{name}: vvp exited with {status}")
    return read_log(text, figure_name, pattern)


def main(argv=None):
    out = os.environ.get("SIGNOFF_DIR")
    if not out:
        print("sar_bench: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    out = os.path.abspath(out)
    os.makedirs(out, exist_ok=True)
    try:
        figures = [(entry[2], bench(out, *entry)) for entry in BENCHES]
    except BenchError as error:
        print(f"sar_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
