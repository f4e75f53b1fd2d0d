#!/usr/bin/env python3
"""Recovery of a pin after a disturbance"""

import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))

from sibvref.measure import MeasureError, marked_span, read_columns, settle_time


def band(text):
    data, _, rest = text.rpartition(":")
    name, _, value = rest.partition("=")
    try:
        tolerance = float(value)
    except ValueError as error:
        raise argparse.ArgumentTypeError(f"expected FILE:NAME=BAND_MV, got {text!r}") from error
    if not data or not name or tolerance <= 0:
        raise argparse.ArgumentTypeError(f"expected FILE:NAME=BAND_MV with a positive band, got {text!r}")
    return data, name, tolerance * 1e-3


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bands", nargs="+", type=band,
                        help="FILE:NAME=BAND_MV: FILE is a wrdata file of the deviation from rest (V) and "
                             "a window mark; print NAME, the time in us from the window's start after "
                             "which the deviation stays within BAND_MV")
    args = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR", ".")

    figures = []
    try:
        for data, name, tolerance in args.bands:
            # read the window that the deck marked
            times, columns = read_columns(os.path.join(folder, data), ["deviation", "window"])
            span_times, deviations = marked_span(times, columns["deviation"], columns["window"])
            print(f"recovery: {data} from {span_times[0] * 1e6:.3f} to {span_times[-1] * 1e6:.3f} us, "
                  f"{len(span_times)} points", file=sys.stderr)

            # time back inside the band, which the window must end inside
            figures.append((name, settle_time(span_times, deviations, 0.0, tolerance, span_times[0])))
    except MeasureError as error:
        print(f"recovery: {error}", file=sys.stderr)
        return 1

    for name, seconds in figures:
        print(f"{name} = {seconds * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
