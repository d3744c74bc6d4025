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
SAMPLE_US  = 2.46


def summary(output):
    counts = re.search(r"corner \S+, 1000 windows of 5.0 us, (\d+) held and "
                       r"(\d+) arriving", output)
    sample = re.search(r"worst error at the ([0-9.]+) us sample ([0-9.]+) % "
                       r"of the table value", output)
    settle = re.search(r"every window within 1.0 mV of the table value after "
                       r"([0-9.]+) us", output)
    assert counts and sample and settle, output
    return (int(counts.group(1)), int(counts.group(2)), float(sample.group(1)),
            float(sample.group(2)), float(settle.group(1)))


# The testbench's generator, step for step: a pattern draw for each window,
# then a level draw except at windows 0 and 1 of each hundred.
def held_windows(seed=1, windows=1000):
    held = 0
    for window in range(windows):
        seed = (seed * 1664525 + 1013904223) % 2**32
        held += seed >= 2**31
        if window % 100 > 1:
            seed = (seed * 1664525 + 1013904223) % 2**32
    return held


def failure(result):
    assert result.returncode != 0
    assert "makneuron_tb: PASS" not in result.stdout
    return result.stdout + result.stderr


# The straight set moves every window by the step response from rest of a
# critically damped pair with a natural time of 0.2 us after a delay of 1 us,
# so every window is off its table value by the fraction (1 + x) exp(-x),
# x being the time after the delay over 0.2 us. The table ends at 1.0 V, so
# full scale is the slowest window to reach 1 mV.
def step_fraction(x):
    return (1 + x) * math.exp(-x)


def settled_us(move, tolerance, delay_us=1.0, natural_us=0.2):
    low, high = 0.0, 50.0
    for _ in range(100):
        middle = (low + high) / 2
        if move * step_fraction(middle) > tolerance:
            low = middle
        else:
            high = middle
    return delay_us + natural_us * low


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_known_wake_gives_known_figures(tmp_path, simulator):
    result = run_testbench(CASES / "linear", tmp_path, simulator)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "makneuron_tb: PASS" in result.stdout
    held, arriving, sample_us, worst_pct, settled = summary(result.stdout)
    assert (held, arriving) == (held_windows(), 1000 - held_windows())
    assert sample_us == SAMPLE_US

    # the sample may read OUT as it stood one 5 ns model step earlier
    low  = 100 * step_fraction((SAMPLE_US - 1.0) / 0.2)
    high = 100 * step_fraction((SAMPLE_US - 0.005 - 1.0) / 0.2)
    assert low - 0.001 <= worst_pct <= high + 0.001
    assert settled == pytest.approx(settled_us(1.0, 1e-3), abs=0.01)


# At zero input (0.5 V) 29 mV off at the sample against 5 mV of band and
# 15 mV of model accuracy, though settled to 1 mV by 3.95 us
@pytest.mark.parametrize("simulator", SIMULATORS)
def test_slow_wake_fails_at_the_sample(tmp_path, simulator):
    off = 0.5 * step_fraction((SAMPLE_US - 1.0) / 0.32)
    assert 0.025 < off and settled_us(1.0, 1e-3, natural_us=0.32) < 4.5
    output = failure(run_testbench(CASES / "slow", tmp_path, simulator))
    assert "makneuron_tb: FAIL window 0 at 0 A" in output
    assert "at the sample" in output


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_wake_that_never_ends_fails(tmp_path, simulator):
    output = failure(run_testbench(CASES / "stuck", tmp_path, simulator))
    assert "makneuron_tb: FAIL window 0 at 0 A" in output
    assert "OUT 0 V at the sample" in output


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_corner_without_sample_time_fails(tmp_path, simulator):
    output = failure(run_testbench(CASES / "nocorner", tmp_path, simulator))
    assert "makneuron_tb: FAIL no sample time for corner nocorner" in output


def test_pattern_has_both_kinds():
    assert 400 < held_windows() < 600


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


# This set wakes after 1 us whether the input is held or arrives.
@pytest.mark.parametrize("simulator", SIMULATORS)
def test_events_see_a_wrong_arrival_table(tmp_path, simulator):
    result = run_events(CASES / "same_arrival", tmp_path, simulator)
    assert result.returncode != 0
    assert "events_tb: FAIL arriving wake at 0.6 us" in \
        result.stdout + result.stderr
    assert "events_tb: PASS" not in result.stdout
