"""Error model of the reference"""

import bisect
import importlib.util
import math
import os
import random
from dataclasses import dataclass, field

from sibvref.measure import MeasureError, box_tc_ppm, pick_code, two_point_error_c

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
ROOM = 27
TARGET = 0.600
DEFAULT_CODE = 7
CODES = range(16)
TEMPS = list(range(-40, 126, 5))
GRID = sorted(set(TEMPS) | {ROOM})


def thermal_voltage(temp):
    return BOLTZMANN * (temp + KELVIN) / CHARGE


# Resistor array as designed. The unit counts are read from the script that writes the
# netlist, so the tap of each code comes from the design and not from a measurement.
def _design():
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "ip", "make_resistors.py")
    spec = importlib.util.spec_from_file_location("make_resistors", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


_ARRAY = _design()
SECTION_UNITS = _ARRAY.SECTION_UNITS
SHUNT_UNITS = 1 / _ARRAY.PARALLEL_UNITS
STRING_SHARE = SHUNT_UNITS / (SECTION_UNITS + SHUNT_UNITS)
TOTAL_UNITS = _ARRAY.MAIN_UNITS + SECTION_UNITS * SHUNT_UNITS / (SECTION_UNITS + SHUNT_UNITS)


def low_units(code):
    """R_low of a code in units: the main part and the string's share up to the sensed tap."""
    if code not in CODES:
        raise MeasureError(f"no trim code {code}")
    return _ARRAY.MAIN_UNITS + STRING_SHARE * (_ARRAY.UNTAPPED_UNITS + 15 - code)


NO_LEAKAGE = {"taps": [0.0] * 16, "vs": 0.0, "va": 0.0, "ve2": 0.0, "vref": 0.0, "vtemp": 0.0}


def section_leakage(code, taps, unit):
    """Voltages that the taps' leakage adds across the trim section: at the sensed tap and at vb,
    both above the section's foot (ts). The string sees each leak through the shunt."""
    string = SECTION_UNITS
    above_sensed = code + 1
    tap_voltage = vb_voltage = 0.0
    for tap, current in enumerate(taps):
        above = tap + 1
        through_shunt = current * above / (string + SHUNT_UNITS)
        vb_voltage += through_shunt * SHUNT_UNITS * unit
        if code >= tap:
            tap_voltage -= through_shunt * (string - above_sensed) * unit
        else:
            tap_voltage += through_shunt * SHUNT_UNITS * unit - (current - through_shunt) * above_sensed * unit
    return tap_voltage, vb_voltage


# Block parameters, each a table over temperature
@dataclass
class DiodeCurve:
    """VBE of a diode against its emitter current at each temperature."""

    currents: list
    vbe: dict

    def __post_init__(self):
        self.logs = [math.log(value) for value in self.currents]

    def at(self, temp, current):
        if temp not in self.vbe:
            raise MeasureError(f"no diode data at {temp} C")
        if not self.currents[0] <= current <= self.currents[-1]:
            raise MeasureError(f"diode current {current:.3e} A is outside the measured range")
        logs = self.logs
        index = min(max(bisect.bisect_left(logs, math.log(current)), 1), len(logs) - 1)
        share = (math.log(current) - logs[index - 1]) / (logs[index] - logs[index - 1])
        values = self.vbe[temp]
        return values[index - 1] + share * (values[index] - values[index - 1])


@dataclass
class Blocks:
    """What the block testbenches measured, at each temperature of the sweep."""

    r_ref: dict
    r2a: dict
    r2b: dict
    r_total: dict
    q1: DiodeCurve
    q2: DiodeCurve
    q3: DiodeCurve
    ratio2: dict = field(default_factory=dict)
    ratio3: dict = field(default_factory=dict)
    ratio4: dict = field(default_factory=dict)
    offset: dict = field(default_factory=dict)
    leak: dict = field(default_factory=dict)

    def at(self, name, temp):
        """A measured table's value at a temperature. A table not measured yet reads as ideal
        (no ratio error, offset or leakage), which the first pass of the characterisation needs."""
        table = getattr(self, name)
        if not table:
            return NO_LEAKAGE if name == "leak" else 0.0
        if temp not in table:
            raise MeasureError(f"no {name} data at {temp} C")
        return table[temp]


@dataclass
class Die:
    """One part's mismatch: VBE shifts at 27 C, unit current errors, resistor errors, offset."""

    q1: float = 0.0
    q2: float = 0.0
    q3: float = 0.0
    units: tuple = (0.0, 0.0, 0.0, 0.0)
    r_ref: float = 0.0
    r2a: float = 0.0
    r2b: float = 0.0
    r_total: float = 0.0
    offset: float = 0.0


NOMINAL = Die()


@dataclass
class Point:
    vref: float
    vtemp: float
    va: float
    vb: float
    vs: float
    i1: float
    iq1: float
    iq2: float
    vbe1: float
    dvbe: float
    offset: float
    k: float
    m: float
    gain: float


def operating_point(blocks, temp, code, die=NOMINAL, steps=60):
    """Solve the loop for one temperature and code.

    To first order Vref = (1 + e3) / (1 + e2) (k VBE1 + m dVBE + G Vos), with k = Rref / R2B,
    m = Rref (1 + R_up / R2B) / R_low and G = k + m. The solution below also carries the
    leakage of the tap selector and the port multiplexer at each node."""
    r_ref = blocks.r_ref[temp] * (1 + die.r_ref)
    r2a = blocks.r2a[temp] * (1 + die.r2a)
    r2b = blocks.r2b[temp] * (1 + die.r2b)
    r_total = blocks.r_total[temp] * (1 + die.r_total)
    unit = r_total / TOTAL_UNITS
    r_low = unit * low_units(code)
    r_main = unit * _ARRAY.MAIN_UNITS
    r_up = r_total - r_low

    # mirror: systematic ratio from the block bench, and each unit's own error
    e2 = (1 + blocks.at("ratio2", temp)) * (1 + die.units[1]) / (1 + die.units[0]) - 1
    e3 = (1 + blocks.at("ratio3", temp)) * (1 + die.units[2]) / (1 + die.units[0]) - 1
    e4 = (1 + blocks.at("ratio4", temp)) * (1 + die.units[3]) / (1 + die.units[0]) - 1
    offset = blocks.at("offset", temp) + die.offset

    # leakage: the sensed tap also carries what leaks from vs
    leak = blocks.at("leak", temp)
    taps = list(leak["taps"])
    taps[code] += leak["vs"]
    tap_leak, vb_leak = section_leakage(code, taps, unit)
    tap_leak += leak["ve2"] * r_main
    vb_leak += leak["ve2"] * r_main
    string_in = leak["ve2"] + sum(taps)

    # Is mismatch shifts VBE in proportion to absolute temperature
    scale = (temp + KELVIN) / (ROOM + KELVIN)
    k = r_ref / r2b
    m = r_ref * (1 + r_up / r2b) / r_low

    # iterate the diode currents from the ideal PTAT current
    iq1 = iq2 = thermal_voltage(temp) * math.log(8) / r_low
    for _ in range(steps):
        vbe1 = blocks.q1.at(temp, iq1) + die.q1 * scale
        vbe2 = blocks.q2.at(temp, iq2) + die.q2 * scale
        dvbe = vbe1 - vbe2
        iq2_next = (dvbe + offset - tap_leak) / r_low
        vb = vbe2 + iq2_next * r_total + vb_leak
        i1 = (vb / r2b + iq2_next + string_in) / (1 + e2)
        iq1_next = i1 - vbe1 / r2a - leak["va"]
        if iq1_next <= 0 or iq2_next <= 0:
            raise MeasureError(f"no operating point at {temp} C, code {code}")
        done = abs(iq1_next - iq1) < 1e-7 * iq1 and abs(iq2_next - iq2) < 1e-7 * iq2
        iq1, iq2 = iq1_next, iq2_next
        if done:
            break
    else:
        raise MeasureError(f"the loop did not converge at {temp} C, code {code}")

    vref = r_ref * ((1 + e3) * i1 - leak["vref"])
    vtemp = blocks.q3.at(temp, (1 + e4) * i1 - leak["vtemp"]) + die.q3 * scale
    vs = vbe1 + offset
    return Point(vref=vref, vtemp=vtemp, va=vbe1, vb=vb, vs=vs, i1=i1, iq1=iq1, iq2=iq2,
                 vbe1=vbe1, dvbe=dvbe, offset=offset, k=k, m=m, gain=k + m)


def vref_codes(blocks, temp=ROOM, die=NOMINAL):
    return {code: operating_point(blocks, temp, code, die).vref for code in CODES}


@dataclass
class Trimmed:
    code: int
    vref: float
    tc_ppm: float
    temp_error_c: float
    in_reach: bool


def trimmed_at(blocks, code, die=NOMINAL, vrefs=None, temps=TEMPS):
    """A part trimmed to a code: its Vref at 27 C, box TC and temperature error after a two-point fit."""
    vrefs = vrefs or vref_codes(blocks, ROOM, die)
    points = [operating_point(blocks, temp, code, die) for temp in temps]
    vref = [point.vref for point in points]
    ratio = [point.vtemp / point.vref for point in points]
    return Trimmed(code=code, vref=vrefs[code], tc_ppm=box_tc_ppm(temps, vref),
                   temp_error_c=two_point_error_c(temps, ratio),
                   in_reach=min(vrefs.values()) <= TARGET <= max(vrefs.values()))


def trim(blocks, die=NOMINAL):
    """Trim one part at 27 C on its true Vref, as the trim bench does."""
    vrefs = vref_codes(blocks, ROOM, die)
    return trimmed_at(blocks, pick_code(vrefs, TARGET, CODES), die, vrefs)


@dataclass
class Sigmas:
    """Mismatch, one sigma: VBE at fixed current (V), unit current (share), resistor (share), offset (V)."""

    q1: float
    q2: float
    q3: float
    unit: float
    r_ref: float
    r2a: float
    r2b: float
    r_total: float
    offset: float


def population(sigmas, count, seed):
    """Dice drawn with a fixed seed from independent normal mismatch."""
    draw = random.Random(seed).gauss
    dice = []
    for _ in range(count):
        dice.append(Die(
            q1=draw(0, sigmas.q1), q2=draw(0, sigmas.q2), q3=draw(0, sigmas.q3),
            units=tuple(draw(0, sigmas.unit) for _ in range(4)),
            r_ref=draw(0, sigmas.r_ref), r2a=draw(0, sigmas.r2a), r2b=draw(0, sigmas.r2b),
            r_total=draw(0, sigmas.r_total), offset=draw(0, sigmas.offset)))
    return dice


def mean_and_sigma(values):
    values = list(values)
    if len(values) < 2:
        raise MeasureError("need at least two values for a sigma")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def noise_rms(blocks, frequency, densities, capacitance, code=DEFAULT_CODE, temp=ROOM, low=10.0, high=100e3,
              step=1e-4):
    """Vref noise from the blocks' densities, each times its gain to Vref, through the output pole.

    The gains are the model's own sensitivities: to the amplifier's offset, to each mirror unit's
    current, to each diode's VBE and to each resistor. Returns the rms and each block's share."""
    point = operating_point(blocks, temp, code)

    def gain(**change):
        return (operating_point(blocks, temp, code, Die(**change)).vref - point.vref) / step

    r_ref = blocks.r_ref[temp]
    unit_current = point.i1
    gains = {
        "amplifier": gain(offset=step),
        "unit_m1": gain(units=(step, 0, 0, 0)) / unit_current,
        "unit_m2": gain(units=(0, step, 0, 0)) / unit_current,
        "unit_m3": gain(units=(0, 0, step, 0)) / unit_current,
        "q1": gain(q1=step),
        "q2": gain(q2=step),
        "r_ref": gain(r_ref=step) / (point.vref / r_ref),
        "r_r2a": gain(r2a=step) / (point.va / blocks.r2a[temp]),
        "r_r2b": gain(r2b=step) / (point.vb / blocks.r2b[temp]),
        "r_total": gain(r_total=step) / point.iq2,
    }
    source = {"unit_m1": "unit", "unit_m2": "unit", "unit_m3": "unit", "r_r2b": "r_r2a"}
    pole = 1 / (2 * math.pi * r_ref * capacitance)

    # integrate each share on the log axis, trapezoids between the sweep's points
    shares = {}
    for name, value in gains.items():
        density = densities[source.get(name, name)]
        power = [(value * level) ** 2 / (1 + (f / pole) ** 2) for f, level in zip(frequency, density)]
        total = 0.0
        for index in range(1, len(frequency)):
            f0, f1 = frequency[index - 1], frequency[index]
            if f1 <= low or f0 >= high:
                continue
            total += (power[index - 1] + power[index]) / 2 * (min(f1, high) - max(f0, low))
        shares[name] = total
    return math.sqrt(sum(shares.values())), {name: math.sqrt(value) for name, value in shares.items()}
