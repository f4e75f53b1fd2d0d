#!/usr/bin/env python3
"""Noise shares of the blocks and the largest devices"""

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from sibvref.measure import MeasureError
from sibvref.noise import block_shares, device_powers, short_name


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="?", default="shares.txt")
    parser.add_argument("--top", type=int, default=8)
    args = parser.parse_args()
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.data)
    try:
        with open(path) as handle:
            total, devices = device_powers(handle.read().splitlines())
    except (OSError, MeasureError) as error:
        print(f"noise_shares: {error}", file=sys.stderr)
        return 1

    # blocks, then the largest devices
    for block, value in block_shares(devices).items():
        print(f"share_{block}_uv = {value * 1e6:.3f}")
    for device, power in sorted(devices.items(), key=lambda item: -item[1])[: args.top]:
        print(f"share_{'_'.join(short_name(device))}_uv = {math.sqrt(power) * 1e6:.3f}")

    # the shares must add up to the total
    summed = math.sqrt(sum(devices.values()))
    print(f"share_sum_uv = {summed * 1e6:.3f}")
    if abs(summed - total) > 0.02 * total:
        print(f"noise_shares: shares add to {summed:.3e} V against a total of {total:.3e} V", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
