#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# copy_wake.py  wake of OUT and the fan-out copies
# -----------------------------------------------------------------------------

import argparse

import wrdata
from settle import settling

MIN_POINTS = 3


def measure(names, time, signals, start, group, mid, band_pct, tail_pct):
    if band_pct <= 0:
        raise wrdata.DataError("--band-pct must be positive")
    if not 0 < tail_pct < 100:
        raise wrdata.DataError("--tail-pct must be between 0 and 100")
    if group < 2:
        raise wrdata.DataError("--group must be at least 2")
    if len(signals) % group:
        raise wrdata.DataError(f"{len(signals)} signal columns are not "
                               f"groups of {group}")
    groups = len(signals) // group
    if not 0 <= mid < groups:
        raise wrdata.DataError(f"--mid {mid} is not one of the {groups} "
                               f"groups")
    for index in range(1, len(time)):
        if time[index] <= time[index - 1]:
            raise wrdata.DataError(f"time does not rise at data row "
                                   f"{index + 1}")
    if not time[0] <= start < time[-1]:
        raise wrdata.DataError(f"--start {start:g} s is outside the record "
                               f"({time[0]:g} to {time[-1]:g} s)")

    # full scale: the mean final copy of the instance with the most
    means = [sum(signals[index][-1] for index in range(first + 1,
                                                       first + group))
             / (group - 1) for first in range(0, len(signals), group)]
    full = max(means)
    if full <= 0:
        raise wrdata.DataError(f"the full-scale copy is {full:g} A, not a "
                               f"sourced current")
    copy_band = band_pct / 100 * full

    def timed(index, band):
        try:
            return settling(time, signals[index], start, band, tail_pct)
        except wrdata.DataError as error:
            raise wrdata.DataError(f"{names[index]}: {error}") from None

    # each instance: OUT first, then its copies
    out_times, copy_times, lags = [], [], []
    for first in range(0, len(signals), group):
        out_final = abs(signals[first][-1])
        if out_final == 0:
            raise wrdata.DataError(f"{names[first]}: final value is zero")
        out_time = timed(first, band_pct / 100 * out_final)
        times = [timed(index, copy_band)
                 for index in range(first + 1, first + group)]
        out_times.append(out_time)
        copy_times += times
        lags.append(max(times) - out_time)

    return ([("t_wake_us", 1e6 * out_times[mid])]
            + [("copy_wake_us", 1e6 * value) for value in copy_times]
            + [("copy_lag_us", 1e6 * value) for value in lags])


def main():
    parser = argparse.ArgumentParser(
        description="Wake of OUT and of its current copies, for instances "
                    "recorded as groups of OUT and its copies.")
    parser.add_argument("path", nargs="?",
                        help="data file (default $SIGNOFF_DIR/wake.txt)")
    parser.add_argument("--start", type=float, required=True,
                        help="time of the enable edge in s")
    parser.add_argument("--group", type=int, default=5,
                        help="columns of one instance, OUT and its copies "
                             "(default 5)")
    parser.add_argument("--mid", type=int, default=2,
                        help="instance whose OUT gives t_wake_us, from 0 "
                             "(default 2)")
    parser.add_argument("--band-pct", type=float, default=1.0,
                        help="band in percent of OUT's final value and of "
                             "the full-scale copy (default 1.0)")
    parser.add_argument("--tail-pct", type=float, default=5.0,
                        help="end of the record that must hold within half "
                             "the band, in percent of the record (default 5)")
    args = parser.parse_args()

    try:
        path = args.path or wrdata.default_path("wake.txt")
        names, (time, *signals) = wrdata.read(path, None, MIN_POINTS)
        if names[0] in names[1:]:
            raise wrdata.DataError(f"{path}: {names[0]} repeats in the "
                                   f"header (set wr_singlescale)")
        figures = measure(names[1:], time, signals, args.start, args.group,
                          args.mid, args.band_pct, args.tail_pct)
    except wrdata.DataError as error:
        wrdata.fail(error)
    wrdata.report(figures)


if __name__ == "__main__":
    main()
