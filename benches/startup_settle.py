#!/usr/bin/env python3
"""Vref after a supply event"""

import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from sibvref.measure import (
    MeasureError,
    excursion_above,
    level_crossings,
    loop_regulates,
    read_columns,
    settle_time,
    valid_supply,
    worst_relative_error,
)

# The supply's event ends where vdd enters this band of its last value for good. The band
# holds the 10 Ohm source's drop at full current (0.3 mV) with room to spare.
SUPPLY_BAND = 1e-3

# Datasheet bands: 1 LSB of 12 bits at 1.2 V, and 0.1 mV
LSB_BAND = 0.29e-3
FINE_BAND = 0.1e-3

# vtemp is judged over the record's last 50 us, so that a cycle cannot pass on one lucky sample
VTEMP_WINDOW = 50e-6


def say(message):
    print(f"startup_settle: {message}", file=sys.stderr)


def problems_of(operating_point, columns, starts_powered, tolerance):
    """Reasons why the run cannot be trusted to have settled at its operating point."""
    found = []
    if not loop_regulates(operating_point["va"], operating_point["vs"]):
        found.append(f"the op does not regulate (va {operating_point['va']:.4f} V, "
                     f"vs {operating_point['vs']:.4f} V)")
    if starts_powered and not loop_regulates(columns["va"][0], columns["vs"][0]):
        found.append(f"the run does not start regulating (va {columns['va'][0]:.4f} V, "
                     f"vs {columns['vs'][0]:.4f} V)")
    if not loop_regulates(columns["va"][-1], columns["vs"][-1]):
        found.append(f"the run ends out of regulation (va {columns['va'][-1]:.4f} V, "
                     f"vs {columns['vs'][-1]:.4f} V)")
    error = columns["vref"][-1] - operating_point["vref"]
    if abs(error) > tolerance:
        found.append(f"Vref ends {error * 1e3:+.3f} mV from its op")
    return found


def judge_outputs(folder):
    """vtemp's worst error at the end of the run, and the start-up detector's changes of state."""
    _, point = read_columns(os.path.join(folder, "outputs_op.txt"), ["vtemp"])
    times, columns = read_columns(os.path.join(folder, "outputs.txt"), ["vdd", "vtemp", "det"])
    start = times[-1] - VTEMP_WINDOW
    error = worst_relative_error(times, columns["vtemp"], point["vtemp"][0], start)

    # The detector changes state where it crosses half the supply.
    halves = [supply / 2 for supply in columns["vdd"]]
    crossings = level_crossings(times, columns["det"], halves)
    last = crossings[-1] if crossings else 0.0
    say(f"the detector changed state {len(crossings)} times, last at {last * 1e6:.2f} us")
    return {
        "vtemp_error_pct": error * 100,
        "vtemp_op_mv": point["vtemp"][0] * 1e3,
        "detector_changes": float(len(crossings)),
        "detector_last_us": last * 1e6,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--from-supply", action="store_true",
                        help="time settling from the end of the supply's event, not from the record's start")
    parser.add_argument("--ramp", action="store_true", help="also print the supply above which Vref is valid")
    parser.add_argument("--outputs", action="store_true",
                        help="also judge vtemp against its op and time the start-up detector's last change of state")
    args = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR", ".")

    # read the op and the transient
    try:
        _, point = read_columns(os.path.join(folder, "operating_point.txt"), ["vref", "va", "vs"])
        times, columns = read_columns(os.path.join(folder, "supply_event.txt"), ["vdd", "vref", "va", "vs"])
    except MeasureError as error:
        say(error)
        return 1
    operating_point = {name: values[0] for name, values in point.items()}
    supply, vref = columns["vdd"], columns["vref"]
    final = vref[-1]

    # find the end of the supply's event
    try:
        start = settle_time(times, supply, supply[-1], SUPPLY_BAND) if args.from_supply else times[0]
        starts_powered = abs(supply[0] - supply[-1]) <= SUPPLY_BAND
        say(f"timing from {start * 1e6:.2f} us, supply {supply[-1]:.4f} V at the end")

        # check the run against its op
        found = problems_of(operating_point, columns, starts_powered, LSB_BAND)
        for problem in found:
            say(f"{problem}, so the record's length after the event stands as each settling time")
        record = times[-1] - start
        settle = {}
        for name, band in (("settle_us", 0.01 * abs(final)), ("settle_290uv_us", LSB_BAND),
                           ("settle_100uv_us", FINE_BAND)):
            settle[name] = record if found else settle_time(times, vref, final, band, start)
        overshoot = excursion_above(vref, final)
        if args.ramp:
            supply_valid = supply[-1] if found else valid_supply(supply, vref, final, LSB_BAND)
        if args.outputs:
            outputs = judge_outputs(folder)
    except MeasureError as error:
        say(error)
        return 1

    # print the figures
    for name, value in settle.items():
        print(f"{name} = {value * 1e6:.3f}")
    print(f"overshoot_mv = {overshoot * 1e3:.3f}")
    if args.ramp:
        print(f"valid_supply_v = {supply_valid:.4f}")
    print(f"vref_end_mv = {final * 1e3:.3f}")
    print(f"vref_op_mv = {operating_point['vref'] * 1e3:.3f}")
    if args.outputs:
        for name, value in outputs.items():
            print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
