#!/usr/bin/env python3
"""Icarus benches of the test-access controller"""

import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
RTL = os.path.join(ROOT, "rtl", "sibvref_tac.sv")

# bench top, and the figures that its log must hold
BENCHES = (
    ("sibvref_tac_tb", ("failures", "unknown_outputs")),
    ("sibvref_tac_reset_tb", ("unknown_outputs", "reset_mismatches")),
)


class FigureError(Exception):
    """A log whose figures cannot be trusted."""


def read_figures(text, names):
    """Counts printed as 'name = N' in a log. Each name must appear on exactly one line."""
    figures = {}
    for name in names:
        lines = re.findall(rf"^\s*{re.escape(name)}\s*=(.*)$", text, re.M)
        if not lines:
            raise FigureError(f"no '{name} = N' line")
        if len(lines) > 1:
            raise FigureError(f"'{name}' is printed {len(lines)} times")
        count = re.fullmatch(r"\s*(\d+)\s*", lines[0])
        if not count:
            raise FigureError(f"'{name} ={lines[0]}' is not a count")
        figures[name] = int(count.group(1))
    return figures


def run_bench(top, names, folder):
    """Compile and run one bench in the run folder, and read its figures from the log."""
    source = os.path.join(ROOT, "benches", "logic", f"{top}.sv")
    program = os.path.join(folder, f"{top}.vvp")
    log_path = os.path.join(folder, f"{top}.log")

    # compile, the bench first so that its timescale covers the RTL
    print(f"logic: compiling {top}", flush=True)
    command = ["iverilog", "-g2012", "-s", top, "-o", program, source, RTL]
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    except OSError as error:
        sys.exit(f"logic: cannot start iverilog: {error}")
    with open(os.path.join(folder, f"{top}.compile.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"logic: iverilog failed on {top} (exit {result.returncode}), see {top}.compile.log")

    # simulate
    print(f"logic: running {top}", flush=True)
    try:
        result = subprocess.run(["vvp", "-n", program], capture_output=True, text=True, cwd=folder)
    except OSError as error:
        sys.exit(f"logic: cannot start vvp: {error}")
    with open(log_path, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"logic: vvp failed on {top} (exit {result.returncode}), see {top}.log")

    # read back what was written
    with open(log_path) as handle:
        text = handle.read()
    if "$finish called" not in text:
        sys.exit(f"logic: {top} stopped before its $finish, see {top}.log")
    try:
        return read_figures(text, names)
    except FigureError as error:
        sys.exit(f"logic: {top}.log: {error}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("logic: SIGNOFF_DIR is not set; run this bench through signoff")
    os.makedirs(folder, exist_ok=True)

    figures = {top: run_bench(top, names, folder) for top, names in BENCHES}
    bench, reset = figures["sibvref_tac_tb"], figures["sibvref_tac_reset_tb"]

    # A reset test's wrong output state counts as a failure of the controller.
    print(f"logic: {bench['failures']} bench mismatches, {reset['reset_mismatches']} reset mismatches", flush=True)
    print(f"failures = {bench['failures'] + reset['reset_mismatches']}")
    print(f"unknown_outputs = {bench['unknown_outputs'] + reset['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
