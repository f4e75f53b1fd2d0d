#!/usr/bin/env python3
"""Settling time of Vref after the supply ramp"""

import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from sibvref.measure import MeasureError, read_columns, settle_time


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="?", default="startup.txt")
    parser.add_argument("--band", type=float, default=0.01, help="settling band as a share of the final value")
    args = parser.parse_args()
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.data)

    # settle into 1% of the value at the end of the run
    try:
        times, columns = read_columns(path, ["vref"])
        final = columns["vref"][-1]
        if not 0.3 < final < 0.9:
            raise MeasureError(f"Vref ends at {final:.4f} V: the reference did not start")
        settle = settle_time(times, columns["vref"], final, args.band * final)
    except MeasureError as error:
        print(f"startup_settle: {error}", file=sys.stderr)
        return 1

    print(f"settle_us = {settle * 1e6:.3f}")
    print(f"vref_end_mv = {final * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
