"""Tests of the measurement code"""

import cmath
import math
import os

import pytest

from sibvref.measure import (
    LOOP_ERROR_LIMIT,
    MeasureError,
    box_tc_ppm,
    excursion_above,
    gain_db_at,
    level_crossings,
    loop_regulates,
    marked_span,
    phase_margin,
    pick_code,
    read_columns,
    settle_time,
    startup_time,
    tian_loop_gain,
    two_point_error_c,
    valid_supply,
    worst_relative_error,
)


# box TC
def test_box_tc_of_a_straight_line():
    temps = [-40, 0, 125]
    values = [0.6 * (1 + 50e-6 * (t - 27)) for t in temps]
    assert box_tc_ppm(temps, values) == pytest.approx(50, rel=0.01)


def test_box_tc_ignores_order_of_extremes():
    rising = box_tc_ppm([-40, 40, 125], [0.599, 0.600, 0.601])
    falling = box_tc_ppm([-40, 40, 125], [0.601, 0.600, 0.599])
    assert rising == pytest.approx(falling)
    assert rising == pytest.approx(0.002 / 0.6 / 165 * 1e6)


def test_box_tc_of_a_curve_uses_peak_and_valley():
    temps = list(range(-40, 126, 5))
    values = [0.6 - 1e-7 * (t - 40) ** 2 for t in temps]
    spread = max(values) - min(values)
    assert box_tc_ppm(temps, values) == pytest.approx(spread / (sum(values) / len(values)) / 165 * 1e6)


@pytest.mark.parametrize("temps, values", [
    (None, [1.0, 2.0]),
    ([1, 2], [1.0]),
    ([1], [1.0]),
    ([2, 1], [1.0, 1.0]),
    ([1, 2], [float("nan"), 1.0]),
    ([1, 2], ["garbled", 1.0]),
])
def test_box_tc_refuses_bad_input(temps, values):
    with pytest.raises((MeasureError, ValueError)):
        box_tc_ppm(temps, values)


# two-point temperature fit
def test_two_point_fit_of_a_straight_ratio_has_no_error():
    temps = list(range(-40, 126, 5))
    ratios = [1.2 - 0.003 * t for t in temps]
    assert two_point_error_c(temps, ratios) == pytest.approx(0, abs=1e-9)


def test_two_point_fit_reports_the_bow_in_degrees():
    temps = list(range(-40, 126, 5))
    slope = -0.003
    # a bow of 0.006 at 42.5 C is 2 C of temperature
    ratios = [1.2 + slope * t + 0.006 * (1 - ((t - 42.5) / 82.5) ** 2) for t in temps]
    assert two_point_error_c(temps, ratios) == pytest.approx(2.0, rel=0.02)


def test_two_point_fit_sign_of_bow_does_not_matter():
    temps = [-40, 40, 125]
    up = two_point_error_c(temps, [1.0, 0.8, 0.5])
    down = two_point_error_c(temps, [1.0, 0.7, 0.5])
    assert up != pytest.approx(down)
    assert up > 0 and down > 0


def test_two_point_fit_needs_both_ends():
    with pytest.raises(MeasureError):
        two_point_error_c([-40, 27, 100], [1.0, 0.9, 0.8])


def test_two_point_fit_refuses_a_flat_ratio():
    with pytest.raises(MeasureError):
        two_point_error_c([-40, 27, 125], [1.0, 1.0, 1.0])


# loop gain
def one_pole_two(freqs, dc, first, second):
    return [dc / ((1 + 1j * f / first) * (1 + 1j * f / second)) for f in freqs]


def test_phase_margin_of_two_poles():
    freqs = [10 ** (k / 100) for k in range(0, 900)]
    gains = one_pole_two(freqs, 1000, 1e3, 2e6)
    unity, margin = phase_margin(freqs, gains)
    # |T| = 1 where f^2 (1 + f^2/f2^2) = (1000 * 1e3)^2
    expected_unity = math.sqrt((-(2e6 ** 2) + math.sqrt(2e6 ** 4 + 4 * 1e12 * 2e6 ** 2)) / 2)
    expected_margin = 180 - math.degrees(math.atan(expected_unity / 1e3) + math.atan(expected_unity / 2e6))
    assert unity == pytest.approx(expected_unity, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.5)


