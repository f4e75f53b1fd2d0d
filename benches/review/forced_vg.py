#!/usr/bin/env python3
"""Start-up coverage from the forced mirror-gate sweep"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))

from sibvref.measure import MeasureError, read_columns

PUSH = -0.5e-3
RELEASED = 10e-9


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "forced_vg.txt")
    try:
        _, columns = read_columns(path, ["share", "error", "pull"])
    except MeasureError as error:
        print(f"forced_vg: {error}", file=sys.stderr)
        return 1
    rows = sorted(zip(columns["share"], columns["error"], columns["pull"]))

    # the highest current, short of 90% of nominal, at which the amplifier does not push the current up
    weak = [share for share, error, _ in rows if share < 0.9 and error > PUSH]
    weak_share = max(weak) if weak else 0.0

    # the highest current at which the start-up still pulls on vg
    holding = [share for share, _, pull in rows if pull >= RELEASED]
    if not holding:
        print("forced_vg: the start-up never pulls in the sweep", file=sys.stderr)
        return 1
    hold_share = max(holding)
    nominal = min(rows, key=lambda row: abs(row[0] - 1.0))

    print(f"weak_share_pct = {weak_share * 100:.2f}")
    print(f"hold_share_pct = {hold_share * 100:.2f}")
    print(f"coverage_margin_pct = {(hold_share - weak_share) * 100:.2f}")
    print(f"pull_at_nominal_na = {nominal[2] * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
