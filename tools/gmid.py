#!/usr/bin/env python3
"""gm/ID tables"""

import argparse
import concurrent.futures
import csv
import os
import subprocess
import sys
import tempfile

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")

DEVICES = {
    "nfet_01v8": "n",
    "nfet_01v8_lvt": "n",
    "pfet_01v8": "p",
    "pfet_01v8_lvt": "p",
}
CORNERS = {"tt": (27, 1.8), "ss": (-40, 1.62), "ff": (125, 1.98)}
LENGTHS = [0.5, 1, 2, 3, 4, 8, 16]
WIDTH = 4.0
VDS = 0.6
STEP = 0.01


def deck(device, polarity, corner, temp, length, rawfile):
    """One ngspice deck sweeping VGS of a single device at fixed |VDS|."""
    w = WIDTH
    area = 0.29 * w
    perimeter = 2 * (w + 0.29)
    sign = 1 if polarity == "n" else -1
    instance = f"m.xm1.msky130_fd_pr__{device}"
    return f"""* gm/ID sweep
.lib {KIT} {corner}
.temp {temp}
XM1 d g 0 0 sky130_fd_pr__{device} w={w} l={length} ad={area} as={area} pd={perimeter} ps={perimeter}
Vd d 0 {sign * VDS}
Vg g 0 0
.control
set num_threads=1
save @{instance}[id] @{instance}[gm] @{instance}[gds] @{instance}[cgg] @{instance}[vth] @{instance}[vdsat]
dc Vg 0 {sign * 1.8} {sign * STEP}
wrdata {rawfile} abs(@{instance}[id]) @{instance}[gm] @{instance}[gds] @{instance}[cgg] abs(@{instance}[vth]) abs(@{instance}[vdsat])
.endc
.end
"""


def sweep(device, corner, length, workdir):
    workdir = os.path.join(workdir, f"{device}_{corner}_{length}")
    os.makedirs(workdir)
    polarity = DEVICES[device]
    temp, _ = CORNERS[corner]
    data = os.path.join(workdir, f"{device}_{corner}_{length}.txt")
    path = os.path.join(workdir, f"{device}_{corner}_{length}.sp")
    with open(path, "w") as handle:
        handle.write(deck(device, polarity, corner, temp, length, data))
    print(f"gmid: {device} {corner} L={length}", flush=True)
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=workdir)
    if result.returncode != 0 or not os.path.exists(data):
        sys.exit(f"gmid: ngspice failed for {device} {corner} L={length}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    rows = []
    with open(data) as handle:
        for index, line in enumerate(handle):
            fields = line.split()
            if len(fields) < 12:
                sys.exit(f"gmid: short line {index} in {data}")
            vgs = abs(float(fields[0]))
            current, gm, gds, cgg, vth, vdsat = (abs(float(fields[k])) for k in (1, 3, 5, 7, 9, 11))
            if current <= 0:
                continue
            rows.append({
                "l_um": length,
                "vgs": round(vgs, 4),
                "id_per_um": current / WIDTH,
                "gm_id": gm / current,
                "gm_gds": gm / gds if gds > 0 else float("inf"),
                "cgg_per_um": cgg / WIDTH,
                "vth": vth,
                "vdsat": vdsat,
            })
    return rows


def main():
    parser = argparse.ArgumentParser(description="Write gm/ID tables of the kit's MOSFETs")
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once, one thread each")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    jobs = [(device, corner, length) for device in DEVICES for corner in CORNERS for length in LENGTHS]
    with tempfile.TemporaryDirectory() as workdir, concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        results = dict(zip(jobs, pool.map(lambda job: sweep(*job, workdir), jobs)))
    for device in DEVICES:
        for corner in CORNERS:
            rows = [row for length in LENGTHS for row in results[(device, corner, length)]]
            target = os.path.join(args.out, f"{device}_{corner}.csv")
            with open(target, "w", newline="") as handle:
                writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
                writer.writeheader()
                writer.writerows(rows)
            print(f"gmid: wrote {target} ({len(rows)} points)", flush=True)

if __name__ == "__main__":
    main()
