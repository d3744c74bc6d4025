#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# drop.py  nodes above VDD and re-wake after a dropped enable
# -----------------------------------------------------------------------------

import argparse

import settle
import wake
import wrdata

MIN_POINTS = 3


def instance(time, vdd, columns, args):
    en, out, *nodes = columns
    highest = max(max(sample) - supply
                  for *sample, supply in zip(*nodes, vdd))
    start = wake.one_edge("enable", time, en, vdd, args.edges, args.edges)

    # A die whose READY never rose keeps OUT clamped near 0 V, which would
    # read as a quick wake into a band around 0 V.
    if out[-1] < args.min_final_v:
        raise wrdata.DataError(f"OUT ends at {out[-1]:.4g} V, below "
                               f"--min-final-v {args.min_final_v:g} V: "
                               f"the instance did not wake")
    settling, overshoot = wake.wake(time, out, start, args.band_pct,
                                    args.band_min_mv, args.tail_pct)
    return [("over_vdd_v", highest),
            ("t_wake_us", settling * 1e6),
            ("overshoot_mv", overshoot * 1e3)]


def measure(names, columns, args):
    time, vdd, *rest = columns
    wake.check_time(names, time)
    if args.nodes < 1:
        raise wrdata.DataError("--nodes must be 1 or more")
    group = 2 + args.nodes
    if not rest or len(rest) % group:
        raise wrdata.DataError(f"{len(rest)} columns after time and VDD, "
                               f"expected groups of {group} (EN, OUT and "
                               f"{args.nodes} nodes)")
    if args.edges < 1:
        raise wrdata.DataError("--edges must be 1 or more")
    if args.min_final_v < 0:
        raise wrdata.DataError("--min-final-v must not be negative")

    figures = []
    for first in range(0, len(rest), group):
        label = names[2 + first + 1]
        try:
            figures += instance(time, vdd, rest[first:first + group], args)
        except wrdata.DataError as error:
            raise wrdata.DataError(f"{label}: {error}") from None
    return figures


def main():
    parser = argparse.ArgumentParser(
        description="Highest of the probed nodes above VDD over the whole "
                    "record, and the wake from the last enable edge. The "
                    "table holds time, VDD and, for each instance, EN, OUT "
                    "and the nodes (VO, G1 and VGT by default). Overshoot is "
                    "the peak of OUT after that edge less its final value.")
    parser.add_argument("path", nargs="?",
                        help="data file (default $SIGNOFF_DIR/drop.txt)")
    parser.add_argument("--edges", type=int, default=2,
                        help="rising edges of EN in the record; the wake is "
                             "timed from the last (default 2)")
    parser.add_argument("--nodes", type=int, default=3,
                        help="probed nodes after EN and OUT in each "
                             "instance (default 3)")
    parser.add_argument("--min-final-v", type=float, default=0.0,
                        help="least final value of OUT in V, below which "
                             "the instance counts as not woken (default 0)")
    settle.add_band_options(parser, band_min_mv=5.0)
    args = parser.parse_args()

    try:
        path = args.path or wrdata.default_path("drop.txt")
        names, columns = wrdata.read(path, None, MIN_POINTS)
        figures = measure(names, columns, args)
    except wrdata.DataError as error:
        wrdata.fail(error)
    wrdata.report(figures)


if __name__ == "__main__":
    main()
