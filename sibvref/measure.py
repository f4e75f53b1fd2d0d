"""Measurements of the reference"""

import cmath
import math


class MeasureError(ValueError):
    """A measurement whose input is missing, garbled or out of range."""


def _check_series(xs, ys, least=2):
    if xs is None or ys is None:
        raise MeasureError("missing series")
    xs = [float(x) for x in xs]
    ys = [float(y) for y in ys]
    if len(xs) != len(ys):
        raise MeasureError(f"series lengths differ: {len(xs)} and {len(ys)}")
    if len(xs) < least:
        raise MeasureError(f"need at least {least} points, got {len(xs)}")
    for value in xs + ys:
        if math.isnan(value) or math.isinf(value):
            raise MeasureError("series holds a non-finite value")
    if any(b <= a for a, b in zip(xs, xs[1:])):
        raise MeasureError("abscissa must rise strictly")
    return xs, ys


def box_tc_ppm(temps, values):
    """Box-method TC: (max - min) / (mean * temperature span), in ppm/C."""
    temps, values = _check_series(temps, values)
    mean = sum(values) / len(values)
    if mean <= 0:
        raise MeasureError("box TC needs a positive output")
    return (max(values) - min(values)) / (mean * (temps[-1] - temps[0])) * 1e6


def two_point_error_c(temps, ratios, low=-40.0, high=125.0):
    """Worst temperature error of a ratio (VBE/Vref) after a two-point fit at low and high."""
    temps, ratios = _check_series(temps, ratios)
    try:
        first = temps.index(float(low))
        last = temps.index(float(high))
    except ValueError as error:
        raise MeasureError(f"fit points {low} and {high} C must be in the sweep") from error
    slope = (ratios[last] - ratios[first]) / (temps[last] - temps[first])
    if slope == 0:
        raise MeasureError("ratio does not move with temperature")
    worst = 0.0
    for temp, ratio in zip(temps, ratios):
        estimate = temps[first] + (ratio - ratios[first]) / slope
        worst = max(worst, abs(estimate - temp))
    return worst


