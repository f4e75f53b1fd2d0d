#!/usr/bin/env python3
"""Trim search at 27 C and temperature sweep at the chosen code"""

import os
import re
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

from sibvref.measure import MeasureError, box_tc_ppm, loop_regulates, pick_code, two_point_error_c

TARGET = 0.600
TRIM_TEMP = 27
TEMPS = list(range(-40, 126, 5))
CODES = range(16)


def environment(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"trim: {name} is not set; run this bench through signoff")
    return value


def deck(body, supply="{vdd}"):
    """A deck around the whole macro, with the port off."""
    root = os.path.abspath(ROOT)
    return f"""sibvref trim bench
.include {environment("SIGNOFF_HEADER")}
.include {environment("SIGNOFF_NETLIST")}
.include {root}/ip/sibvref.spice
.param trim_code=7 tp_on=0 tp_channel=0
Vdd vdd 0 {supply}
.include {root}/benches/macro.inc
.include {root}/benches/port_static.inc
Xdut vdd 0 vref vtemp trim0 trim1 trim2 trim3 tp_en tp_sel0 tp_sel1 tp_sel2 tp_out sibvref
.control
set num_threads=1
{body}
.endc
.end
"""


def run(name, body, supply="{vdd}"):
    """Run one deck in the bench folder and return the 'key = value' lines it echoed."""
    folder = environment("SIGNOFF_DIR")
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck(body, supply))
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*Error", result.stdout + result.stderr, re.M):
        sys.exit(f"trim: ngspice failed in {name}, see {name}.log")
    found = {}
    for key, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", result.stdout, re.M):
        found[key] = float(value)
    return found


PROBES = (("vref", "vref"), ("vtemp", "vtemp"), ("va", "xdut.xopen.va"), ("vs", "xdut.xopen.vs"))


def probe(tag):
    """Control lines that echo vref, vtemp, va and vs under a tag."""
    lines = []
    for name, node in PROBES:
        lines += [f"let {name}_{tag} = v({node})", f'echo "{name}_{tag} = $&{name}_{tag}"']
    return lines


def restart(tag, code, temp):
    """Redo one point from power-up: a transient from a 10 us supply ramp, read at its end."""
    body = [f"alterparam trim_code={code}", "reset", f"set temp={temp}", "tran 0.2u 300u"]
    for name, node in PROBES:
        body += [f"meas tran {name}_{tag} find v({node}) at=299u", f'echo "{name}_{tag} = $&{name}_{tag}"']
    print(f"trim: point {tag} did not regulate; redoing it from power-up", flush=True)
    found = run(f"restart_{tag}", "\n".join(body), "pwl(0 0 10u {vdd})")
    try:
        regulated = loop_regulates(found[f"va_{tag}"], found[f"vs_{tag}"])
    except (KeyError, MeasureError) as problem:
        sys.exit(f"trim: restart of point {tag} unusable: {problem}")
    if not regulated:
        sys.exit(f"trim: point {tag} does not regulate after a restart from power-up either")
    return found


def checked(found, tag, code, temp):
    """vref and vtemp of one point, redone from power-up where the loop did not regulate."""
    try:
        regulated = loop_regulates(found[f"va_{tag}"], found[f"vs_{tag}"])
    except (KeyError, MeasureError) as problem:
        sys.exit(f"trim: point {tag} unusable: {problem}")
    if not regulated:
        found = restart(tag, code, temp)
    return found[f"vref_{tag}"], found[f"vtemp_{tag}"]


def main():
    # step the codes at 27 C
    print("trim: stepping 16 codes at 27 C", flush=True)
    # reset takes the temperature back to the corner's, so set it after each reset
    body = []
    for code in CODES:
        body += [f"alterparam trim_code={code}", "reset", f"set temp={TRIM_TEMP}", "op"] + probe(f"c{code}")
    codes = run("codes", "\n".join(body))
    vrefs = {code: checked(codes, f"c{code}", code, TRIM_TEMP)[0] for code in CODES}
    code = pick_code(vrefs, TARGET)
    steps = [abs(vrefs[index + 1] - vrefs[index]) for index in range(15)]

    # sweep temperature at the chosen code
    print(f"trim: code {code}, sweeping {TEMPS[0]} to {TEMPS[-1]} C", flush=True)
    body = [f"alterparam trim_code={code}", "reset"]
    for index, temp in enumerate(TEMPS):
        body += [f"set temp={temp}", "op"] + probe(f"t{index}")
    sweep = run("sweep", "\n".join(body))
    points = [checked(sweep, f"t{index}", code, temp) for index, temp in enumerate(TEMPS)]
    vref = [point[0] for point in points]
    vtemp = [point[1] for point in points]
    try:
        tc = box_tc_ppm(TEMPS, vref)
        error = two_point_error_c(TEMPS, [vbe / ref for vbe, ref in zip(vtemp, vref)])
    except MeasureError as problem:
        sys.exit(f"trim: sweep unusable: {problem}")

    # report
    for index in CODES:
        print(f"vref_code{index}_mv = {vrefs[index] * 1e3:.4f}")
    print(f"step_max_mv = {max(steps) * 1e3:.4f}")
    print(f"step_min_mv = {min(steps) * 1e3:.4f}")
    print(f"code = {code}")
    print(f"vref_mv = {vrefs[code] * 1e3:.4f}")
    print(f"tc_ppm = {tc:.3f}")
    print(f"temp_error_c = {error:.4f}")
    print(f"vref_cold_mv = {vref[0] * 1e3:.4f}")
    print(f"vref_hot_mv = {vref[-1] * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
