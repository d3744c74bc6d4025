# -----------------------------------------------------------------------------
# test_post_fanout.py  checks of the fan-out post scripts
# -----------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from test_post import BAD_FILES, assert_fails, check_bad_file, \
    check_missing_file, figures, ngspice_log, run, write_table

CASES = Path(__file__).resolve().parent / "cases" / "fanout"

UA = 1e-6
NA = 1e-9


# -----------------------------------------------------------------------------
# copies.py
# -----------------------------------------------------------------------------

# OUT rises 0.2 V for each uA from 0.45 V, and the copies carry 2.5 uA/V of
# it, so the mean copy runs from 0 to 1.0 uA. Gains of 1 + error and offsets
# that both sum to zero keep the mean exact: at 2.0 uA the copies stand
# 20, -30, 20 and -10 nA from it, and at zero input at the offsets.

GAIN    = 2.5e-6
ERRORS  = (0.01, -0.02, 0.0, 0.01)
OFFSETS = (10 * NA, -10 * NA, 20 * NA, -20 * NA)


def copies_table(path, errors=ERRORS, offsets=OFFSETS, sign=1.0,
                 kink=0.0, dip=None, step=0.1):
    count = round(2.0 / step)
    rows = []
    for index in range(count + 1):
        current = round(index * step, 6) * UA
        out = 0.45 + 0.2 * current / UA
        base = GAIN * (out - 0.45)
        copies = [sign * ((1 + error) * base + offset)
                  for error, offset in zip(errors, offsets)]
        if abs(current - 1.1 * UA) < 1e-12:
            copies[0] += kink
        if dip is not None and abs(current - dip[0]) < 1e-12:
            copies[dip[1]] -= dip[2]
        rows.append((current, out, *copies))
    ngspice_log(path.parent / "run.log")
    names = ["i-sweep", "v(out)"] + [f"i(vcopy{index})"
                                     for index in range(len(errors))]
    return write_table(path, names, rows)


def test_copies_known_answers(tmp_path):
    values = figures(run("copies.py", copies_table(tmp_path / "c.txt")))
    assert values["copy_full_ua"] == pytest.approx(1.0, rel=1e-6)
    assert values["copy_match_pct"] == pytest.approx(-3.0, rel=1e-5)
    assert values["copy_zero_pct"] == pytest.approx(2.0, rel=1e-5)
    assert values["copy_least_step_na"] == pytest.approx(49.0, rel=1e-5)
    assert values["copy_gain_ua_per_v"] == pytest.approx(2.525, rel=1e-6)
    assert values["copy_nonlinearity_pct"] == pytest.approx(0.0, abs=1e-6)
    assert values["transient_ops"] == 0


def test_copies_committed_case():
    # the same copies at 0, 0.2, 0.65, 1.1, 1.55 and 2.0 uA
    values = figures(run("copies.py", signoff_dir=CASES))
    assert values["copy_full_ua"] == pytest.approx(1.0, rel=1e-6)
    assert values["copy_match_pct"] == pytest.approx(-3.0, rel=1e-5)
    assert values["copy_zero_pct"] == pytest.approx(2.0, rel=1e-5)
    assert values["copy_least_step_na"] == pytest.approx(98.0, rel=1e-5)
    assert values["copy_gain_ua_per_v"] == pytest.approx(2.525, rel=1e-6)
    assert values["transient_ops"] == 2


def test_copies_double_gain(tmp_path):
    errors = [2 * (1 + error) - 1 for error in ERRORS]
    offsets = [2 * offset for offset in OFFSETS]
    values = figures(run("copies.py", copies_table(tmp_path / "c.txt",
                                                   errors, offsets)))
    assert values["copy_full_ua"] == pytest.approx(2.0, rel=1e-6)
    assert values["copy_gain_ua_per_v"] == pytest.approx(5.05, rel=1e-6)
    assert values["copy_match_pct"] == pytest.approx(-3.0, rel=1e-5)


def test_copies_sinking_fails(tmp_path):
    path = copies_table(tmp_path / "c.txt", sign=-1.0)
    assert_fails(run("copies.py", path), "sourced")


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0),
                                   (1, 0, 3, 2)])
