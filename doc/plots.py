#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plots.py  datasheet plots from the extracted-core benches
# -----------------------------------------------------------------------------

# The PNGs in doc/ are written by make plots, which runs every bench first.

import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "post"))
import wake as wake_post
import wrdata

CORNERS   = ["tt", "ss_cold", "ff_hot"]
LEVELS    = ["0.2u", "1.1u", "2.0u"]
EN_RISE   = 1e-6
AVERAGE   = 100e-9

WAKE_US   = (-0.5, 5.0)
SIZE      = (6.4, 4.2)
WAKE_SIZE = (9.6, 5.6)
DPI       = 100

# instances of the wake bench, their node tags and inputs in uA
WAKE_LEVELS = [("zero", "z", 0.0), ("low", "l", 0.2), ("mid", "m", 1.1), ("high", "h", 2.0)]
WAKE_HEADER = ["time", "v(vddz)"] + [name for level, tag, _ in WAKE_LEVELS
                                     for name in (f"v(en{tag})", f"v(out{tag})", f"idd_{level}",
                                                  f"v(x{level}.vgt)", f"v(x{level}.ready)")]

# table of each bench: file, header, rows, first and last scale value
TABLES = {
    "transfer": ("transfer.txt", ["i-sweep", "v(out)"], 37, 0.2e-6, 2.0e-6),
    "follower": ("follower.txt", ["i-sweep", "v(out)", "v(xdut.vo)"], 37, 0.2e-6, 2.0e-6),
    "wake_levels": ("wake.txt", WAKE_HEADER, 1000, 0.0, 12e-6),
    "loop":     ("loop_{level}.txt", ["frequency", "gain_db", "phase_deg"], 300, 10.0, 1e9),
}


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

class Run:
    def __init__(self, folder):
        self.folder = folder
        self.bench = folder.parent.name
        self.corner = folder.name
        self.command = self._command()
        self.label = self._label()
        self._check_view()

    def _command(self):
        record = Path(f"{self.folder.parents[2]}.log.cmd")
        try:
            command = record.read_text(encoding="ascii").strip()
        except OSError:
            raise wrdata.DataError(f"{record}: no record of the command that made {self.folder}") from None
        if not command.startswith("signoff sim "):
            raise wrdata.DataError(f"{record}: not a signoff sim command")
        return command

    def _label(self):
        path = self.folder / "run.sp"
        try:
            title = path.read_text(encoding="ascii", errors="replace").splitlines()[0]
        except (OSError, IndexError):
            raise wrdata.DataError(f"{path}: no title line") from None
        fields = title.removeprefix("* run at ").split(", ")
        if title == fields[0] or len(fields) < 3:
            raise wrdata.DataError(f"{path}: title does not name the corner: {title!r}")
        process, vdd, temp = fields[:3]
        temp = temp.replace(" C", " °C")
        if process == self.corner:
            return f"{self.corner}, {vdd}, {temp}"
        return f"{self.corner}, {process}, {vdd}, {temp}"

    # The title calls every plot the extracted core, so a schematic run is refused.
    def _check_view(self):
        path = self.folder / "cells.spice"
        try:
            lines = path.read_text(encoding="ascii", errors="replace").splitlines()
        except OSError as error:
            raise wrdata.DataError(f"cannot read {path}: {error.strerror}") from None
        if not any(line.startswith("* ") and line.endswith(", extracted by Magic") for line in lines[:5]):
            raise wrdata.DataError(f"{path}: not an extracted netlist")

    def table(self, **names):
        name, header, rows, first, last = TABLES[self.bench]
        path = self.folder / name.format(**names)
        found, columns = wrdata.read(path, len(header), rows)
        if found != header:
            raise wrdata.DataError(f"{path}: columns {' '.join(found)}, expected {' '.join(header)}")
        scale = columns[0]
        if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
            raise wrdata.DataError(f"{path}: {header[0]} does not rise on every row")
        for value, wanted in ((scale[0], first), (scale[-1], last)):
            if not math.isclose(value, wanted, rel_tol=1e-6, abs_tol=1e-15):
                raise wrdata.DataError(f"{path}: {header[0]} runs from {scale[0]:g} to {scale[-1]:g}, "
                                       f"expected {first:g} to {last:g}")
        return columns


def collect(folders):
    runs = {}
    for folder in folders:
        if not folder.is_dir():
            raise wrdata.DataError(f"{folder}: no such run folder")
        if len(folder.parts) < 4 or folder.parents[1].name != "spec":
            raise wrdata.DataError(f"{folder}: not a run folder of signoff sim (OUT/spec/BENCH/CORNER)")
        run = Run(folder)
        if run.bench not in TABLES:
            raise wrdata.DataError(f"{folder}: bench {run.bench} is not plotted")
        if (run.bench, run.corner) in runs:
            raise wrdata.DataError(f"{folder}: second run of {run.bench} at {run.corner}")
        runs[run.bench, run.corner] = run

    for bench in ["transfer", "follower", "wake_levels"]:
        for corner in CORNERS:
            if (bench, corner) not in runs:
                raise wrdata.DataError(f"no run of {bench} at {corner}")
    if ("loop", "tt") not in runs:
        raise wrdata.DataError("no run of loop at tt")
    return runs


