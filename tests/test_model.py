"""Tests of the reference's error model"""

import math

import pytest

from sibvref.measure import MeasureError
from sibvref.model import (
    GRID, NO_LEAKAGE, SECTION_UNITS, SHUNT_UNITS, TOTAL_UNITS, Blocks, Die, DiodeCurve, low_units,
    noise_rms, operating_point, section_leakage, thermal_voltage, trim, vref_codes,
)

UNIT = 10e3
SATURATION = 1e-17


def ideal_blocks(leak=None):
    """Blocks with exponential diodes and exact unit resistors, so that the loop has a known answer."""
    currents = [0.2e-6 * 1.05 ** step for step in range(80)]

    def curve(units):
        return DiodeCurve(currents=currents, vbe={
            temp: [thermal_voltage(temp) * math.log(current / (units * SATURATION)) for current in currents]
            for temp in GRID})

    constant = lambda value: {temp: value for temp in GRID}
    blocks = Blocks(r_ref=constant(21 * UNIT), r2a=constant(43 * UNIT), r2b=constant(43 * UNIT),
                    r_total=constant(TOTAL_UNITS * UNIT), q1=curve(1), q2=curve(8), q3=curve(1))
    if leak:
        blocks.leak = {temp: leak for temp in GRID}
    return blocks


# design taps
def test_low_units_of_the_ends_and_the_default():
    share = SHUNT_UNITS / (SECTION_UNITS + SHUNT_UNITS)
    assert low_units(7) == pytest.approx(4 + 16 * share)
    assert low_units(0) - low_units(15) == pytest.approx(15 * share)
    with pytest.raises(MeasureError):
        low_units(16)


# the loop's equation
def test_vref_follows_the_banba_equation():
    point = operating_point(ideal_blocks(), 27, 7)
    assert point.vref == pytest.approx(point.k * point.vbe1 + point.m * point.dvbe, rel=1e-9)
    assert point.dvbe == pytest.approx(thermal_voltage(27) * math.log(8 * point.iq1 / point.iq2), rel=1e-6)
    assert 0.55 < point.vref < 0.65


def test_offset_enters_with_k_plus_m():
    point = operating_point(ideal_blocks(), 27, 7, Die(offset=1e-3))
    expected = point.k * point.vbe1 + point.m * point.dvbe + (point.k + point.m) * point.offset
    assert point.vref == pytest.approx(expected, rel=1e-9)
    assert point.vs - point.va == pytest.approx(1e-3)


def test_higher_code_gives_higher_vref():
    vrefs = vref_codes(ideal_blocks())
    assert all(vrefs[code + 1] > vrefs[code] for code in range(15))


def test_mirror_unit_errors_act_as_a_ratio():
    blocks = ideal_blocks()
    base = operating_point(blocks, 27, 7)
    m3_high = operating_point(blocks, 27, 7, Die(units=(0, 0, 0.01, 0)))
    assert m3_high.vref / base.vref == pytest.approx(1.01, rel=1e-6)


def test_trim_of_a_centred_part_picks_the_middle_code():
    blocks = ideal_blocks()
    scale = 0.600 / operating_point(blocks, 27, 7).vref
    blocks.r_ref = {temp: value * scale for temp, value in blocks.r_ref.items()}
    part = trim(blocks)
    assert part.code == 7
    assert part.in_reach
    assert part.vref == pytest.approx(0.600, abs=1e-6)


