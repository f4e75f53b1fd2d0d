#!/usr/bin/env python3
"""Phase margin from a Tian probe run"""

import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from sibvref.measure import MeasureError, gain_db_at, phase_margin, read_columns, tian_loop_gain


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="?", default="loop.txt")
    parser.add_argument("--at", type=float, default=1e3, help="frequency of the printed loop gain")
    args = parser.parse_args()
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.data)

    # read the two injections
    try:
        freqs, columns = read_columns(path, ["vr_re", "vr_im", "cr_re", "cr_im"])
        gains = [
            tian_loop_gain(complex(vr, vi), complex(cr, ci))
            for vr, vi, cr, ci in zip(columns["vr_re"], columns["vr_im"], columns["cr_re"], columns["cr_im"])
        ]
        unity, margin = phase_margin(freqs, gains)
        gain_at = gain_db_at(freqs, gains, args.at)
    except MeasureError as error:
        print(f"loop_margin: {error}", file=sys.stderr)
        return 1

    print(f"pm_deg = {margin:.3f}")
    print(f"unity_mhz = {unity / 1e6:.4f}")
    print(f"gain_1k_db = {gain_at:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