# -----------------------------------------------------------------------------
# Plots
# -----------------------------------------------------------------------------

def corner_plot(runs, bench, draw):
    figure, axes = pyplot.subplots(figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        run = runs[bench, corner]
        x, y = draw(run.table())
        axes.plot(x, y, label=run.label)
    axes.grid(True, alpha=0.3)
    axes.legend()
    return figure, axes


def transfer(runs):
    figure, axes = corner_plot(runs, "transfer", lambda columns: ([1e6 * value for value in columns[0]], columns[1]))
    axes.set_xlabel("IN (µA)")
    axes.set_ylabel("OUT (V)")
    axes.set_title("Transfer, extracted core, tt, ss_cold, ff_hot")
    return figure, [runs["transfer", corner] for corner in CORNERS]


def follower(runs):
    def error(columns):
        current, out, vo = columns
        return [1e6 * value for value in current], [1e3 * (y - v) for y, v in zip(out, vo)]

    figure, axes = corner_plot(runs, "follower", error)
    axes.set_xlabel("IN (µA)")
    axes.set_ylabel("OUT − VO (mV)")
    axes.set_title("Follower error, extracted core, tt, ss_cold, ff_hot")
    return figure, [runs["follower", corner] for corner in CORNERS]


# The supply current rings by a few uA on every time step, so it is drawn
# as the trailing mean over the window of the wake_supply_peak row.
def trailing_average(time, signal):
    total = wake_post.cumulative(time, signal)
    instants = [t for t in time if t >= time[0] + AVERAGE]
    return instants, [wake_post.integral(time, signal, total, t - AVERAGE, t) / AVERAGE
                      for t in instants]


def wake(runs):
    figure, panels = pyplot.subplots(2, len(CORNERS), sharex=True, sharey="row", figsize=WAKE_SIZE, dpi=DPI)
    for column, corner in enumerate(CORNERS):
        run = runs["wake_levels", corner]
        columns = run.table()
        time = [1e6 * (value - EN_RISE) for value in columns[0]]
        out_axes, idd_axes = panels[0][column], panels[1][column]
        for index, (level, tag, current) in enumerate(WAKE_LEVELS):
            out = columns[2 + 5 * index + 1]
            idd = columns[2 + 5 * index + 2]
            label = f"IN = {current:.1f} µA"
            out_axes.plot(time, out, label=label)
            average_time, average = trailing_average(columns[0], idd)
            idd_axes.plot([1e6 * (value - EN_RISE) for value in average_time],
                          [1e6 * value for value in average], label=label)
        out_axes.set_title(run.label, fontsize="medium")
        idd_axes.set_xlabel("time after EN rises (µs)")
        for axes in (out_axes, idd_axes):
            axes.grid(True, alpha=0.3)
            # The view ends at the 5 us limit of the wake rows, as every output is flat after it.
            axes.set_xlim(*WAKE_US)
    panels[0][0].set_ylabel("OUT (V)")
    panels[1][0].set_ylabel("supply current, 100 ns mean (µA)")
    panels[0][0].legend(fontsize="small")
    figure.suptitle("Wake-up at four input levels, extracted core")
    return figure, [runs["wake_levels", corner] for corner in CORNERS]


def loop(runs):
    run = runs["loop", "tt"]
    figure, (gain, phase) = pyplot.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI)
    for level in LEVELS:
        frequency, gain_db, phase_deg = run.table(level=level)
        label = f"IN = {level.removesuffix('u')} µA"
        gain.semilogx(frequency, gain_db, label=label)
        phase.semilogx(frequency, phase_deg, label=label)
    gain.axhline(0, color="black", linewidth=0.6)
    phase.axhline(-180, color="black", linewidth=0.6)
    gain.set_ylabel("gain (dB)")
    phase.set_ylabel("phase (°)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (gain, phase):
        axes.grid(True, which="both", alpha=0.3)
    gain.legend()
    gain.set_title(f"Follower loop gain, extracted core, {run.label}")
    return figure, [run]


PLOTS = {
    "plot_transfer.png": transfer,
    "plot_follower.png": follower,
    "plot_wake.png":     wake,
    "plot_loop.png":     loop,
}


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from bench run folders.")
    parser.add_argument("runs", nargs="+", type=Path, help="run folders, each ending in BENCH/CORNER")
    parser.add_argument("--out", type=Path, default=Path(__file__).parent,
                        help="folder for the PNGs (default the folder of this script)")
    arguments = parser.parse_args()

    # Every table is read before the first PNG is written, so a bad run leaves
    # the old plots in place.
    try:
        runs = collect(arguments.runs)
        figures = {name: draw(runs) for name, draw in PLOTS.items()}
    except wrdata.DataError as error:
        pyplot.close("all")
        wrdata.fail(error)

    for name, (figure, sources) in figures.items():
        path = arguments.out / name
        figure.tight_layout()
        figure.savefig(path, metadata={"Software": None})
        pyplot.close(figure)
        print(path)
        for run in sources:
            print(f"    {run.corner:<8} {run.command}")


if __name__ == "__main__":
    main()
