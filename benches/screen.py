#!/usr/bin/env python3
"""Production trim and screen through the model"""

import csv
import os
import random
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from sibvref import blocks
from sibvref.measure import MeasureError, pick_code
from sibvref.model import (CODES, DEFAULT_CODE, ROOM, TARGET, Sigmas, mean_and_sigma, operating_point, population,
                           trimmed_at, vref_codes)
from sibvref.port import Controller, command_frame, key_frame
from sibvref.spice import RunError, environment

MISMATCH_SEED = 7
MISMATCH_INSTANCES = 40
BUFFER_SEED = 11
BUFFER_INSTANCES = 30
POPULATION_SEED = 5
POPULATION = 2000

WINDOW = (0.5985, 0.6015)
TC_LIMIT = 60.0
TEMP_ERROR_LIMIT = 3.0


def log(text):
    print(f"screen: {text}", flush=True)


class Port:
    """The tester's view of one part: the controller and the buffer's reading error on each channel."""

    def __init__(self, nominal, mean_error, half_difference):
        self.nominal = nominal
        self.mean_error = mean_error
        self.half_difference = half_difference
        self.controller = Controller()

    def send(self, frame, expected):
        state = self.controller.frame(frame)
        if state != expected:
            raise MeasureError(f"port state {state} after a frame, expected {expected}")

    def read(self, vref):
        enable, channel = self.controller.enable, self.controller.channel
        if not enable or channel not in self.nominal:
            raise MeasureError(f"reading with the port on channel {channel}, enable {enable}")
        offset, slope = self.nominal[channel]
        sign = 1 if channel == 3 else -1
        return vref + offset + slope * (vref - TARGET) + self.mean_error + sign * self.half_difference


def test_part(model, die, port):
    """Unlock, read every code on channels 3 and 5, pick the tap, and judge the trimmed part."""
    vrefs = vref_codes(model, ROOM, die)

    # unlock and select Vref through the buffer as wired
    port.controller.reset()
    port.send(key_frame(), (False, 0))
    port.send(command_frame(True, 3), (True, 3))
    straight = {code: port.read(vrefs[code]) for code in CODES}

    # a second key while unlocked changes nothing, then the swapped channel
    port.send(key_frame(), (True, 3))
    port.send(command_frame(True, 5), (True, 5))
    swapped = {code: port.read(vrefs[code]) for code in CODES}
    port.send(command_frame(False, 0), (False, 0))

    readings = {code: (straight[code] + swapped[code]) / 2 for code in CODES}
    code = pick_code(readings, TARGET, CODES)
    return trimmed_at(model, code, die, vrefs), pick_code(vrefs, TARGET, CODES)


def main():
    folder = environment("SIGNOFF_DIR")
    vdd = float(environment("SIGNOFF_VDD"))
    model, gates, _ = blocks.characterise(vdd, log)
    room = operating_point(model, ROOM, DEFAULT_CODE)

    log(f"block mismatch, {MISMATCH_INSTANCES} instances, seed {MISMATCH_SEED}")
    sigma, _ = blocks.mismatch(room, gates[ROOM], MISMATCH_INSTANCES, MISMATCH_SEED)
    log(f"test-port buffer on channels 3 and 5, {BUFFER_INSTANCES} instances, seed {BUFFER_SEED}")
    nominal, half_sigma, (mean_shift, mean_sigma) = blocks.buffer(room, gates[ROOM], BUFFER_INSTANCES, BUFFER_SEED)

    # draw the parts and their buffers
    log(f"{POPULATION} parts, seed {POPULATION_SEED}")
    dice = population(Sigmas(**sigma), POPULATION, POPULATION_SEED)
    draw = random.Random(POPULATION_SEED + 1).gauss
    rows = []
    for index, die in enumerate(dice):
        port = Port(nominal, draw(0, mean_sigma), draw(0, half_sigma))
        part, ideal_code = test_part(model, die, port)
        rows.append({"part": index, "code": part.code, "ideal_code": ideal_code,
                     "vref_mv": part.vref * 1e3, "tc_ppm": part.tc_ppm,
                     "temp_error_c": part.temp_error_c, "in_reach": int(part.in_reach)})
        if (index + 1) % 500 == 0:
            log(f"{index + 1} parts tested")

    with open(os.path.join(folder, "screen.csv"), "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)

    # yields
    def share(test):
        return 100.0 * sum(1 for row in rows if test(row)) / len(rows)

    in_window = lambda row: WINDOW[0] * 1e3 <= row["vref_mv"] <= WINDOW[1] * 1e3
    tc_met = lambda row: row["tc_ppm"] <= TC_LIMIT
    temp_met = lambda row: row["temp_error_c"] <= TEMP_ERROR_LIMIT
    tc_mean, tc_sigma = mean_and_sigma(row["tc_ppm"] for row in rows)
    print(f"parts = {len(rows)}")
    print(f"buffer_offset3_uv = {nominal[3][0] * 1e6:.2f}")
    print(f"buffer_offset5_uv = {nominal[5][0] * 1e6:.2f}")
    print(f"buffer_gain_error3_pct = {nominal[3][1] * 100:.4f}")
    print(f"buffer_mean_sigma_uv = {mean_sigma * 1e6:.2f}")
    print(f"buffer_half_difference_sigma_uv = {half_sigma * 1e6:.2f}")
    print(f"vref_yield_pct = {share(in_window):.2f}")
    print(f"tc_yield_pct = {share(tc_met):.2f}")
    print(f"temp_error_yield_pct = {share(temp_met):.2f}")
    print(f"yield_pct = {share(lambda row: in_window(row) and tc_met(row) and temp_met(row)):.2f}")
    print(f"outside_reach_pct = {share(lambda row: not row['in_reach']):.2f}")
    print(f"code_differs_pct = {share(lambda row: row['code'] != row['ideal_code']):.2f}")
    print(f"tc_3sigma_ppm = {tc_mean + 3 * tc_sigma:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, MeasureError) as problem:
        sys.exit(f"screen: {problem}")
