# -----------------------------------------------------------------------------
# test_speed.py  checks of the records' timing and the window comparison
# -----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
SPEED = ROOT / "model" / "speed.py"
CASES = ROOT / "tests" / "cases" / "speed"

# record.log is the run log of the record bench at tt, from
# signoff sim signoff/makneuron.toml record --corner tt; the other logs are
# the same with one change each.
ANALYSIS_S = 4.77674


def speed(*args):
    return subprocess.run([sys.executable, str(SPEED), *map(str, args)],
                          capture_output=True, text=True, timeout=60)


def timed(tmp_path, *options):
    log = tmp_path / "tb.log"
    result = speed("run", "icarus", log, "--", sys.executable,
                   CASES / "testbench.py", *options)
    return result, log


# -----------------------------------------------------------------------------
# run
# -----------------------------------------------------------------------------

# 400 windows in 0.8 s give 500 a second; the interpreter's start adds a few
# hundredths of a second.
def test_run_gives_windows_per_second(tmp_path):
    result, log = timed(tmp_path, "--windows", 400, "--seconds", 0.8)
    assert result.returncode == 0, result.stderr
    assert "icarus: makneuron_tb: PASS" in result.stdout
    rate = float(result.stdout.split("s, ")[-1].split()[0])
    assert rate == pytest.approx(500, rel=0.12)
    count, seconds = Path(f"{log}.time").read_text().split()
    assert int(count) == 400
    assert float(seconds) == pytest.approx(0.8, abs=0.1)


def test_run_fails_on_exit_status(tmp_path):
    result, log = timed(tmp_path, "--windows", 400, "--status", 1)
    assert result.returncode != 0
    assert "failed" in result.stderr
    assert not Path(f"{log}.time").exists()


def test_run_fails_without_pass_line(tmp_path):
    result, log = timed(tmp_path, "--windows", 400, "--no-pass")
    assert result.returncode != 0
    assert not Path(f"{log}.time").exists()


def test_run_fails_without_window_count(tmp_path):
    result, log = timed(tmp_path)
    assert result.returncode != 0
    assert "0 window counts" in result.stderr


def test_run_fails_on_missing_program(tmp_path):
    result = speed("run", "icarus", tmp_path / "tb.log", "--",
                   tmp_path / "no_simulator")
    assert result.returncode != 0
    assert "cannot run" in result.stderr


# -----------------------------------------------------------------------------
# compare
# -----------------------------------------------------------------------------

def compare(log):
    return speed("compare", CASES / log, f"icarus={CASES / 'icarus.log'}",
                 f"verilator={CASES / 'verilator.log'}")


# 2.0 ms and 0.5 ms a window against the log's 4.77674 s
def test_compare_gives_ratios():
    result = compare("record.log")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].startswith(f"transistors: {ANALYSIS_S:.3f} s")
    assert lines[1].startswith("icarus: 2.000 ms a window")
    assert lines[1].endswith(f"over model {ANALYSIS_S / 2e-3:.0f}")
    assert lines[2].startswith("verilator: 0.500 ms a window")
    assert lines[2].endswith(f"over model {ANALYSIS_S / 0.5e-3:.0f}")


@pytest.mark.parametrize("log, message", [
    ("record_fallback.log", "fell back to a transient"),
    ("record_no_time.log", "0 analysis times"),
    ("record_garbled.log", "not a number"),
    ("record_missing.log", "cannot read"),
])
def test_compare_fails_on_bad_run_log(log, message):
    result = compare(log)
    assert result.returncode != 0
    assert message in result.stderr


def test_compare_fails_on_short_record():
    result = speed("compare", CASES / "record.log",
                   f"icarus={CASES / 'short.log'}")
    assert result.returncode != 0
    assert "not a record" in result.stderr


def test_compare_fails_on_missing_record(tmp_path):
    result = speed("compare", CASES / "record.log",
                   f"icarus={tmp_path / 'icarus.log'}")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