# leakage along the trim section
def nodal_tap_voltages(code, taps, main_current):
    """The section solved node by node: vb, taps 0 to 15, the untapped nodes and ts (grounded)."""
    count = SECTION_UNITS + 1
    matrix = [[0.0] * count for _ in range(count)]
    source = [0.0] * count

    def resistor(a, b, ohms):
        for node, other in ((a, b), (b, a)):
            if node < count - 1:
                matrix[node][node] += 1 / ohms
                if other < count - 1:
                    matrix[node][other] -= 1 / ohms

    for segment in range(SECTION_UNITS):
        resistor(segment, segment + 1, UNIT)
    resistor(0, count - 1, SHUNT_UNITS * UNIT)
    source[0] += main_current + sum(taps)
    for tap, current in enumerate(taps):
        source[tap + 1] -= current

    # eliminate, ts being the reference
    size = count - 1
    rows = [matrix[row][:size] + [source[row]] for row in range(size)]
    for pivot in range(size):
        for row in range(pivot + 1, size):
            factor = rows[row][pivot] / rows[pivot][pivot]
            rows[row] = [a - factor * b for a, b in zip(rows[row], rows[pivot])]
    voltages = [0.0] * size
    for row in range(size - 1, -1, -1):
        known = sum(rows[row][column] * voltages[column] for column in range(row + 1, size))
        voltages[row] = (rows[row][size] - known) / rows[row][row]
    return voltages[code + 1], voltages[0]


@pytest.mark.parametrize("code", [0, 7, 15])
def test_section_leakage_matches_a_nodal_solution(code):
    taps = [1e-9 * (1 + 0.1 * tap) for tap in range(16)]
    tap_voltage, vb_voltage = section_leakage(code, taps, UNIT)
    with_leak = nodal_tap_voltages(code, taps, 1e-6)
    without = nodal_tap_voltages(code, [0.0] * 16, 1e-6)
    assert tap_voltage == pytest.approx(with_leak[0] - without[0], rel=1e-6)
    assert vb_voltage == pytest.approx(with_leak[1] - without[1], rel=1e-6)


def test_tap_leakage_lowers_the_sensed_tap_and_raises_vref():
    leak = dict(NO_LEAKAGE, taps=[2e-9] * 16)
    assert section_leakage(7, leak["taps"], UNIT)[0] < 0
    assert operating_point(ideal_blocks(leak), 27, 7).vref > operating_point(ideal_blocks(), 27, 7).vref


def test_leakage_from_vref_lowers_it_by_rref():
    leak = dict(NO_LEAKAGE, vref=1e-9)
    drop = operating_point(ideal_blocks(), 27, 7).vref - operating_point(ideal_blocks(leak), 27, 7).vref
    assert drop == pytest.approx(1e-9 * 21 * UNIT, rel=1e-6)


# noise through the model's gains
def test_noise_of_rref_alone_is_its_filtered_thermal_noise():
    blocks = ideal_blocks()
    frequency = [10 * 10 ** (step / 20) for step in range(81)]
    zero = [0.0] * len(frequency)
    density = math.sqrt(4 * 1.380649e-23 * 300.15 / (21 * UNIT))
    densities = {name: zero for name in ("amplifier", "unit", "r_r2a", "r_total", "q1", "q2")}
    densities["r_ref"] = [density] * len(frequency)
    capacitance = 40e-12
    total, shares = noise_rms(blocks, frequency, densities, capacitance)

    # 4kTR over a first-order pole, from 10 Hz to 100 kHz
    pole = 1 / (2 * math.pi * 21 * UNIT * capacitance)
    power = (density * 21 * UNIT) ** 2 * pole * (math.atan(100e3 / pole) - math.atan(10 / pole))
    assert total == pytest.approx(math.sqrt(power), rel=0.02)
    assert shares["amplifier"] == 0


def test_diode_curve_refuses_currents_outside_its_table():
    blocks = ideal_blocks()
    with pytest.raises(MeasureError):
        blocks.q1.at(27, 1e-3)
    with pytest.raises(MeasureError):
        blocks.q1.at(28, 1e-6)


def test_a_table_missing_a_temperature_fails():
    blocks = ideal_blocks()
    blocks.offset = {27: 1e-4}
    assert operating_point(blocks, 27, 7).offset == pytest.approx(1e-4)
    with pytest.raises(MeasureError):
        operating_point(blocks, 30, 7)