def tian_loop_gain(voltage_return, current_return):
    """Loop gain from the two injections: T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    return (voltage_return * current_return - 1) / (voltage_return + current_return + 2)


def phase_margin(freqs, gains):
    """Unity-gain frequency and phase margin of a loop gain T(f) whose low-frequency phase is near 0.

    Returns (unity_hz, margin_deg); raises if |T| never crosses 1 or starts below it."""
    if freqs is None or gains is None:
        raise MeasureError("missing loop gain")
    freqs = [float(f) for f in freqs]
    gains = [complex(g) for g in gains]
    if len(freqs) != len(gains) or len(freqs) < 2:
        raise MeasureError("loop gain needs matching frequency and gain lists")
    if any(b <= a for a, b in zip(freqs, freqs[1:])):
        raise MeasureError("frequencies must rise strictly")
    if any(cmath.isnan(g) or cmath.isinf(g) for g in gains):
        raise MeasureError("loop gain holds a non-finite value")
    if abs(gains[0]) <= 1:
        raise MeasureError("loop gain starts below unity")
    if abs(cmath.phase(gains[0])) > math.pi / 2:
        raise MeasureError("low-frequency loop gain is not positive: feedback sign is wrong")

    # unwrap the phase from the first point
    phases = [math.degrees(cmath.phase(gains[0]))]
    for gain in gains[1:]:
        step = math.degrees(cmath.phase(gain)) - phases[-1]
        step -= 360 * round(step / 360)
        phases.append(phases[-1] + step)

    for index in range(1, len(freqs)):
        before, after = abs(gains[index - 1]), abs(gains[index])
        if before > 1 >= after:
            share = (math.log10(before)) / (math.log10(before) - math.log10(after))
            log_f = math.log10(freqs[index - 1]) + share * (math.log10(freqs[index]) - math.log10(freqs[index - 1]))
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            return 10 ** log_f, 180.0 + phase
    raise MeasureError("loop gain never falls to unity in the sweep")


def gain_db_at(freqs, gains, target):
    """|T| in dB at a frequency, interpolated on a log axis."""
    freqs = [float(f) for f in freqs]
    if not freqs or not freqs[0] <= target <= freqs[-1]:
        raise MeasureError(f"{target} Hz is outside the sweep")
    for index in range(1, len(freqs)):
        if freqs[index] >= target:
            low, high = freqs[index - 1], freqs[index]
            share = 0.0 if high == low else (math.log10(target) - math.log10(low)) / (math.log10(high) - math.log10(low))
            first = 20 * math.log10(abs(complex(gains[index - 1])))
            second = 20 * math.log10(abs(complex(gains[index])))
            return first + share * (second - first)
    raise MeasureError("unreachable")


def settle_time(times, values, final, tolerance, start=0.0):
    """Time from start after which the value stays within tolerance of final for the rest of the record."""
    times, values = _check_series(times, values)
    if tolerance <= 0:
        raise MeasureError("tolerance must be positive")
    if abs(values[-1] - final) > tolerance:
        raise MeasureError("the record ends outside the band: it never settles")
    last_out = None
    for time, value in zip(times, values):
        if abs(value - final) > tolerance:
            last_out = time
    if last_out is None:
        return 0.0
    return max(0.0, last_out - start)


def marked_span(times, values, marks):
    """The part of a record whose mark is 1, which must be one unbroken run of samples.

    Marks are 0 or 1 (a window that a deck wrote beside its signal). Returns (times, values)."""
    times, values = _check_series(times, values)
    if marks is None:
        raise MeasureError("missing marks")
    marks = [float(mark) for mark in marks]
    if len(marks) != len(times):
        raise MeasureError(f"{len(marks)} marks for {len(times)} samples")
    if any(mark not in (0.0, 1.0) for mark in marks):
        raise MeasureError("marks must be 0 or 1")
    inside = [index for index, mark in enumerate(marks) if mark == 1.0]
    if len(inside) < 2:
        raise MeasureError("the marked window holds fewer than two samples")
    if inside[-1] - inside[0] + 1 != len(inside):
        raise MeasureError("the marked window is broken")
    first, last = inside[0], inside[-1] + 1
    return times[first:last], values[first:last]


def startup_time(times, values, band=0.01, low=0.3, high=0.9):
    """Time after which Vref stays within band (a share) of its final value.

    A run whose final value lies outside low to high volts never started, so its settling time
    is at least the whole record, and the record's length is returned."""
    times, values = _check_series(times, values)
    final = values[-1]
    if not low < final < high:
        return times[-1] - times[0]
    return settle_time(times, values, final, band * final, times[0])


def _check_record(values, final):
    if values is None or final is None:
        raise MeasureError("missing record or final value")
    try:
        values = [float(value) for value in values]
        final = float(final)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"garbled record: {error}") from error
    if not values:
        raise MeasureError("empty record")
    if any(math.isnan(value) or math.isinf(value) for value in values + [final]):
        raise MeasureError("record holds a non-finite value")
    return values, final


def excursion_above(values, final):
    """Largest rise of a record above its final value, or 0 where it never rises above it."""
    values, final = _check_record(values, final)
    return max(0.0, max(values) - final)


def level_crossings(times, values, levels):
    """Times at which a record crosses a level that may move with time (half the supply, say).

    Each crossing is interpolated between the two samples around it. A sample that sits exactly
    on the level belongs to the side that it left."""
    times, values = _check_series(times, values)
    _, levels = _check_series(times, levels)
    crossings = []
    side = None
    for index, (value, level) in enumerate(zip(values, levels)):
        if value == level:
            continue
        above = value > level
        if side is not None and above != side:
            before = index - 1
            while values[before] == levels[before]:
                before -= 1
            gap_before = values[before] - levels[before]
            gap_after = value - level
            share = gap_before / (gap_before - gap_after)
            crossings.append(times[before] + share * (times[index] - times[before]))
        side = above
    return crossings


def worst_relative_error(times, values, reference, start):
    """Largest |value - reference| / |reference| of a record from time start to its end."""
    times, values = _check_series(times, values)
    values, reference = _check_record(values, reference)
    if reference == 0:
        raise MeasureError("a relative error needs a reference other than zero")
    if not times[0] <= start <= times[-1]:
        raise MeasureError(f"start {start} lies outside the record")
    window = [value for time, value in zip(times, values) if time >= start]
    return max(abs(value - reference) for value in window) / abs(reference)