def test_copies_worst_in_any_order(tmp_path, order):
    errors = [ERRORS[index] for index in order]
    offsets = [OFFSETS[index] for index in order]
    values = figures(run("copies.py", copies_table(tmp_path / "c.txt",
                                                   errors, offsets)))
    assert values["copy_match_pct"] == pytest.approx(-3.0, rel=1e-5)
    assert values["copy_least_step_na"] == pytest.approx(49.0, rel=1e-5)


@pytest.mark.parametrize("offsets, expected", [
    ((10 * NA, -10 * NA, 20 * NA, -20 * NA), 2.0),
    ((10 * NA, -10 * NA, -20 * NA, 20 * NA), -2.0),
    ((-30 * NA, 10 * NA, 0.0, 20 * NA), -3.0),
    ((0.0, 10 * NA, 20 * NA, -30 * NA), -3.0),
])
def test_copies_zero_signed_worst(tmp_path, offsets, expected):
    path = copies_table(tmp_path / "c.txt", offsets=offsets)
    assert figures(run("copies.py", path))["copy_zero_pct"] == \
        pytest.approx(expected, rel=1e-5)


def test_copies_kink_at_mid_scale(tmp_path):
    # One raised point of 19 in the fit leaves the slope and stands
    # 18/19 of its rise off the line, over a span of 1.01 * 0.9 uA.
    path = copies_table(tmp_path / "c.txt", kink=9.09 * NA)
    values = figures(run("copies.py", path))
    assert values["copy_nonlinearity_pct"] == \
        pytest.approx(100 * 9.09 * 18 / 19 / 909, rel=1e-4)
    assert values["copy_gain_ua_per_v"] == pytest.approx(2.525, rel=1e-6)


def test_copies_fit_range_flags(tmp_path):
    path = copies_table(tmp_path / "c.txt", kink=9.09 * NA)
    values = figures(run("copies.py", path, "--lo", 0.5e-6,
                         "--hi", 1.7e-6, "--levels", 0.5e-6, 1.7e-6))
    # 13 points from 0.5 to 1.7 uA, a span of 1.01 * 0.6 uA
    assert values["copy_nonlinearity_pct"] == \
        pytest.approx(100 * 9.09 * 12 / 13 / 606, rel=1e-4)
    assert values["copy_full_ua"] == pytest.approx(0.85, rel=1e-6)


@pytest.mark.parametrize("copy", [0, 2])
def test_copies_not_monotonic(tmp_path, copy):
    path = copies_table(tmp_path / "c.txt", dip=(0.6 * UA, copy, 60 * NA))
    least = 1000 * (1 + ERRORS[copy]) * 0.05 - 60 if copy else None
    values = figures(run("copies.py", path))
    assert values["copy_least_step_na"] < 0
    if least is not None:
        assert values["copy_least_step_na"] == pytest.approx(least,
                                                             rel=1e-5)


def test_copies_level_missing(tmp_path):
    path = copies_table(tmp_path / "c.txt", step=0.3)
    assert_fails(run("copies.py", path), "no data point")


def test_copies_one_copy(tmp_path):
    path = tmp_path / "c.txt"
    ngspice_log(tmp_path / "run.log")
    write_table(path, ["i-sweep", "v(out)", "i(vcopy0)"],
                [(index * 0.1 * UA, 0.45 + 0.02 * index, 5e-8 * index)
                 for index in range(21)])
    assert_fails(run("copies.py", path), "copy columns")


def test_copies_falling_sweep(tmp_path):
    path = copies_table(tmp_path / "c.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1] + lines[:0:-1]) + "\n")
    values = figures(run("copies.py", path))
    assert values["copy_match_pct"] == pytest.approx(-3.0, rel=1e-5)
    assert values["copy_zero_pct"] == pytest.approx(2.0, rel=1e-5)
    assert values["copy_least_step_na"] == pytest.approx(49.0, rel=1e-5)
    assert values["copy_gain_ua_per_v"] == pytest.approx(2.525, rel=1e-6)


@pytest.mark.parametrize("swap", [1, 3, 19])
def test_copies_sweep_not_monotonic(tmp_path, swap):
    path = copies_table(tmp_path / "c.txt")
    lines = path.read_text().splitlines()
    lines[swap], lines[swap + 1] = lines[swap + 1], lines[swap]
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run("copies.py", path), "not monotonic")


def test_copies_bad_log(tmp_path):
    path = copies_table(tmp_path / "c.txt")
    (tmp_path / "run.log").unlink()
    assert_fails(run("copies.py", path), "run.log")


