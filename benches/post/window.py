#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# window.py  follower input range from a forced-input sweep
# -----------------------------------------------------------------------------

import argparse

import wrdata

MIN_POINTS = 3


def linear(x0, y0, x1, y1, x):
    return y0 + (x - x0) / (x1 - x0) * (y1 - y0)


def measure(vin, out, tail, tol_mv, tail_pct):
    if tol_mv < 0:
        raise wrdata.DataError("--tol-mv must not be negative")
    if not 0 < tail_pct < 100:
        raise wrdata.DataError("--tail-pct must be between 0 and 100")
    direction = 1 if vin[1] > vin[0] else -1
    for index in range(1, len(vin)):
        if (vin[index] - vin[index - 1]) * direction <= 0:
            raise wrdata.DataError(f"input sweep is not monotonic at "
                                   f"data row {index + 1}")
    if direction < 0:
        vin, out, tail = vin[::-1], out[::-1], tail[::-1]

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
    track_lo, track_hi = vin[best[0]], vin[best[1]]

    # tail current at the middle of the run
    middle = (track_lo + track_hi) / 2
    above = next(index for index, v in enumerate(vin) if v >= middle)
    if vin[above] == middle:
        reference = tail[above]
    else:
        reference = linear(vin[above - 1], tail[above - 1],
                           vin[above], tail[above], middle)
    if reference <= 0:
        raise wrdata.DataError("tail current at mid-range is not positive")

    # first fall below the tail limit, going down from the middle
    level = tail_pct / 100 * reference
    lower = None
    for index in range(above, 0, -1):
        if tail[index - 1] < level <= tail[index]:
            lower = linear(tail[index - 1], vin[index - 1],
                           tail[index], vin[index], level)
            break
    if lower is None:
        raise wrdata.DataError(f"tail current stays above {tail_pct:g} % "
                               f"of mid-range below {middle:g} V")

    return [("range_lo_v", lower),
            ("range_hi_v", track_hi),
            ("range_width_v", track_hi - lower),
            ("track_lo_v", track_lo),
            ("tail_mid_ua", reference * 1e6)]


def main():
    parser = argparse.ArgumentParser(
        description="Input range of a follower: where its tail current "
                    "holds and where its output tracks the input.")
    parser.add_argument("path", nargs="?",
                        help="data file of input, output and tail current "
                             "(default $SIGNOFF_DIR/range.txt)")
    parser.add_argument("--tol-mv", type=float, default=5.0,
                        help="allowed |out - vin| in mV (default 5)")
    parser.add_argument("--tail-pct", type=float, default=90.0,
                        help="lower limit where the tail current falls to "
                             "this percentage of mid-range (default 90)")
    args = parser.parse_args()

    try:
        path = args.path or wrdata.default_path("range.txt")
        _, (vin, out, tail) = wrdata.read(path, 3, MIN_POINTS)
        figures = measure(vin, out, tail, args.tol_mv, args.tail_pct)
    except wrdata.DataError as error:
        wrdata.fail(error)
    wrdata.report(figures)


if __name__ == "__main__":
    main()
