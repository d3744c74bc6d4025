#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# speed.py  time of the records against one transistor window
# -----------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

WINDOWS  = re.compile(r"(?m)^makneuron_tb: corner \S+, (\d+) windows of ")
PASSED   = re.compile(r"(?m)^makneuron_tb: PASS$")
ANALYSIS = re.compile(r"(?m)^Total analysis time \(seconds\) = *(\S+) *$")
FALLBACK = "Note: Transient op started"


class SpeedError(Exception):
    pass


# -----------------------------------------------------------------------------
# Readers
# -----------------------------------------------------------------------------

def windows(text, source):
    counts = WINDOWS.findall(text)
    if len(counts) != 1:
        raise SpeedError(f"{source}: {len(counts)} window counts, expected 1")
    count = int(counts[0])
    if count <= 0:
        raise SpeedError(f"{source}: no windows")
    return count


def analysis_seconds(text, source):
    """CPU time of the operating point and the transient, from rusage."""
    if FALLBACK in text:
        raise SpeedError(f"{source}: the operating point fell back to a "
                         f"transient one, so the run has no result")
    times = ANALYSIS.findall(text)
    if len(times) != 1:
        raise SpeedError(f"{source}: {len(times)} analysis times, expected 1")
    try:
        seconds = float(times[0])
    except ValueError:
        raise SpeedError(f"{source}: analysis time {times[0]!r} is not a "
                         f"number") from None
    if not seconds > 0:
        raise SpeedError(f"{source}: analysis time {seconds:g} s")
    return seconds


def read(path):
    try:
        return Path(path).read_text(encoding="ascii", errors="replace")
    except OSError as error:
        raise SpeedError(f"cannot read {path}: {error.strerror}") from None


def read_record(path):
    """(windows, seconds) that the run command wrote beside its log."""
    fields = read(path).split()
    try:
        count, seconds = int(fields[0]), float(fields[1])
    except (IndexError, ValueError):
        raise SpeedError(f"{path}: not a record of windows and seconds") from None
    if len(fields) != 2 or count <= 0 or not seconds > 0:
        raise SpeedError(f"{path}: not a record of windows and seconds")
    return count, seconds


# -----------------------------------------------------------------------------
# Commands
# -----------------------------------------------------------------------------

def run(name, log, command):
    """Run the testbench, print its summary and its windows per second."""
    start = time.perf_counter()
    with open(log, "w") as handle:
        try:
            done = subprocess.run(command, stdout=handle,
                                  stderr=subprocess.STDOUT)
        except OSError as error:
            raise SpeedError(f"{name}: cannot run {command[0]}: "
                             f"{error.strerror}") from None
    seconds = time.perf_counter() - start

    text = read(log)
    for line in text.splitlines():
        if line.startswith("makneuron_tb: "):
            print(f"{name}: {line}")

    # A bench that stops early can leave the simulator with exit status 0,
    # so the PASS line is required too.
    if done.returncode != 0 or not PASSED.search(text):
        raise SpeedError(f"{name}: failed, see {log}")
    count = windows(text, log)
    Path(f"{log}.time").write_text(f"{count} {seconds:.6f}\n")
    print(f"{name}: {count} windows in {seconds:.3f} s, "
          f"{count / seconds:.0f} windows per second")


def compare(transistors, models):
    seconds = analysis_seconds(read(transistors), transistors)
    print(f"transistors: {seconds:.3f} s for one window "
          f"(CPU time of ngspice's analyses, {transistors})")
    for entry in models:
        name, separator, log = entry.partition("=")
        if not separator or not name or not log:
            raise SpeedError(f"{entry!r} is not NAME=LOG")
        count, wall = read_record(f"{log}.time")
        each = wall / count
        print(f"{name}: {each * 1e3:.3f} ms a window "
              f"({count} windows in {wall:.3f} s), "
              f"transistors over model {seconds / each:.0f}")


def main():
    parser = argparse.ArgumentParser(
        description="Wall time of the model's records and the transistors' "
                    "time for one window.")
    commands = parser.add_subparsers(dest="command", required=True)
    timed = commands.add_parser(
        "run", help="run a testbench, require its PASS line and print "
                    "its windows per second")
    timed.add_argument("name", help="simulator, printed before each line")
    timed.add_argument("log", help="log file; LOG.time receives the record")
    timed.add_argument("program", nargs=argparse.REMAINDER,
                       help="-- and the command")
    ratio = commands.add_parser(
        "compare", help="print each simulator's time a window beside the "
                        "transistors'")
    ratio.add_argument("transistors", help="ngspice run log of one window")
    ratio.add_argument("models", nargs="+", metavar="NAME=LOG",
                       help="testbench log whose LOG.time the run command "
                            "wrote")
    args = parser.parse_args()

    try:
        if args.command == "run":
            program = args.program[1:] if args.program[:1] == ["--"] else args.program
            if not program:
                raise SpeedError("no command to run")
            run(args.name, args.log, program)
        else:
            compare(args.transistors, args.models)
    except SpeedError as error:
        print(f"speed.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
