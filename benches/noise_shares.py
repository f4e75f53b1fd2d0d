#!/usr/bin/env python3
"""Noise shares of the blocks and the largest devices"""

import argparse
import math
import os
import re
import sys

ENTRY = re.compile(
    r"^onoise_total(?:\.m\.(?P<mos>.+?)\.msky130_fd_pr__\w+"
    r"|_q\.(?P<bjt>.+?)\.qsky130_fd_pr__[a-z0-9_]+?(?P<bjt_part>_1overf|_ib|_ic|_rb|_rc|_re)?"
    r"|_r\.(?P<res>.+?)\.(?P<res_part>rbody|rhead)(?P<res_sub>_1overf|_thermal)?)"
    r" = (?P<value>[-+0-9.eE]+)$"
)
BLOCKS = ["ea", "mirror", "diodes", "resistors", "startup", "trim", "tpmux", "tpbuf"]


def short_name(path):
    parts = [part[1:] if part.startswith("x") else part for part in path.split(".")]
    while parts and parts[0] in ("dut", "open", "core"):
        parts.pop(0)
    return parts


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="?", default="shares.txt")
    parser.add_argument("--top", type=int, default=8)
    args = parser.parse_args()
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.data)
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        print(f"noise_shares: {error}", file=sys.stderr)
        return 1

    # collect each device's integrated noise, V rms
    devices = {}
    total = None
    for line in lines:
        if line.startswith("onoise_total = "):
            total = float(line.split("=")[1])
            continue
        match = ENTRY.match(line.strip())
        if not match:
            continue
        if match["mos"]:
            devices[match["mos"]] = devices.get(match["mos"], 0.0) + float(match["value"]) ** 2
        elif match["bjt"] and not match["bjt_part"]:
            devices[match["bjt"]] = devices.get(match["bjt"], 0.0) + float(match["value"]) ** 2
        elif match["res"] and not match["res_sub"]:
            devices[match["res"]] = devices.get(match["res"], 0.0) + float(match["value"]) ** 2
    if total is None or not devices:
        print(f"noise_shares: no integrated noise in {path}", file=sys.stderr)
        return 1

    # add up by block
    blocks = {block: 0.0 for block in BLOCKS + ["other"]}
    for device, power in devices.items():
        parts = short_name(device)
        block = parts[0] if parts and parts[0] in BLOCKS else "other"
        blocks[block] += power
    for block, power in blocks.items():
        print(f"share_{block}_uv = {math.sqrt(power) * 1e6:.3f}")

    # list the largest devices
    for device, power in sorted(devices.items(), key=lambda item: -item[1])[: args.top]:
        print(f"share_{'_'.join(short_name(device))}_uv = {math.sqrt(power) * 1e6:.3f}")
    print(f"share_sum_uv = {math.sqrt(sum(devices.values())) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