# -----------------------------------------------------------------------------
# copy_wake.py
# -----------------------------------------------------------------------------

# Every trace is first order from the enable edge at 1 us, so it enters a
# band b about its final value f at tau * ln(|f - start| / b).

START = 1e-6


def first_order(time, begin, final, tau):
    if time <= START:
        return begin
    return final + (begin - final) * math.exp(-(time - START) / tau)


def wake_table(path, instances, step=5e-9, stop=12e-6):
    # instances: [(out_final, out_tau, [(copy_final, copy_tau), ...]), ...]
    names = ["time"]
    for number, (_, _, copies) in enumerate(instances):
        names.append(f"v(out{number})")
        names += [f"i(vc{number}_{index})" for index in range(len(copies))]
    rows = []
    for index in range(round(stop / step) + 1):
        time = index * step
        row = [time]
        for out_final, out_tau, copies in instances:
            row.append(first_order(time, 0.0, out_final, out_tau))
            row += [first_order(time, 0.0, final, tau)
                    for final, tau in copies]
        rows.append(row)
    return write_table(path, names, rows)


def four_levels(copy_tau=0.4e-6, out_tau=0.3e-6):
    levels = []
    for out_final, copy in ((0.45, 2e-9), (0.49, 0.1e-6),
                            (0.67, 0.55e-6), (0.85, 1.0e-6)):
        levels.append((out_final, out_tau,
                       [(copy, copy_tau)] * 4))
    return levels


def test_wake_known_answers(tmp_path):
    path = wake_table(tmp_path / "w.txt", four_levels())
    values = run("copy_wake.py", path, "--start", START)
    lines = values.stdout.splitlines()
    assert values.returncode == 0, values.stderr
    wake = [float(line.split(" = ")[1]) for line in lines
            if line.startswith("copy_wake_us")]
    lags = [float(line.split(" = ")[1]) for line in lines
            if line.startswith("copy_lag_us")]
    assert len(wake) == 16 and len(lags) == 4
    out = 0.3 * math.log(100)
    assert figures_first(lines, "t_wake_us") == pytest.approx(out, rel=2e-3)
    for level, copy in enumerate((2e-9, 0.1e-6, 0.55e-6, 1.0e-6)):
        expected = 0.4 * math.log(copy / 1e-8) if copy > 1e-8 else 0.0
        for value in wake[4 * level:4 * level + 4]:
            assert value == pytest.approx(expected, rel=2e-3, abs=1e-6)
        assert lags[level] == pytest.approx(expected - out, rel=3e-3,
                                            abs=1e-6)


def figures_first(lines, name):
    for line in lines:
        if line.startswith(name + " = "):
            return float(line.split(" = ")[1])
    raise AssertionError(f"no {name}")


def test_wake_double_tau(tmp_path):
    path = wake_table(tmp_path / "w.txt", four_levels(0.8e-6, 0.6e-6))
    lines = run("copy_wake.py", path, "--start", START).stdout.splitlines()
    assert figures_first(lines, "t_wake_us") == \
        pytest.approx(0.6 * math.log(100), rel=2e-3)
    assert figures_first(lines, "copy_lag_us") == \
        pytest.approx(-0.6 * math.log(100), rel=2e-3)


def test_wake_mid_flag(tmp_path):
    levels = four_levels()
    levels[0] = (0.45, 0.5e-6, levels[0][2])
    path = wake_table(tmp_path / "w.txt", levels)
    lines = run("copy_wake.py", path, "--start", START,
                "--mid", 0).stdout.splitlines()
    assert figures_first(lines, "t_wake_us") == \
        pytest.approx(0.5 * math.log(100), rel=2e-3)


@pytest.mark.parametrize("slow", [0, 3])
def test_wake_lag_takes_slowest_copy(tmp_path, slow):
    levels = four_levels()
    copies = [(1.0e-6, 0.4e-6)] * 4
    copies[slow] = (1.0e-6, 0.7e-6)
    levels[3] = (0.85, 0.3e-6, copies)
    path = wake_table(tmp_path / "w.txt", levels)
    lines = run("copy_wake.py", path, "--start", START).stdout.splitlines()
    lags = [float(line.split(" = ")[1]) for line in lines
            if line.startswith("copy_lag_us")]
    assert lags[3] == pytest.approx(0.7 * math.log(100)
                                    - 0.3 * math.log(100), rel=3e-3)


