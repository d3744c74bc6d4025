#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# follower.py  worst error of a voltage follower
# -----------------------------------------------------------------------------

import argparse

import wrdata

TOLERANCE = 1e-12


def measure(scale, out, vin, lo, hi, use_all):
    if not use_all and not lo <= hi:
        raise wrdata.DataError(f"--lo {lo:g} must not exceed --hi {hi:g}")

    worst = None
    for x, y, v in zip(scale, out, vin):
        if not use_all and not lo - TOLERANCE <= x <= hi + TOLERANCE:
            continue
        error = y - v
        if worst is None or abs(error) > abs(worst):
            worst = error
    if worst is None:
        raise wrdata.DataError("no rows in range")
    return [("error_mv", 1000 * worst)]


def main():
    parser = argparse.ArgumentParser(
        description="Largest follower error over a sweep.")
    parser.add_argument("path", nargs="?",
                        help="data file (default $SIGNOFF_DIR/follower.txt)")
    parser.add_argument("--lo", type=float, default=0.2e-6,
                        help="lowest scale value (default 0.2e-6)")
    parser.add_argument("--hi", type=float, default=2.0e-6,
                        help="highest scale value (default 2.0e-6)")
    parser.add_argument("--all", action="store_true",
                        help="use every row and ignore --lo and --hi")
    wrdata.add_log_option(parser)
    args = parser.parse_args()

    try:
        path = args.path or wrdata.default_path("follower.txt")
        _, (scale, out, vin) = wrdata.read(path, 3, 1)
        figures = measure(scale, out, vin, args.lo, args.hi, args.all)
        figures.append(wrdata.transient_ops_figure(path, args.log))
    except wrdata.DataError as error:
        wrdata.fail(error)
    wrdata.report(figures)


if __name__ == "__main__":
    main()