def valid_supply(supplies, values, final, tolerance):
    """Supply at the last sample whose value lies outside tolerance of final.

    On a rising supply the value stays within the band from this supply on. A record that never
    leaves the band gives its first supply, and one that ends outside the band is refused."""
    values, final = _check_record(values, final)
    supplies, _ = _check_record(supplies, 0.0)
    if len(supplies) != len(values):
        raise MeasureError(f"{len(supplies)} supplies for {len(values)} values")
    if tolerance <= 0:
        raise MeasureError("tolerance must be positive")
    if abs(values[-1] - final) > tolerance:
        raise MeasureError("the record ends outside the band")
    outside = [supply for supply, value in zip(supplies, values) if abs(value - final) > tolerance]
    return outside[-1] if outside else supplies[0]


# Loop check: the amplifier's inputs agree and Q1 conducts. A zero-current point has va
# and vs both near 0 V and equal, so the difference alone does not catch it.
LOOP_ERROR_LIMIT = 5e-3
DIODE_FLOOR = 0.3


def loop_regulates(va, vs, limit=LOOP_ERROR_LIMIT, floor=DIODE_FLOOR):
    """True where the reference loop regulates: |vs - va| within limit and va above floor (volts)."""
    if va is None or vs is None:
        raise MeasureError("missing va or vs")
    try:
        va, vs = float(va), float(vs)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"garbled va or vs: {error}") from error
    if math.isnan(va) or math.isnan(vs) or math.isinf(va) or math.isinf(vs):
        raise MeasureError("va or vs is not finite")
    return abs(vs - va) <= limit and va >= floor


def pick_code(vrefs, target, codes=None):
    """Trim code whose Vref reading is nearest the target; on a tie the lower code wins.

    A target outside the codes' reach gets the end code nearest it. Where codes is given, the
    readings must cover exactly those codes."""
    if not vrefs:
        raise MeasureError("no codes to pick from")
    if codes is not None and set(vrefs) != set(codes):
        missing = sorted(set(codes) - set(vrefs))
        extra = sorted(set(vrefs) - set(codes), key=str)
        raise MeasureError(f"readings do not match the codes: missing {missing}, extra {extra}")
    readings = {}
    for code, value in vrefs.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise MeasureError(f"code {code} has a garbled reading: {value!r}")
        if math.isnan(value) or math.isinf(value):
            raise MeasureError(f"code {code} has no finite reading")
        readings[code] = float(value)
    best = None
    for code in sorted(readings):
        if best is None or abs(readings[code] - target) < abs(readings[best] - target):
            best = code
    return best


# Limits that a trimmed part meets together: the window about 600 mV at 27 C, the box TC
# and the temperature error after a two-point fit
TRIM_WINDOW_MV = (598.5, 601.5)
TC_LIMIT_PPM = 60.0
TEMP_ERROR_LIMIT_C = 3.0


def meets_trim_limits(vref_mv, tc_ppm, error_c):
    """1 where a trimmed part lies in the Vref window and meets the TC and temperature-error limits, else 0."""
    values = []
    for name, value in (("vref_mv", vref_mv), ("tc_ppm", tc_ppm), ("error_c", error_c)):
        if value is None or isinstance(value, bool) or not isinstance(value, (int, float)):
            raise MeasureError(f"{name} is missing or garbled: {value!r}")
        if math.isnan(value) or math.isinf(value):
            raise MeasureError(f"{name} is not finite")
        values.append(float(value))
    vref_mv, tc_ppm, error_c = values
    if tc_ppm < 0 or error_c < 0:
        raise MeasureError("TC and temperature error are magnitudes and cannot be negative")
    low, high = TRIM_WINDOW_MV
    inside = low <= vref_mv <= high and tc_ppm <= TC_LIMIT_PPM and error_c <= TEMP_ERROR_LIMIT_C
    return 1 if inside else 0


def read_columns(path, names):
    """Read an ngspice wrdata file: pairs of (scale, value) columns, one pair for each name."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not lines:
        raise MeasureError(f"{path} is empty")
    width = 2 * len(names)
    columns = {name: [] for name in names}
    scale = []
    for number, fields in enumerate(lines, 1):
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: expected {width} fields, got {len(fields)}")
        try:
            numbers = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        scale.append(numbers[0])
        for index, name in enumerate(names):
            columns[name].append(numbers[2 * index + 1])
    return scale, columns
