#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# transfer.py  span and nonlinearity of a transfer curve
# -----------------------------------------------------------------------------

import argparse

import wrdata

TOLERANCE_A = 1e-12
MIN_POINTS  = 5


def measure(current, voltage, lo, hi):
    if not lo < hi:
        raise wrdata.DataError(f"--lo {lo:g} must be below --hi {hi:g}")

    # end points
    def point_at(target):
        for i, v in zip(current, voltage):
            if abs(i - target) <= TOLERANCE_A:
                return v
        raise wrdata.DataError(f"no data point at {target:g} A")

    span = point_at(hi) - point_at(lo)
    if span == 0:
        raise wrdata.DataError("span is zero")

    # points in range
    points = [(i, v) for i, v in zip(current, voltage)
              if lo - TOLERANCE_A <= i <= hi + TOLERANCE_A]
    if len(points) < MIN_POINTS:
        raise wrdata.DataError(f"{len(points)} points in range, at least "
                               f"{MIN_POINTS} needed")

    # least-squares line
    count = len(points)
    mean_i = sum(i for i, _ in points) / count
    mean_v = sum(v for _, v in points) / count
    sxx = sum((i - mean_i) ** 2 for i, _ in points)
    sxy = sum((i - mean_i) * (v - mean_v) for i, v in points)
    slope = sxy / sxx
    worst = max(abs(v - mean_v - slope * (i - mean_i)) for i, v in points)

    return [("span_v", span),
            ("nonlinearity_pct", 100 * worst / abs(span))]


def main():
    parser = argparse.ArgumentParser(
        description="Span and nonlinearity of a current-to-voltage transfer.")
    parser.add_argument("path", nargs="?",
                        help="data file (default $SIGNOFF_DIR/transfer.txt)")
    parser.add_argument("--lo", type=float, default=0.2e-6,
                        help="lowest input current in A (default 0.2e-6)")
    parser.add_argument("--hi", type=float, default=2.0e-6,
                        help="highest input current in A (default 2.0e-6)")
    wrdata.add_log_option(parser)
    args = parser.parse_args()

    try:
        path = args.path or wrdata.default_path("transfer.txt")
        _, (current, voltage) = wrdata.read(path, 2, MIN_POINTS)
        figures = measure(current, voltage, args.lo, args.hi)
        figures.append(wrdata.transient_ops_figure(path, args.log))
    except wrdata.DataError as error:
        wrdata.fail(error)
    wrdata.report(figures)


if __name__ == "__main__":
    main()
