#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# copies.py  gain, match and zero of the fan-out copies
# -----------------------------------------------------------------------------

import argparse

import wrdata

TOLERANCE_A = 1e-12
MIN_POINTS  = 5
MIN_COPIES  = 2


def worst(values):
    # largest magnitude, keeping its sign; the first wins a tie
    result = None
    for value in values:
        if result is None or abs(value) > abs(result):
            result = value
    return result


def measure(current, out, copies, zero, lo, hi, levels):
    if not zero < lo < hi:
        raise wrdata.DataError(f"the zero, --lo and --hi currents must "
                               f"rise ({zero:g}, {lo:g}, {hi:g})")
    # a falling sweep is read from its end
    if len(current) > 1 and current[1] < current[0]:
        current, out = current[::-1], out[::-1]
        copies = [copy[::-1] for copy in copies]
    for index in range(1, len(current)):
        if current[index] <= current[index - 1]:
            raise wrdata.DataError(f"the sweep is not monotonic near "
                                   f"{current[index]:g} A")

    def row_at(target):
        for index, value in enumerate(current):
            if abs(value - target) <= TOLERANCE_A:
                return index
        raise wrdata.DataError(f"no data point at {target:g} A")

    # full scale
    top = row_at(hi)
    full = sum(copy[top] for copy in copies) / len(copies)
    if full <= 0:
        raise wrdata.DataError(f"the full-scale copy is {full:g} A, not a "
                               f"sourced current")

    # copy to copy
    deviations = []
    for level in levels:
        row = row_at(level)
        mean = sum(copy[row] for copy in copies) / len(copies)
        deviations += [copy[row] - mean for copy in copies]
    match = worst(deviations)

    # zero input
    row = row_at(zero)
    at_zero = worst(copy[row] for copy in copies)

    # monotonic from zero to full scale
    first, last = row, top
    least_step = min(copy[index + 1] - copy[index]
                     for copy in copies for index in range(first, last))

    # first copy against OUT
    reference = copies[0]
    points = [(out[index], reference[index])
              for index in range(len(current))
              if lo - TOLERANCE_A <= current[index] <= hi + TOLERANCE_A]
    if len(points) < MIN_POINTS:
        raise wrdata.DataError(f"{len(points)} points in range, at least "
                               f"{MIN_POINTS} needed")
    count = len(points)
    mean_v = sum(v for v, _ in points) / count
    mean_i = sum(i for _, i in points) / count
    sxx = sum((v - mean_v) ** 2 for v, _ in points)
    if sxx == 0:
        raise wrdata.DataError("OUT does not move over the range")
    sxy = sum((v - mean_v) * (i - mean_i) for v, i in points)
    slope = sxy / sxx
    span = reference[top] - reference[row_at(lo)]
    if span == 0:
        raise wrdata.DataError("the first copy's span is zero")
    residual = max(abs(i - mean_i - slope * (v - mean_v)) for v, i in points)

    return [("copy_full_ua",          1e6 * full),
            ("copy_match_pct",        100 * match / full),
            ("copy_zero_pct",         100 * at_zero / full),
            ("copy_least_step_na",    1e9 * least_step),
            ("copy_gain_ua_per_v",    1e6 * slope),
            ("copy_nonlinearity_pct", 100 * residual / abs(span))]


def main():
    parser = argparse.ArgumentParser(
        description="Full scale, match, zero, monotonicity, gain and "
                    "linearity of current copies over an input sweep.")
    parser.add_argument("path", nargs="?",
                        help="data file of the sweep, OUT and the copies "
                             "(default $SIGNOFF_DIR/copies.txt)")
    parser.add_argument("--zero", type=float, default=0.0,
                        help="input current of the zero point in A "
                             "(default 0)")
    parser.add_argument("--lo", type=float, default=0.2e-6,
                        help="lowest input current of the gain fit in A "
                             "(default 0.2e-6)")
    parser.add_argument("--hi", type=float, default=2.0e-6,
                        help="full-scale input current in A (default 2.0e-6)")
    parser.add_argument("--levels", type=float, nargs="+",
                        default=[0.2e-6, 1.1e-6, 2.0e-6],
                        help="input currents where the copies are compared "
                             "(default 0.2e-6 1.1e-6 2.0e-6)")
    wrdata.add_log_option(parser)
    args = parser.parse_args()

    try:
        path = args.path or wrdata.default_path("copies.txt")
        names, (current, out, *copies) = wrdata.read(path, None, MIN_POINTS)
        if len(copies) < MIN_COPIES:
            raise wrdata.DataError(f"{path}: {len(copies)} copy columns, at "
                                   f"least {MIN_COPIES} needed")
        figures = measure(current, out, copies, args.zero, args.lo, args.hi,
                          args.levels)
        figures.append(wrdata.transient_ops_figure(path, args.log))
    except wrdata.DataError as error:
        wrdata.fail(error)
    wrdata.report(figures)


if __name__ == "__main__":
    main()
