#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# testbench.py  stand-in for a simulator running the records
# -----------------------------------------------------------------------------

import argparse
import sys
import time

parser = argparse.ArgumentParser()
parser.add_argument("--windows", type=int)
parser.add_argument("--seconds", type=float, default=0.0)
parser.add_argument("--status", type=int, default=0)
parser.add_argument("--no-pass", action="store_true")
args = parser.parse_args()

time.sleep(args.seconds)
if args.windows is not None:
    print(f"makneuron_tb: corner tt, {args.windows} windows of 5.0 us, "
          f"10 held and 10 arriving")
if not args.no_pass:
    print("makneuron_tb: PASS")
sys.exit(args.status)
