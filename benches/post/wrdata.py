#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# wrdata.py  reader for ngspice wrdata tables
# -----------------------------------------------------------------------------

import math
import os
import sys


class DataError(Exception):
    pass


def default_path(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise DataError("no data file given and SIGNOFF_DIR is not set")
    return os.path.join(folder, name)


def read(path, width, min_rows):
    """Return (names, columns) of a table with exactly width columns.

    A width of None takes the header's, which must name at least two.
    """
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}") from None

    # header
    rows = [(number, line.split()) for number, line in enumerate(lines, 1)
            if line.strip()]
    if not rows:
        raise DataError(f"{path} is empty")
    number, names = rows[0]
    if width is None:
        width = len(names)
        if width < 2:
            raise DataError(f"{path}:{number}: header has {width} names, "
                            f"expected at least 2")
    if len(names) != width:
        raise DataError(f"{path}:{number}: header has {len(names)} names, "
                        f"expected {width}")
    for name in names:
        if _is_number(name):
            raise DataError(f"{path}:{number}: header line missing "
                            f"(set wr_vecnames)")

    # data rows
    columns = [[] for _ in names]
    for number, fields in rows[1:]:
        if len(fields) != width:
            raise DataError(f"{path}:{number}: {len(fields)} columns, "
                            f"expected {width}")
        for column, field in zip(columns, fields):
            try:
                value = float(field)
            except ValueError:
                raise DataError(f"{path}:{number}: not a number: "
                                f"{field!r}") from None
            if not math.isfinite(value):
                raise DataError(f"{path}:{number}: non-finite value: "
                                f"{field!r}")
            column.append(value)

    count = len(columns[0])
    if count < min_rows:
        raise DataError(f"{path}: {count} data rows, at least {min_rows} "
                        f"needed")
    return names, columns


def transient_ops(path):
    """Count the operating points that ngspice fell back to solving as a
    transient in one run log."""
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}") from None
    if not any(line.startswith("Circuit:") for line in lines):
        raise DataError(f"{path} is not an ngspice run log (no Circuit: line)")
    return sum(1 for line in lines
               if line.strip() == "Note: Transient op started")


def add_log_option(parser):
    parser.add_argument("--log",
                        help="ngspice run log whose transient operating "
                             "points are counted (default run.log beside "
                             "the data file)")


def transient_ops_figure(path, log):
    log = log or os.path.join(os.path.dirname(os.path.abspath(path)),
                              "run.log")
    return ("transient_ops", transient_ops(log))


def fail(message):
    script = os.path.basename(sys.argv[0])
    print(f"{script}: {message}", file=sys.stderr)
    sys.exit(1)


def report(figures):
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