def test_phase_margin_tells_a_fast_second_pole_from_a_slow_one():
    freqs = [10 ** (k / 100) for k in range(0, 900)]
    _, good = phase_margin(freqs, one_pole_two(freqs, 1000, 1e3, 10e6))
    _, poor = phase_margin(freqs, one_pole_two(freqs, 1000, 1e3, 0.5e6))
    assert good > 80 and poor < 45


def test_phase_margin_refuses_positive_feedback():
    freqs = [10 ** (k / 100) for k in range(0, 900)]
    gains = [-g for g in one_pole_two(freqs, 1000, 1e3, 2e6)]
    with pytest.raises(MeasureError):
        phase_margin(freqs, gains)


def test_phase_margin_refuses_a_sweep_that_never_crosses():
    freqs = [10 ** (k / 100) for k in range(0, 300)]
    with pytest.raises(MeasureError):
        phase_margin(freqs, one_pole_two(freqs, 1000, 1e3, 2e6))


def test_phase_margin_refuses_garbled_input():
    with pytest.raises(MeasureError):
        phase_margin([1, 2, 3], [10, complex("nan"), 0.1])
    with pytest.raises(MeasureError):
        phase_margin(None, None)


def test_tian_with_an_ideal_load_is_the_voltage_return():
    assert tian_loop_gain(100, 1e12) == pytest.approx(100, rel=1e-6)


def test_tian_combines_both_returns():
    # with equal returns the true loop gain is (T^2 - 1) / (2 T + 2) = (T - 1) / 2
    assert tian_loop_gain(11, 11) == pytest.approx(5)


def test_gain_at_one_kilohertz():
    freqs = [10 ** (k / 100) for k in range(0, 900)]
    gains = one_pole_two(freqs, 1000, 1e3, 2e6)
    assert gain_db_at(freqs, gains, 1e3) == pytest.approx(20 * math.log10(1000 / math.sqrt(2)), abs=0.05)
    with pytest.raises(MeasureError):
        gain_db_at(freqs, gains, 1e12)


# settling
def test_settle_time_of_an_exponential():
    times = [k * 1e-6 for k in range(301)]
    values = [0.6 * (1 - math.exp(-t / 10e-6)) for t in times]
    # within 1% after 10 us * ln(100)
    assert settle_time(times, values, 0.6, 0.006) == pytest.approx(46e-6, abs=1.5e-6)


def test_settle_time_counts_a_late_excursion():
    times = [k * 1e-6 for k in range(301)]
    values = [0.6] * 301
    values[150] = 0.5
    assert settle_time(times, values, 0.6, 0.006) == pytest.approx(150e-6)


def test_settle_time_refuses_a_record_that_ends_outside():
    times = [0, 1, 2]
    with pytest.raises(MeasureError):
        settle_time(times, [0, 0.3, 0.5], 0.6, 0.006)


def test_startup_time_of_a_reference_that_starts():
    times = [k * 1e-6 for k in range(301)]
    values = [0.6 * (1 - math.exp(-t / 10e-6)) for t in times]
    assert startup_time(times, values) == pytest.approx(46e-6, abs=1.5e-6)


def test_startup_time_of_a_reference_that_stays_off_is_the_whole_record():
    times = [k * 1e-6 for k in range(301)]
    assert startup_time(times, [0.003] * 301) == pytest.approx(300e-6)
    assert startup_time(times, [1.2] * 301) == pytest.approx(300e-6)


def test_startup_time_fails_on_a_garbled_record():
    with pytest.raises(MeasureError):
        startup_time([0, 1e-6], [0.6, float("nan")])
    with pytest.raises(MeasureError):
        startup_time(None, [0.6, 0.6])


