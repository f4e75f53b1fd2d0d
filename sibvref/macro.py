"""Operating points of the whole macro"""

from sibvref.measure import MeasureError, loop_regulates
from sibvref.spice import ROOT, RunError, environment, run_deck

PROBES = (("vref", "vref"), ("vtemp", "vtemp"), ("va", "xdut.xopen.va"), ("vs", "xdut.xopen.vs"))


def deck(body, supply="{vdd}", title="sibvref macro operating points"):
    """A deck around the whole macro, with the port off."""
    return f"""{title}
.include {environment("SIGNOFF_HEADER")}
.include {environment("SIGNOFF_NETLIST")}
.include {ROOT}/ip/sibvref.spice
.param trim_code=7 tp_on=0 tp_channel=0
Vdd vdd 0 {supply}
.include {ROOT}/benches/macro.inc
.include {ROOT}/benches/port_static.inc
Xdut vdd 0 vref vtemp trim0 trim1 trim2 trim3 tp_en tp_sel0 tp_sel1 tp_sel2 tp_out sibvref
.control
set num_threads=1
{body}
.endc
.end
"""


def probe(tag):
    """Control lines that echo vref, vtemp, va and vs under a tag."""
    lines = []
    for name, node in PROBES:
        lines += [f"let {name}_{tag} = v({node})", f'echo "{name}_{tag} = $&{name}_{tag}"']
    return lines


def restart(tag, code, temp, log=print):
    """Redo one point from power-up: a transient from a 10 us supply ramp, read at its end."""
    body = [f"alterparam trim_code={code}", "reset", f"set temp={temp}", "tran 0.2u 300u"]
    for name, node in PROBES:
        body += [f"meas tran {name}_{tag} find v({node}) at=299u", f'echo "{name}_{tag} = $&{name}_{tag}"']
    log(f"point {tag} did not regulate; redoing it from power-up")
    found = run_deck(f"restart_{tag}", deck("\n".join(body), "pwl(0 0 10u {vdd})"))
    try:
        regulated = loop_regulates(found[f"va_{tag}"], found[f"vs_{tag}"])
    except (KeyError, MeasureError) as problem:
        raise RunError(f"restart of point {tag} unusable: {problem}") from problem
    if not regulated:
        raise RunError(f"point {tag} does not regulate after a restart from power-up either")
    return found


def checked(found, tag, code, temp, log=print):
    """vref and vtemp of one point, redone from power-up where the loop did not regulate."""
    try:
        regulated = loop_regulates(found[f"va_{tag}"], found[f"vs_{tag}"])
    except (KeyError, MeasureError) as problem:
        raise RunError(f"point {tag} unusable: {problem}") from problem
    if not regulated:
        found = restart(tag, code, temp, log)
    return found[f"vref_{tag}"], found[f"vtemp_{tag}"]


def code_step(codes, temp, log=print):
    """Vref of each trim code at one temperature."""
    # reset takes the temperature back to the corner's, so set it after each reset
    body = []
    for code in codes:
        body += [f"alterparam trim_code={code}", "reset", f"set temp={temp}", "op"] + probe(f"c{code}")
    found = run_deck("codes", deck("\n".join(body)))
    return {code: checked(found, f"c{code}", code, temp, log)[0] for code in codes}


def temperature_sweep(code, temps, log=print):
    """Vref and vtemp at one trim code over the temperatures."""
    body = [f"alterparam trim_code={code}", "reset"]
    for index, temp in enumerate(temps):
        body += [f"set temp={temp}", "op"] + probe(f"t{index}")
    found = run_deck("sweep", deck("\n".join(body)))
    points = [checked(found, f"t{index}", code, temp, log) for index, temp in enumerate(temps)]
    return [point[0] for point in points], [point[1] for point in points]
