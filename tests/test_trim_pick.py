"""Tests of the tap pick shared by the trim bench and the screen"""

import pytest

from sibvref.measure import MeasureError, meets_trim_limits, pick_code

CODES = range(16)


def ramp(first=0.5897, step=0.0016):
    return {code: first + step * code for code in CODES}


# known answers
def test_pick_on_a_ramp():
    assert pick_code(ramp(), 0.600, CODES) == 6
    assert pick_code(ramp(), 0.6013, CODES) == 7


def test_pick_below_and_above_the_target():
    readings = ramp()
    readings[9] = 0.6002
    readings[10] = 0.5999
    assert pick_code(readings, 0.600, CODES) == 10
    readings[10] = 0.5997
    assert pick_code(readings, 0.600, CODES) == 9


# ties go to the lower code
def test_tie_takes_the_lower_code():
    readings = {code: 0.59 + 0.002 * code for code in CODES}
    assert pick_code(readings, 0.601, CODES) == 5
    assert pick_code({3: 0.5990, 4: 0.6010}, 0.600) == 3


# targets outside the reach
def test_target_below_the_reach_takes_code_0():
    assert pick_code(ramp(first=0.6050), 0.600, CODES) == 0


def test_target_above_the_reach_takes_code_15():
    assert pick_code(ramp(first=0.5600), 0.600, CODES) == 15


# unequal readings, both orders
def test_unequal_readings_in_both_orders():
    near, far = 0.6003, 0.6011
    assert pick_code({2: near, 3: far}, 0.600) == 2
    assert pick_code({2: far, 3: near}, 0.600) == 3
    readings = {5: 0.6004, 3: 0.5990, 4: 0.5997}
    assert pick_code(readings, 0.600) == 4
    assert pick_code(dict(reversed(list(readings.items()))), 0.600) == 4


# readings that must fail
def test_missing_code_fails():
    readings = ramp()
    del readings[11]
    with pytest.raises(MeasureError):
        pick_code(readings, 0.600, CODES)


def test_extra_code_fails():
    readings = ramp()
    readings[16] = 0.62
    with pytest.raises(MeasureError):
        pick_code(readings, 0.600, CODES)


def test_no_readings_fail():
    with pytest.raises(MeasureError):
        pick_code({}, 0.600)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), float("-inf")])
def test_non_finite_reading_fails(value):
    readings = ramp()
    readings[4] = value
    with pytest.raises(MeasureError):
        pick_code(readings, 0.600, CODES)


@pytest.mark.parametrize("value", ["0.600", None, True, b"0.6", [0.6]])
def test_garbled_reading_fails(value):
    readings = ramp()
    readings[8] = value
    with pytest.raises(MeasureError):
        pick_code(readings, 0.600, CODES)


# Trimmed part against the limits
def test_part_inside_every_limit_passes():
    assert meets_trim_limits(600.2, 24.0, 2.1) == 1


def test_window_edges_pass_and_just_beyond_fails():
    assert meets_trim_limits(598.5, 20.0, 2.0) == 1
    assert meets_trim_limits(601.5, 20.0, 2.0) == 1
    assert meets_trim_limits(598.49, 20.0, 2.0) == 0
    assert meets_trim_limits(601.51, 20.0, 2.0) == 0


def test_each_limit_fails_on_its_own():
    assert meets_trim_limits(600.0, 60.0, 3.0) == 1
    assert meets_trim_limits(600.0, 61.9, 2.0) == 0
    assert meets_trim_limits(600.0, 30.0, 3.05) == 0


def test_a_reading_in_volts_fails():
    # 0.6 V given where millivolts are expected lies far outside the window
    assert meets_trim_limits(0.6, 20.0, 2.0) == 0


@pytest.mark.parametrize("value", [None, "600.0", float("nan"), float("inf"), True])
def test_garbled_figure_fails(value):
    with pytest.raises(MeasureError):
        meets_trim_limits(value, 20.0, 2.0)
    with pytest.raises(MeasureError):
        meets_trim_limits(600.0, value, 2.0)
    with pytest.raises(MeasureError):
        meets_trim_limits(600.0, 20.0, value)


def test_negative_magnitude_fails():
    with pytest.raises(MeasureError):
        meets_trim_limits(600.0, -5.0, 2.0)
