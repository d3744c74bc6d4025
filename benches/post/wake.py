#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# wake.py  wake time, overshoot, supply peak and energy
# -----------------------------------------------------------------------------

import argparse
import bisect

import settle
import wrdata

MIN_POINTS = 3
GROUP      = ("en", "out", "idd", "vgt", "ready")


# -----------------------------------------------------------------------------
# Waveform helpers
# -----------------------------------------------------------------------------

def rising_edges(time, signal, vdd):
    """Times where signal rises through half the supply."""
    edges = []
    for index in range(1, len(time)):
        before = signal[index - 1] - vdd[index - 1] / 2
        after = signal[index] - vdd[index] / 2
        if before < 0 <= after:
            fraction = -before / (after - before)
            edges.append(time[index - 1]
                         + fraction * (time[index] - time[index - 1]))
    return edges


def one_edge(name, time, signal, vdd, count, which):
    edges = rising_edges(time, signal, vdd)
    if len(edges) != count:
        raise wrdata.DataError(f"{name}: {len(edges)} rising edges, "
                               f"expected {count}")
    return edges[which - 1]


def cumulative(time, signal):
    """Trapezoidal integral of signal from the first sample."""
    total = [0.0]
    for index in range(1, len(time)):
        total.append(total[-1] + (time[index] - time[index - 1])
                     * (signal[index] + signal[index - 1]) / 2)
    return total


def integral_to(time, signal, total, instant):
    """Integral up to any instant inside the record, exact for the
    piecewise-linear signal."""
    index = max(0, bisect.bisect_right(time, instant) - 1)
    if index == len(time) - 1:
        return total[-1]
    value = settle.value_at(time, signal, instant)
    return total[index] + (instant - time[index]) * (signal[index]
                                                     + value) / 2


def integral(time, signal, total, start, stop):
    if not time[0] <= start <= stop <= time[-1]:
        raise wrdata.DataError(f"{start:g} to {stop:g} s is outside the "
                               f"record ({time[0]:g} to {time[-1]:g} s)")
    return (integral_to(time, signal, total, stop)
            - integral_to(time, signal, total, start))


def peak_average(time, signal, start, length):
    """Highest mean of signal over any window of the given length that
    starts at or after start."""
    if time[-1] - start < length:
        raise wrdata.DataError(f"record ends less than {length:g} s after "
                               f"{start:g} s")
    total = cumulative(time, signal)
    stop = time[-1] - length
    beginnings = {start, stop}
    beginnings.update(t for t in time if start <= t <= stop)
    beginnings.update(t - length for t in time if start <= t - length <= stop)
    return max(integral(time, signal, total, t, t + length)
               for t in beginnings) / length


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def check_time(names, time):
    if names[0] in names[1:]:
        raise wrdata.DataError(f"{names[0]} repeats in the header (set "
                               f"wr_singlescale)")
    for index in range(1, len(time)):
        if time[index] < time[index - 1]:
            raise wrdata.DataError(f"time runs backwards at data row "
                                   f"{index + 1}")


def wake(time, out, start, band_pct, band_min_mv, tail_pct):
    """Wake time in s and the peak of out after start above its final
    value in V. The last sample is taken as final."""
    settling = settle.measure(time, out, start, "final", band_pct, tail_pct,
                              band_min_mv)
    first = bisect.bisect_left(time, start)
    peak = max([settle.value_at(time, out, start)] + out[first:])
    return settling, peak - out[-1]