# detector state changes
def test_level_crossings_of_a_sine_against_a_fixed_level():
    times = [k * 1e-8 for k in range(1001)]
    values = [0.8 + 0.7 * math.sin(2 * math.pi * 1e6 * t) for t in times]
    crossings = level_crossings(times, values, [0.8] * len(times))
    # the sine starts on the level, so it crosses at 0.5, 1.0, ... 9.5 us and not at its start
    assert len(crossings) == 19
    assert crossings[0] == pytest.approx(0.5e-6, abs=1e-9)
    assert crossings[-1] == pytest.approx(9.5e-6, abs=1e-9)


def test_level_crossings_follow_a_moving_level():
    times = [0.0, 1.0, 2.0, 3.0]
    # a steady node crosses half of a rising supply once
    crossings = level_crossings(times, [0.6, 0.6, 0.6, 0.6], [0.0, 0.4, 0.8, 0.9])
    assert crossings == [pytest.approx(1.5)]


def test_level_crossings_of_each_edge_in_both_directions():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    rising = level_crossings(times, [0.0, 0.0, 1.0, 1.0, 1.0], [0.25] * 5)
    falling = level_crossings(times, [1.0, 1.0, 0.0, 0.0, 0.0], [0.25] * 5)
    assert rising == [pytest.approx(1.25)]
    assert falling == [pytest.approx(1.75)]


def test_level_crossings_through_a_sample_on_the_level():
    times = [0.0, 1.0, 2.0, 3.0]
    assert level_crossings(times, [0.0, 0.5, 1.0, 1.0], [0.5] * 4) == [pytest.approx(1.0)]
    assert level_crossings(times, [0.0, 0.5, 0.0, 0.0], [0.5] * 4) == []


def test_level_crossings_of_a_quiet_record():
    assert level_crossings([0.0, 1.0, 2.0], [0.1, 0.2, 0.1], [0.9] * 3) == []


@pytest.mark.parametrize("times, values, levels", [
    (None, [0.0, 1.0], [0.5, 0.5]),
    ([0.0, 1.0], [0.0, 1.0], None),
    ([0.0, 1.0], [0.0, 1.0], [0.5]),
    ([0.0, 1.0], [0.0, float("nan")], [0.5, 0.5]),
    ([1.0, 0.0], [0.0, 1.0], [0.5, 0.5]),
])
def test_level_crossings_refuse_bad_input(times, values, levels):
    with pytest.raises(MeasureError):
        level_crossings(times, values, levels)


def test_worst_relative_error_reads_only_the_window():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 0.5, 0.84, 0.80, 0.81]
    # 0.84 against 0.82 is 2.44% high; the 0 and 0.5 before the window do not count
    assert worst_relative_error(times, values, 0.82, 2.0) == pytest.approx(0.02 / 0.82)
    assert worst_relative_error(times, values, 0.82, 3.0) == pytest.approx(0.02 / 0.82)


def test_worst_relative_error_takes_the_larger_side_in_either_order():
    times = [0.0, 1.0, 2.0]
    assert worst_relative_error(times, [0.79, 0.83, 0.82], 0.82, 0.0) == pytest.approx(0.03 / 0.82)
    assert worst_relative_error(times, [0.85, 0.81, 0.82], 0.82, 0.0) == pytest.approx(0.03 / 0.82)


@pytest.mark.parametrize("values, reference, start", [
    ([0.8, float("nan")], 0.82, 0.0),
    ([0.8, 0.8], 0.0, 0.0),
    ([0.8, 0.8], None, 0.0),
    ([0.8, 0.8], 0.82, 5.0),
    (None, 0.82, 0.0),
])
def test_worst_relative_error_refuses_bad_input(values, reference, start):
    with pytest.raises(MeasureError):
        worst_relative_error([0.0, 1.0], values, reference, start)


# marked window
def test_marked_span_returns_the_window():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.1, 0.2, 0.3, 0.4, 0.5]
    assert marked_span(times, values, [0, 1, 1, 1, 0]) == ([1.0, 2.0, 3.0], [0.2, 0.3, 0.4])


