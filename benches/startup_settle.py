#!/usr/bin/env python3
"""Settling time of Vref after the supply ramp"""

import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from sibvref.measure import MeasureError, read_columns, startup_time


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
        settle = startup_time(times, columns["vref"], args.band)
        if not 0.3 < final < 0.9:
            print(f"startup_settle: Vref ends at {final:.4f} V, so it did not start; the run's length "
                  "stands as its settling time", file=sys.stderr)
    except MeasureError as error:
        print(f"startup_settle: {error}", file=sys.stderr)
        return 1

    print(f"settle_us = {settle * 1e6:.3f}")
    print(f"vref_end_mv = {final * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