def level(time, vdd, columns, args):
    en, out, idd, vgt, ready = columns
    start = one_edge("enable", time, en, vdd, 1, 1)
    settling, overshoot = wake(time, out, start, args.band_pct,
                               args.band_min_mv, args.tail_pct)

    # supply current, peak of the moving mean over the settled mean
    settled = (integral(time, idd, cumulative(time, idd),
                        time[-1] - args.settled, time[-1]) / args.settled)
    if settled <= 0:
        raise wrdata.DataError("settled supply current is not positive")
    peak = peak_average(time, idd, start, args.average)

    # VGT at the ready edge
    # A READY that is already high when EN rises counts as asserted at the
    # enable edge, because it would release the mirror with VGT at rest.
    edges = [t for t in rising_edges(time, ready, vdd) if t >= start]
    if settle.value_at(time, ready, start) >= (settle.value_at(time, vdd,
                                                               start) / 2):
        asserted = start
    elif edges:
        asserted = edges[0]
    else:
        raise wrdata.DataError("ready never rises after the enable edge")
    if vgt[-1] <= 0:
        raise wrdata.DataError("final VGT is not positive")
    ready_ratio = settle.value_at(time, vgt, asserted) / vgt[-1]

    # energy from the enable edge to the wake point
    power = [v * i for v, i in zip(vdd, idd)]
    total = cumulative(time, power)
    energy = integral(time, power, total, start, start + settling)
    window = integral(time, power, total, start, start + args.window)

    return ([("t_wake_us", settling * 1e6),
             ("overshoot_mv", overshoot * 1e3),
             ("idd_peak_ratio", peak / settled),
             ("vgt_ready_ratio", ready_ratio),
             ("energy_pj", energy * 1e12)],
            window * 1e12)


def measure(names, columns, args):
    time, vdd, *rest = columns
    check_time(names, time)
    if not rest or len(rest) % len(GROUP):
        raise wrdata.DataError(f"{len(rest)} columns after time and VDD, "
                               f"expected groups of {len(GROUP)} "
                               f"({', '.join(GROUP)})")
    count = len(rest) // len(GROUP)
    if not 1 <= args.window_group <= count:
        raise wrdata.DataError(f"--window-group {args.window_group} is not "
                               f"one of the {count} groups")
    for name, value in (("--average", args.average),
                        ("--settled", args.settled),
                        ("--window", args.window)):
        if value <= 0:
            raise wrdata.DataError(f"{name} must be positive")

    figures = []
    energies = []
    for group in range(count):
        first = len(GROUP) * group
        label = names[2 + first + 1]
        try:
            values, window = level(time, vdd, rest[first:first + len(GROUP)],
                                   args)
        except wrdata.DataError as error:
            raise wrdata.DataError(f"{label}: {error}") from None
        figures += values
        energies.append(values[-1][1])
        if group + 1 == args.window_group:
            window_energy = window
    figures.append(("sample_energy_pj", max(energies)))
    figures.append(("window_energy_pj", window_energy))
    return figures


def main():
    parser = argparse.ArgumentParser(
        description="Wake figures of one or more instances that are enabled "
                    "once. The table holds time, VDD and, for each instance, "
                    "EN, OUT, supply current (positive from VDD), VGT and "
                    "READY. Overshoot is the peak of OUT after the enable "
                    "edge less its final value, so a positive value passes "
                    "the final value.")
    parser.add_argument("path", nargs="?",
                        help="data file (default $SIGNOFF_DIR/wake.txt)")
    settle.add_band_options(parser, band_min_mv=5.0)
    parser.add_argument("--average", type=float, default=100e-9,
                        help="moving mean of the supply current in s "
                             "(default 100e-9)")
    parser.add_argument("--settled", type=float, default=1e-6,
                        help="end of the record whose mean supply current "
                             "is the settled one, in s (default 1e-6)")
    parser.add_argument("--window", type=float, default=5e-6,
                        help="energy window from the enable edge in s "
                             "(default 5e-6)")
    parser.add_argument("--window-group", type=int, default=1,
                        help="instance whose window energy is printed, "
                             "counted from 1 (default 1)")
    args = parser.parse_args()

    try:
        path = args.path or wrdata.default_path("wake.txt")
        names, columns = wrdata.read(path, None, MIN_POINTS)
        figures = measure(names, columns, args)
    except wrdata.DataError as error:
        wrdata.fail(error)
    wrdata.report(figures)


if __name__ == "__main__":
    main()
