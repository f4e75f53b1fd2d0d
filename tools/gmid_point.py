#!/usr/bin/env python3
"""Look up a gm/ID table point: device, corner, L and current density"""

import argparse
import csv
import os
import sys


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("device")
    parser.add_argument("corner")
    parser.add_argument("length", type=float, help="L in um")
    parser.add_argument("density", type=float, help="ID/W in uA/um")
    parser.add_argument("--tables", default="build/gmid")
    args = parser.parse_args()
    path = os.path.join(args.tables, f"{args.device}_{args.corner}.csv")
    if not os.path.exists(path):
        sys.exit(f"gmid_point: {path} is missing; run make gmid")
    with open(path) as handle:
        rows = [row for row in csv.DictReader(handle) if float(row["l_um"]) == args.length]
    if not rows:
        sys.exit(f"gmid_point: no L={args.length} in {path}")
    target = args.density * 1e-6
    row = min(rows, key=lambda row: abs(float(row["id_per_um"]) / target - 1))
    print(f"{args.device} {args.corner} L={args.length}: {float(row['id_per_um']) * 1e6:.3f} uA/um, "
          f"gm/ID {float(row['gm_id']):.1f}, VGS {float(row['vgs']):.3f}, Vdsat {float(row['vdsat']):.3f}, gm/gds {float(row['gm_gds']):.0f}")


if __name__ == "__main__":
    main()
