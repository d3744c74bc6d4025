#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# window.py  input range where the output follows
# -----------------------------------------------------------------------------

import argparse

import wrdata

MIN_POINTS = 2


def measure(vin, out, tol_mv):
    if tol_mv < 0:
        raise wrdata.DataError("--tol-mv must not be negative")
    direction = 1 if vin[1] > vin[0] else -1
    for index in range(1, len(vin)):
        if (vin[index] - vin[index - 1]) * direction <= 0:
            raise wrdata.DataError(f"input sweep is not monotonic at "
                                   f"data row {index + 1}")

    # longest run within tolerance
    tolerance = tol_mv / 1000
    best = None
    first = None
    for index, (v, y) in enumerate(zip(vin, out)):
        if abs(y - v) > tolerance:
            first = None
            continue
        if first is None:
            first = index
        if best is None or index - first > best[1] - best[0]:
            best = (first, index)
    if best is None:
        raise wrdata.DataError(f"no point within {tol_mv:g} mV")

    lo, hi = sorted((vin[best[0]], vin[best[1]]))
    return [("range_lo_v", lo),
            ("range_hi_v", hi),
            ("range_width_v", hi - lo)]


def main():
    parser = argparse.ArgumentParser(
        description="Longest run of points where the output tracks the "
                    "input.")
    parser.add_argument("path", nargs="?",
                        help="data file (default $SIGNOFF_DIR/range.txt)")
    parser.add_argument("--tol-mv", type=float, default=5.0,
                        help="allowed |out - vin| in mV (default 5)")
    args = parser.parse_args()

    try:
        path = args.path or wrdata.default_path("range.txt")
        _, (vin, out) = wrdata.read(path, 2, MIN_POINTS)
        figures = measure(vin, out, args.tol_mv)
    except wrdata.DataError as error:
        wrdata.fail(error)
    wrdata.report(figures)


if __name__ == "__main__":
    main()