def test_marked_span_then_settle_time_of_a_recovery():
    times = [k * 1e-7 for k in range(2001)]
    marks = [1 if 100 <= k < 2000 else 0 for k in range(2001)]
    deviations = [0.0 if k < 100 else -0.028 * math.exp(-(k - 100) * 1e-7 / 10e-6) for k in range(2001)]
    span_times, span_values = marked_span(times, deviations, marks)
    # back within 0.1 mV after 10 us * ln(280)
    assert settle_time(span_times, span_values, 0.0, 1e-4, span_times[0]) == pytest.approx(56.3e-6, abs=0.2e-6)


@pytest.mark.parametrize("marks", [
    None,
    [0, 0, 0, 0],
    [0, 1, 0, 0],
    [1, 1, 0, 1],
    [0, 1, 1],
    [0, 2, 1, 0],
    [0, 1, "x", 0],
])
def test_marked_span_refuses_bad_marks(marks):
    with pytest.raises((MeasureError, ValueError)):
        marked_span([0.0, 1.0, 2.0, 3.0], [0.0, 0.0, 0.0, 0.0], marks)


def test_marked_span_refuses_a_garbled_record():
    with pytest.raises(MeasureError):
        marked_span([0.0, 1.0], [0.0, float("nan")], [1, 1])
    with pytest.raises(MeasureError):
        marked_span(None, [0.0, 0.0], [1, 1])


# tap pick
def test_pick_code_nearest_target_either_side():
    assert pick_code({0: 0.590, 1: 0.5995, 2: 0.6010}, 0.600) == 1
    assert pick_code({0: 0.590, 1: 0.6011, 2: 0.5992}, 0.600) == 2


def test_pick_code_does_not_depend_on_order():
    readings = {5: 0.6004, 3: 0.5990, 4: 0.5997}
    assert pick_code(readings, 0.600) == 4
    assert pick_code(dict(reversed(list(readings.items()))), 0.600) == 4


def test_pick_code_refuses_missing_readings():
    with pytest.raises(MeasureError):
        pick_code({}, 0.6)
    with pytest.raises(MeasureError):
        pick_code({0: float("nan")}, 0.6)


# wrdata files
def test_read_columns(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" 1.0 2.0 1.0 3.0\n 2.0 4.0 2.0 5.0\n")
    scale, columns = read_columns(path, ["a", "b"])
    assert scale == [1.0, 2.0]
    assert columns == {"a": [2.0, 4.0], "b": [3.0, 5.0]}


def test_read_columns_refuses_garbled_files(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" 1.0 2.0 1.0\n")
    with pytest.raises(MeasureError):
        read_columns(path, ["a", "b"])
    path.write_text(" 1.0 x 1.0 3.0\n")
    with pytest.raises(MeasureError):
        read_columns(path, ["a", "b"])
    path.write_text("")
    with pytest.raises(MeasureError):
        read_columns(path, ["a"])
    with pytest.raises(MeasureError):
        read_columns(tmp_path / "missing.txt", ["a"])


# loop check
def _recorded_points():
    path = os.path.join(os.path.dirname(__file__), "cases", "operating_points_sf_0c.txt")
    points = {}
    with open(path) as handle:
        for line in handle:
            if line.startswith("#") or not line.strip():
                continue
            tag, name, _, value = line.split()
            points.setdefault(tag, {})[name] = float(value)
    return points


def test_loop_check_passes_the_recorded_regulating_point():
    point = _recorded_points()["regulating"]
    assert loop_regulates(point["va"], point["vs"])


def test_loop_check_rejects_the_recorded_zero_current_point():
    point = _recorded_points()["zero"]
    assert abs(point["vs"] - point["va"]) < LOOP_ERROR_LIMIT
    assert not loop_regulates(point["va"], point["vs"])


def test_loop_check_rejects_a_difference_past_the_limit_either_way():
    assert not loop_regulates(0.68, 0.68 + 1.2 * LOOP_ERROR_LIMIT)
    assert not loop_regulates(0.68, 0.68 - 1.2 * LOOP_ERROR_LIMIT)
    assert loop_regulates(0.68, 0.68 + 0.8 * LOOP_ERROR_LIMIT)
    assert loop_regulates(0.68, 0.68 - 0.8 * LOOP_ERROR_LIMIT)