def test_wake_falling_copy(tmp_path):
    # A copy that falls from 2 uA to its final 1 uA enters the band of
    # 10 nA at tau * ln(100).
    path = tmp_path / "w.txt"
    rows = []
    for index in range(2401):
        time = index * 5e-9
        rows.append((time, first_order(time, 0.0, 0.85, 0.3e-6),
                     first_order(time, 2e-6, 1e-6, 0.4e-6),
                     first_order(time, 0.0, 1e-6, 0.4e-6)))
    write_table(path, ["time", "v(out)", "i(a)", "i(b)"], rows)
    lines = run("copy_wake.py", path, "--start", START, "--group", 3,
                "--mid", 0).stdout.splitlines()
    wake = [float(line.split(" = ")[1]) for line in lines
            if line.startswith("copy_wake_us")]
    assert wake == [pytest.approx(0.4 * math.log(100), rel=2e-3)] * 2


def test_wake_sinking_fails(tmp_path):
    levels = [(out, tau, [(-final, t) for final, t in copies])
              for out, tau, copies in four_levels()]
    path = wake_table(tmp_path / "w.txt", levels)
    assert_fails(run("copy_wake.py", path, "--start", START), "sourced")


def test_wake_not_settled(tmp_path):
    path = wake_table(tmp_path / "w.txt", four_levels(copy_tau=3e-6))
    assert_fails(run("copy_wake.py", path, "--start", START),
                 "not settled")


@pytest.mark.parametrize("flags, text", [
    (["--group", "3"], "groups of 3"),
    (["--mid", "4"], "--mid"),
    (["--start", "20e-6"], "outside the record"),
    (["--band-pct", "0"], "--band-pct"),
])
def test_wake_bad_flags(tmp_path, flags, text):
    path = wake_table(tmp_path / "w.txt", four_levels())
    args = ["--start", START] if "--start" not in flags else []
    assert_fails(run("copy_wake.py", path, *args, *flags), text)


def test_wake_committed_case():
    # OUT ramps to 0.8 V by 3 us, one copy ramps to 1 uA by 4 us and the
    # other passes 1.1 uA at 3 us on its way to 1 uA.
    values = run("copy_wake.py", "--start", START, "--group", 3,
                 "--mid", 0, signoff_dir=CASES)
    assert values.returncode == 0, values.stderr
    assert values.stdout.splitlines() == ["t_wake_us = 1.98",
                                          "copy_wake_us = 2.97",
                                          "copy_wake_us = 2.9",
                                          "copy_lag_us = 0.99"]


# -----------------------------------------------------------------------------
# missing and garbled input
# -----------------------------------------------------------------------------

SCRIPTS = {
    "copies":    ("copies.py", "copies.txt", [], copies_table, 5),
    "copy_wake": ("copy_wake.py", "wake.txt", ["--start", START],
                  lambda path: wake_table(path, four_levels()), 3),
}


@pytest.mark.parametrize("key", SCRIPTS)
def test_missing_file(tmp_path, key):
    check_missing_file(tmp_path, SCRIPTS[key])


@pytest.mark.parametrize("how", BAD_FILES)
@pytest.mark.parametrize("key", SCRIPTS)
def test_bad_file(tmp_path, key, how):
    check_bad_file(tmp_path, SCRIPTS[key], how)


# -----------------------------------------------------------------------------
# ops.py
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("count", [0, 1, 3])
def test_ops_counted(tmp_path, count):
    ngspice_log(tmp_path / "run.log", count)
    assert figures(run("ops.py", signoff_dir=tmp_path)) == \
        {"transient_ops": count}
    assert figures(run("ops.py", tmp_path / "run.log")) == \
        {"transient_ops": count}


def test_ops_committed_case():
    assert figures(run("ops.py", signoff_dir=CASES)) == {"transient_ops": 2}


@pytest.mark.parametrize("how", ["missing", "empty", "not ngspice"])
def test_ops_bad_log(tmp_path, how):
    log = tmp_path / "run.log"
    if how == "empty":
        log.write_text("")
    elif how == "not ngspice":
        log.write_text("Note: Transient op started\n")
    assert_fails(run("ops.py", signoff_dir=tmp_path), "run.log")
    assert_fails(run("ops.py"))
