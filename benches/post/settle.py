#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# settle.py  settling time of a recorded step
# -----------------------------------------------------------------------------

import argparse

import wrdata

MIN_POINTS = 3


def value_at(time, signal, instant):
    for index in range(len(time) - 1):
        if time[index] <= instant <= time[index + 1]:
            if instant == time[index]:
                return signal[index]
            fraction = ((instant - time[index])
                        / (time[index + 1] - time[index]))
            return signal[index] + fraction * (signal[index + 1]
                                               - signal[index])
    return signal[-1]


def measure(time, signal, start, band_of, band_pct, tail_pct,
            band_min_mv=0.0):
    if band_pct <= 0:
        raise wrdata.DataError("--band-pct must be positive")
    if band_min_mv < 0:
        raise wrdata.DataError("--band-min-mv must not be negative")
    if not 0 < tail_pct < 100:
        raise wrdata.DataError("--tail-pct must be between 0 and 100")
    for index in range(1, len(time)):
        if time[index] < time[index - 1]:
            raise wrdata.DataError(f"time runs backwards at data row "
                                   f"{index + 1}")
    if not time[0] <= start < time[-1]:
        raise wrdata.DataError(f"--start {start:g} s is outside the record "
                               f"({time[0]:g} to {time[-1]:g} s)")

    # band
    final = signal[-1]
    if band_of == "final":
        reference = abs(final)
    else:
        reference = abs(final - value_at(time, signal, start))
        if reference == 0:
            raise wrdata.DataError("step is zero")
    band = max(band_pct / 100 * reference, band_min_mv / 1000)
    if band == 0:
        raise wrdata.DataError("band is zero")

    return settling(time, signal, start, band, tail_pct)


def settling(time, signal, start, band, tail_pct):
    """Time after start at which signal enters the band about its final
    value for good; the last tail_pct of the record must lie within half
    the band."""
    final = signal[-1]

    # steady tail
    tail_start = time[-1] - tail_pct / 100 * (time[-1] - time[0])
    for t, y in zip(time, signal):
        if t >= tail_start and abs(y - final) > band / 2:
            raise wrdata.DataError("not settled by the end of the record")

    # last entry into the band
    last_outside = None
    for index, (t, y) in enumerate(zip(time, signal)):
        if t >= start and abs(y - final) > band:
            last_outside = index
    if last_outside is None:
        return 0.0

    # The first sample after the last excursion is inside the band because
    # the tail check passed, so the crossing of the near edge is bracketed.
    inside = last_outside + 1
    t_out, y_out = time[last_outside], signal[last_outside]
    t_in, y_in = time[inside], signal[inside]
    edge = final + (band if y_out > final else -band)
    fraction = (edge - y_out) / (y_in - y_out)
    return t_out + fraction * (t_in - t_out) - start


def add_band_options(parser, band_min_mv):
    parser.add_argument("--band-pct", type=float, default=1.0,
                        help="band in percent (default 1.0)")
    parser.add_argument("--band-min-mv", type=float, default=band_min_mv,
                        help=f"least band in mV, used where the percentage "
                             f"gives less (default {band_min_mv:g})")
    parser.add_argument("--tail-pct", type=float, default=5.0,
                        help="end of the record that must hold within half "
                             "the band, in percent of the record (default 5)")


def main():
    parser = argparse.ArgumentParser(
        description="Settling time of a step response, for each signal "
                    "column of the table.")
    parser.add_argument("path", nargs="?",
                        help="data file (default $SIGNOFF_DIR/settle.txt)")
    parser.add_argument("--start", type=float, required=True,
                        help="time of the event in s")
    parser.add_argument("--band-of", choices=("final", "step"),
                        default="final",
                        help="band relative to the final value or the step "
                             "(default final)")
    add_band_options(parser, band_min_mv=0.0)
    parser.add_argument("--name", default="t_settle_us",
                        help="figure name (default t_settle_us)")
    args = parser.parse_args()

    # one figure for each signal column, in the order of the table
    try:
        path = args.path or wrdata.default_path("settle.txt")
        names, (time, *signals) = wrdata.read(path, None, MIN_POINTS)
        if names[0] in names[1:]:
            raise wrdata.DataError(f"{path}: {names[0]} repeats in the "
                                   f"header (set wr_singlescale)")
        figures = []
        for name, signal in zip(names[1:], signals):
            try:
                settling = measure(time, signal, args.start, args.band_of,
                                   args.band_pct, args.tail_pct,
                                   args.band_min_mv)
            except wrdata.DataError as error:
                raise wrdata.DataError(f"{name}: {error}") from None
            figures.append((args.name, settling * 1e6))
    except wrdata.DataError as error:
        wrdata.fail(error)
    wrdata.report(figures)


if __name__ == "__main__":
    main()