def test_loop_check_fails_on_missing_or_garbled_readings():
    for va, vs in ((None, 0.68), (0.68, None), (math.nan, 0.68), (0.68, math.inf)):
        with pytest.raises(MeasureError):
            loop_regulates(va, vs)
    with pytest.raises(MeasureError):
        loop_regulates("0.6x8", 0.68)


# supply events
def test_excursion_above_a_bump():
    times = [k * 1e-6 for k in range(1001)]
    values = [0.6 + 0.05 * math.exp(-((t - 400e-6) / 50e-6) ** 2) for t in times]
    assert excursion_above(values, 0.6) == pytest.approx(0.05, rel=1e-3)


def test_excursion_above_ignores_a_fall_below():
    assert excursion_above([0.5, 0.55, 0.603, 0.6], 0.6) == pytest.approx(0.003)
    assert excursion_above([0.5, 0.59, 0.6], 0.6) == 0.0


def test_excursion_above_takes_the_larger_in_either_order():
    assert excursion_above([0.61, 0.62, 0.6], 0.6) == pytest.approx(0.02)
    assert excursion_above([0.62, 0.61, 0.6], 0.6) == pytest.approx(0.02)


@pytest.mark.parametrize("values, final", [
    (None, 0.6),
    ([], 0.6),
    ([0.6, float("nan")], 0.6),
    ([0.6, "0.6x"], 0.6),
    ([0.6, 0.6], None),
])
def test_excursion_above_refuses_bad_records(values, final):
    with pytest.raises(MeasureError):
        excursion_above(values, final)


def ramp_record(error_per_volt, knee=1.45, final=0.6):
    """Vref off by error_per_volt below the knee and exact above it, on a 0 to 1.8 V ramp in 1 mV steps."""
    supplies = [k * 1e-3 for k in range(1801)]
    values = [final + error_per_volt * max(0.0, knee - supply) for supply in supplies]
    return supplies, values


def test_valid_supply_of_a_linear_error():
    # 0.1 V/V below 1.45 V leaves the 0.29 mV band at 1.4471 V
    supplies, values = ramp_record(0.1)
    assert valid_supply(supplies, values, 0.6, 0.29e-3) == pytest.approx(1.447, abs=0.5e-3)


def test_valid_supply_is_the_same_above_or_below():
    supplies, high = ramp_record(0.1)
    _, low = ramp_record(-0.1)
    assert valid_supply(supplies, low, 0.6, 0.29e-3) == pytest.approx(valid_supply(supplies, high, 0.6, 0.29e-3))


def test_valid_supply_takes_the_last_excursion_not_the_largest():
    supplies = [1.0, 1.1, 1.2, 1.3, 1.4, 1.5]
    early_large = [0.6, 0.65, 0.6, 0.6005, 0.6, 0.6]
    early_small = [0.6, 0.6005, 0.6, 0.65, 0.6, 0.6]
    assert valid_supply(supplies, early_large, 0.6, 0.29e-3) == pytest.approx(1.3)
    assert valid_supply(supplies, early_small, 0.6, 0.29e-3) == pytest.approx(1.3)


def test_valid_supply_of_a_record_always_in_band_is_its_first_supply():
    assert valid_supply([1.0, 1.5, 1.8], [0.6, 0.6001, 0.6], 0.6, 0.29e-3) == 1.0


def test_valid_supply_refuses_bad_records():
    with pytest.raises(MeasureError):
        valid_supply([1.0, 1.8], [0.6, 0.61], 0.6, 0.29e-3)
    with pytest.raises(MeasureError):
        valid_supply([1.0, 1.8], [0.6], 0.6, 0.29e-3)
    with pytest.raises(MeasureError):
        valid_supply([1.0, float("nan")], [0.6, 0.6], 0.6, 0.29e-3)
    with pytest.raises(MeasureError):
        valid_supply(None, [0.6, 0.6], 0.6, 0.29e-3)
    with pytest.raises(MeasureError):
        valid_supply([1.0, 1.8], [0.6, 0.6], 0.6, 0)
