#!/usr/bin/env python3
"""Trim search at 27 C and temperature sweep at the chosen code"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from sibvref.macro import code_step, temperature_sweep
from sibvref.measure import MeasureError, box_tc_ppm, meets_trim_limits, pick_code, two_point_error_c
from sibvref.spice import RunError

TARGET = 0.600
TRIM_TEMP = 27
TEMPS = list(range(-40, 126, 5))
CODES = range(16)


def log(text):
    print(f"trim: {text}", flush=True)


def main():
    # step the codes at 27 C
    log("stepping 16 codes at 27 C")
    vrefs = code_step(CODES, TRIM_TEMP, log)
    code = pick_code(vrefs, TARGET, CODES)
    steps = [abs(vrefs[index + 1] - vrefs[index]) for index in range(15)]

    # sweep temperature at the chosen code
    log(f"code {code}, sweeping {TEMPS[0]} to {TEMPS[-1]} C")
    vref, vtemp = temperature_sweep(code, TEMPS, log)
    tc = box_tc_ppm(TEMPS, vref)
    error = two_point_error_c(TEMPS, [vbe / ref for vbe, ref in zip(vtemp, vref)])

    # keep the curves for the datasheet's plots
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.path.join(folder, "codes.csv"), "w") as handle:
        handle.write("code,vref_mv\n")
        handle.writelines(f"{index},{vrefs[index] * 1e3:.4f}\n" for index in CODES)
    with open(os.path.join(folder, "sweep.csv"), "w") as handle:
        handle.write("temp_c,vref_mv,vtemp_mv\n")
        handle.writelines(f"{temp},{ref * 1e3:.4f},{vbe * 1e3:.4f}\n" for temp, ref, vbe in zip(TEMPS, vref, vtemp))

    # report
    for index in CODES:
        print(f"vref_code{index}_mv = {vrefs[index] * 1e3:.4f}")
    print(f"step_max_mv = {max(steps) * 1e3:.4f}")
    print(f"step_min_mv = {min(steps) * 1e3:.4f}")
    print(f"code = {code}")
    print(f"vref_mv = {vrefs[code] * 1e3:.4f}")
    print(f"tc_ppm = {tc:.3f}")
    print(f"temp_error_c = {error:.4f}")
    print(f"trim_pass = {meets_trim_limits(vrefs[code] * 1e3, tc, error)}")
    print(f"vref_cold_mv = {vref[0] * 1e3:.4f}")
    print(f"vref_hot_mv = {vref[-1] * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, MeasureError) as problem:
        sys.exit(f"trim: {problem}")
