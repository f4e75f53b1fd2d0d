#!/usr/bin/env python3
"""Model of the reference against the whole macro"""

import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from sibvref import blocks
from sibvref.macro import temperature_sweep
from sibvref.measure import MeasureError, box_tc_ppm, pick_code
from sibvref.model import (CODES, DEFAULT_CODE, GRID, ROOM, TARGET, Die, Sigmas, mean_and_sigma, noise_rms, operating_point,
                           population, thermal_voltage, trim, vref_codes)
from sibvref.spice import RunError, environment

MISMATCH_SEED = 7
MISMATCH_INSTANCES = 40
POPULATION_SEED = 2
POPULATION = 1000


def log(text):
    print(f"model: {text}", flush=True)


def offset_gain(model, code, step=1e-4):
    """Vref's change for the amplifier's offset, with the diode currents moving too."""
    moved = operating_point(model, ROOM, code, Die(offset=step)).vref
    return (moved - operating_point(model, ROOM, code).vref) / step


def main():
    vdd = float(environment("SIGNOFF_VDD"))
    model, gates, gain = blocks.characterise(vdd, log)

    # trim through the model, then the macro at that code
    vrefs = vref_codes(model)
    code = pick_code(vrefs, TARGET, CODES)
    log(f"model picks code {code}; sweeping the macro at that code")
    macro_vref, _ = temperature_sweep(code, GRID, log)
    model_vref = [operating_point(model, temp, code).vref for temp in GRID]
    errors = [abs(a - b) for a, b in zip(model_vref, macro_vref)]
    worst = max(range(len(GRID)), key=lambda index: errors[index])

    # noise of the blocks, through the model's gains
    log("block noise at 27 C")
    room = operating_point(model, ROOM, code)
    frequency, densities = blocks.noise(room, gates[ROOM])
    noise, shares = noise_rms(model, frequency, densities, blocks.output_capacitance(), code)

    # mismatch of the blocks, then the model's population
    log(f"block mismatch, {MISMATCH_INSTANCES} instances, seed {MISMATCH_SEED}")
    sigma, _ = blocks.mismatch(room, gates[ROOM], MISMATCH_INSTANCES, MISMATCH_SEED)
    sigmas = Sigmas(**sigma)
    log(f"population of {POPULATION} dice, seed {POPULATION_SEED}")
    dice = population(sigmas, POPULATION, POPULATION_SEED)
    trimmed = [trim(model, die) for die in dice]
    tc_mean, tc_sigma = mean_and_sigma(part.tc_ppm for part in trimmed)
    spread_sigma = mean_and_sigma(operating_point(model, ROOM, DEFAULT_CODE, die).vref for die in dice)[1]

    # keep the comparison for the datasheet's plot
    with open(os.path.join(environment("SIGNOFF_DIR"), "model.csv"), "w") as handle:
        handle.write("temp_c,model_mv,macro_mv\n")
        for temp, model_value, macro_value in zip(GRID, model_vref, macro_vref):
            handle.write(f"{temp},{model_value * 1e3:.4f},{macro_value * 1e3:.4f}\n")

    # report
    for name, temp in (("cold", -40), ("room", ROOM), ("hot", 125)):
        point = operating_point(model, temp, code)
        excess = point.dvbe - thermal_voltage(temp) * math.log(8)
        print(f"dvbe_excess_{name}_mv = {excess * 1e3:.4f}")
    print(f"k = {room.k:.5f}")
    print(f"m = {room.m:.5f}")
    print(f"offset_gain = {offset_gain(model, code):.4f}")
    print(f"offset_room_uv = {model.offset[ROOM] * 1e6:.2f}")
    print(f"amplifier_gain_db = {20 * math.log10(gain[ROOM]):.2f}")
    print(f"ratio3_room_pct = {model.ratio3[ROOM] * 100:.4f}")
    print(f"code = {code}")
    print(f"model_vref_mv = {vrefs[code] * 1e3:.4f}")
    print(f"macro_vref_mv = {macro_vref[GRID.index(ROOM)] * 1e3:.4f}")
    print(f"model_tc_ppm = {box_tc_ppm(GRID, model_vref):.3f}")
    print(f"macro_tc_ppm = {box_tc_ppm(GRID, macro_vref):.3f}")
    print(f"worst_temp_c = {GRID[worst]}")
    print(f"vref_error_uv = {errors[worst] * 1e6:.2f}")
    for name, value in sigma.items():
        print(f"sigma_{name} = {value:.4e}")
    print(f"noise_uv = {noise * 1e6:.2f}")
    for name, value in shares.items():
        print(f"noise_{name}_uv = {value * 1e6:.2f}")
    print(f"untrimmed_sigma_mv = {spread_sigma * 1e3:.4f}")
    print(f"tc_mean_ppm = {tc_mean:.3f}")
    print(f"tc_3sigma_ppm = {tc_mean + 3 * tc_sigma:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, MeasureError) as problem:
        sys.exit(f"model: {problem}")
