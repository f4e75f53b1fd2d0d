#!/usr/bin/env python3
"""Yield after trim: a table of each die from trim runs with mismatch samples"""

import argparse
import os
import re
import statistics
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))

from sibvref.spice import RunError, parse_echoes  # noqa: E402

COLUMNS = [
    ("vref_code7_mv", "Vref at code 7 (mV)", "{:.2f}"),
    ("code", "Code", "{:.0f}"),
    ("vref_mv", "Trimmed Vref (mV)", "{:.2f}"),
    ("tc_ppm", "Box TC (ppm/C)", "{:.1f}"),
    ("temp_error_c", "Temperature error (C)", "{:.2f}"),
    ("trim_pass", "Pass", "{:.0f}"),
]


def samples(folder):
    """(corner, sample number, figures or None) for each sample folder of a trim run."""
    base = os.path.join(folder, "spec", "trim")
    if not os.path.isdir(base):
        raise SystemExit(f"yield_table: {base} is missing; run the trim bench with --samples first")
    found = []
    for name in os.listdir(base):
        match = re.fullmatch(r"(\w+?)_sample_(\d+)", name)
        if not match:
            continue
        log = os.path.join(base, name, "command.log")
        figures = None
        if os.path.exists(log):
            with open(log) as handle:
                try:
                    figures = parse_echoes(handle.read())
                except RunError as problem:
                    raise SystemExit(f"yield_table: {log}: {problem}")
            if any(key not in figures for key, _, _ in COLUMNS):
                figures = None
        found.append((match.group(1), int(match.group(2)), figures))
    if not found:
        raise SystemExit(f"yield_table: no sample folders under {base}")
    return sorted(found, key=lambda item: item[1])


def table(rows):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Sample"]
    lines += [f"     - {title}" for _, title, _ in COLUMNS]
    for number, figures in rows:
        lines.append(f"   * - {number}")
        if figures is None:
            lines.append("     - run failed")
            lines += ["     -"] * (len(COLUMNS) - 1)
        else:
            lines += [f"     - {form.format(figures[key])}" for key, _, form in COLUMNS]
    return lines


def summary(corner, rows):
    passed = sum(1 for _, figures in rows if figures and figures["trim_pass"] == 1)
    good = [figures for _, figures in rows if figures]
    tcs = [figures["tc_ppm"] for figures in good]
    spread = [figures["vref_code7_mv"] for figures in good]
    failed = len(rows) - len(good)
    text = f"At {corner}, {passed} of {len(rows)} dice pass after trim"
    if len(good) > 1:
        text += (f". Vref at code 7 spreads by {statistics.stdev(spread):.2f} mV (1 sigma), and TC after trim"
                 f" has a mean of {statistics.mean(tcs):.1f} ppm/C, a sigma of {statistics.stdev(tcs):.1f} ppm/C"
                 f" and a worst of {max(tcs):.1f} ppm/C")
    if failed:
        text += f". {failed} runs failed and count as failing dice"
    return text + ".", passed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="--out folders of signoff sim trim --samples N")
    parser.add_argument("--out", default="doc/yield.rst")
    args = parser.parse_args()

    # gather every corner's samples
    corners = {}
    for folder in args.folders:
        for corner, number, figures in samples(folder):
            corners.setdefault(corner, []).append((number, figures))

    # write the tables
    lines = [".. Written by benches/review/yield_table.py from the runs of make yield. Edit neither by hand.", ""]
    for corner, rows in corners.items():
        text, passed = summary(corner, rows)
        print(f"yield_table: {corner}: {passed} of {len(rows)} pass", flush=True)
        lines += [text, ""] + table(rows) + [""]
    with open(args.out, "w") as handle:
        handle.write("\n".join(lines))
    print(f"yield_table: wrote {args.out}", flush=True)


if __name__ == "__main__":
    main()
