# -----------------------------------------------------------------------------
# test_model_tb.py  the wake-sample-sleep testbench on known parameter sets
# -----------------------------------------------------------------------------

import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
MODEL = ROOT / "model"


def run_testbench(parameters, build, simulator="icarus"):
    if simulator == "verilator":
        compiled = subprocess.run(
            ["verilator", "--binary", "--timing", "-Wall", "-Wno-UNUSEDPARAM",
             f"-I{parameters}", "--top-module", "makneuron_tb",
             "-Mdir", str(build / "verilator"), "-j", "2",
             str(MODEL / "makneuron.sv"), str(MODEL / "makneuron_tb.sv")],
            capture_output=True, text=True, timeout=300)
        assert compiled.returncode == 0, compiled.stdout + compiled.stderr
        return subprocess.run([str(build / "verilator" / "Vmakneuron_tb")],
                              capture_output=True, text=True, timeout=300)
    binary = build / "makneuron_tb.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-I", str(parameters), "-o", str(binary),
         str(MODEL / "makneuron.sv"), str(MODEL / "makneuron_tb.sv")],
        capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stderr
    return subprocess.run(["vvp", "-n", str(binary)], capture_output=True,
                          text=True, timeout=300)


SIMULATORS = ["icarus", "verilator"]


def summary(output):
    match = re.search(r"worst sample error ([0-9.]+) mV, every window "
                      r"settled within ([0-9.]+) us", output)
    assert match, output
    return float(match.group(1)), float(match.group(2))


# The straight table ends at 1.0 V, so full scale is the slowest window and
# also the largest error at the 4 us sample. It slews from 1 us to 1.4 us
# after EN and then settles as -exp(-x) (0.6 V + 0.3 V x), x in 0.3 us.
def full_scale_error(x):
    return math.exp(-x) * (0.6 + 0.3 * x)


def full_scale_settled_us(tolerance):
    low, high = 0.0, 50.0
    for _ in range(100):
        middle = (low + high) / 2
        if full_scale_error(middle) > tolerance:
            low = middle
        else:
            high = middle
    return 1.4 + 0.3 * low


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_known_wake_gives_known_figures(tmp_path, simulator):
    result = run_testbench(CASES / "linear", tmp_path, simulator)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "makneuron_tb: PASS" in result.stdout
    worst_mv, settled_us = summary(result.stdout)
    assert settled_us == pytest.approx(full_scale_settled_us(1e-3), abs=0.01)
    assert worst_mv == pytest.approx(1e3 * full_scale_error(2.6 / 0.3),
                                     rel=0.05)


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_slow_wake_fails_the_records(tmp_path, simulator):
    result = run_testbench(CASES / "slow", tmp_path, simulator)
    assert result.returncode != 0
    assert "makneuron_tb: FAIL window 0 at 0 A" in result.stdout + result.stderr
    assert "makneuron_tb: PASS" not in result.stdout


def test_missing_parameter_set_fails(tmp_path):
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-I", str(tmp_path), "-o",
         str(tmp_path / "makneuron_tb.vvp"), str(MODEL / "makneuron.sv"),
         str(MODEL / "makneuron_tb.sv")],
        capture_output=True, text=True, timeout=120)
    assert compiled.returncode != 0
    assert "makneuron_params.svh" in compiled.stderr


# -----------------------------------------------------------------------------
# wake shapes, supply shift and dips
# -----------------------------------------------------------------------------

def run_events(parameters, build, simulator):
    sources = [str(MODEL / "makneuron.sv"), str(CASES / "events_tb.sv")]
    if simulator == "verilator":
        compiled = subprocess.run(
            ["verilator", "--binary", "--timing", "-Wall", "-Wno-UNUSEDPARAM",
             f"-I{parameters}", "--top-module", "events_tb",
             "-Mdir", str(build / "verilator"), "-j", "2"] + sources,
            capture_output=True, text=True, timeout=300)
        assert compiled.returncode == 0, compiled.stdout + compiled.stderr
        return subprocess.run([str(build / "verilator" / "Vevents_tb")],
                              capture_output=True, text=True, timeout=120)
    binary = build / "events_tb.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-I", str(parameters), "-o", str(binary)]
        + sources, capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stderr
    return subprocess.run(["vvp", "-n", str(binary)], capture_output=True,
                          text=True, timeout=120)


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_events_follow_their_tables(tmp_path, simulator):
    result = run_events(CASES / "shapes", tmp_path, simulator)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "events_tb: PASS" in result.stdout


# The straight set wakes after 1 us whether the input is held or arrives.
@pytest.mark.parametrize("simulator", SIMULATORS)
def test_events_see_a_wrong_arrival_table(tmp_path, simulator):
    result = run_events(CASES / "linear", tmp_path, simulator)
    assert result.returncode != 0
    assert "events_tb: FAIL arriving wake at 0.6 us" in \
        result.stdout + result.stderr
    assert "events_tb: PASS" not in result.stdout
