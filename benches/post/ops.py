#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# ops.py  operating points solved as a transient
# -----------------------------------------------------------------------------

import argparse

import wrdata


def main():
    parser = argparse.ArgumentParser(
        description="Count the operating points of an ngspice run that fell "
                    "back to a transient.")
    parser.add_argument("path", nargs="?",
                        help="ngspice run log (default $SIGNOFF_DIR/run.log)")
    args = parser.parse_args()

    try:
        path = args.path or wrdata.default_path("run.log")
        figures = [("transient_ops", wrdata.transient_ops(path))]
    except wrdata.DataError as error:
        wrdata.fail(error)
    wrdata.report(figures)


if __name__ == "__main__":
    main()
