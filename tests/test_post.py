# -----------------------------------------------------------------------------
# test_post.py  checks of the measurement post scripts
# -----------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
POST  = ROOT / "benches" / "post"
CASES = ROOT / "tests" / "cases" / "post"

LN = math.log


# -----------------------------------------------------------------------------
# helpers
# -----------------------------------------------------------------------------

def write_table(path, names, rows):
    lines = [" " + "".join(f"{name:<17}" for name in names)]
    for row in rows:
        lines.append("".join(f" {value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def ngspice_log(path, transient_ops=0):
    # A run log as ngspice writes it, with one failed gmin and source
    # stepping before each transient operating point.
    lines = ["", "Note: Compatibility modes selected: hs a", "", "",
             "Circuit: * run at tt, 1.8 v, 27 c", "",
             "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "",
             "Using SPARSE 1.3 as Direct Linear Solver",
             "Note: Starting dynamic gmin stepping",
             "Note: Dynamic gmin stepping completed"]
    for _ in range(transient_ops):
        lines += ["Note: Starting dynamic gmin stepping",
                  "Warning: Dynamic gmin stepping failed",
                  "Note: Starting true gmin stepping",
                  "Warning: True gmin stepping failed",
                  "Note: Starting source stepping",
                  "Warning: source stepping failed",
                  "Note: Transient op started",
                  "Note: Transient op finished successfully"]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(script, *args, signoff_dir=None):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, str(POST / script),
                           *map(str, args)],
                          cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=30)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, equals, number = line.partition(" = ")
        assert equals, line
        values[name] = float(number)
    return values


def assert_fails(result, text=None):
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()
    if text is not None:
        assert text in result.stderr


# -----------------------------------------------------------------------------
# transfer.py
# -----------------------------------------------------------------------------

# Five points at x = -1, -0.5, 0, 0.5, 1 fit x^3 with slope 0.85, so the
# worst residual of a*x^3 is 0.3*|a| (at x = +-0.5).

def bowed_transfer(path, slope, bow, step=0.5, outside=True):
    count = round(2 / step)
    rows = []
    if outside:
        rows.append((0.0, 0.0))
    for index in range(count + 1):
        x = -1 + index * step
        rows.append((1.1e-6 + 0.9e-6 * x, 0.9 + slope * x + bow * x ** 3))
    if outside:
        rows.append((2.5e-6, 1.8))
    ngspice_log(path.parent / "run.log")
    return write_table(path, ["i(vsweep)", "v(out)"], rows)


def test_transfer_committed_case():
    values = figures(run("transfer.py", signoff_dir=CASES))
    assert values["span_v"] == pytest.approx(1.0, rel=1e-6)
    assert values["nonlinearity_pct"] == pytest.approx(1.5, rel=1e-4)
    assert values["transient_ops"] == 2


def test_transfer_falling_curve(tmp_path):
    path = bowed_transfer(tmp_path / "t.txt", slope=-0.45, bow=-0.02)
    values = figures(run("transfer.py", path))
    assert values["span_v"] == pytest.approx(-0.94, rel=1e-6)
    assert values["nonlinearity_pct"] == pytest.approx(100 * 0.006 / 0.94,
                                                       rel=1e-4)


def test_transfer_range_flags(tmp_path):
    # Between 0.65 uA and 1.55 uA the bow is bow/8 * x'^3 on x' = 2x.
    path = bowed_transfer(tmp_path / "t.txt", slope=0.45, bow=0.05,
                          step=0.25)
    values = figures(run("transfer.py", path, "--lo", 0.65e-6,
                         "--hi", 1.55e-6))
    span = 2 * (0.45 / 2 + 0.05 / 8)
    assert values["span_v"] == pytest.approx(span, rel=1e-6)
    assert values["nonlinearity_pct"] == pytest.approx(
        100 * 0.3 * 0.05 / 8 / span, rel=1e-4)


def test_transfer_too_few_points(tmp_path):
    path = bowed_transfer(tmp_path / "t.txt", slope=0.45, bow=0.05)
    assert_fails(run("transfer.py", path, "--lo", 0.65e-6, "--hi", 1.55e-6))


def test_transfer_end_point_missing(tmp_path):
    path = bowed_transfer(tmp_path / "t.txt", slope=0.45, bow=0.05,
                          step=0.25)
    assert_fails(run("transfer.py", path, "--lo", 0.3e-6))
    assert_fails(run("transfer.py", path, "--hi", 1.9e-6))


def test_transfer_zero_span(tmp_path):
    path = bowed_transfer(tmp_path / "t.txt", slope=0.0, bow=0.0)
    assert_fails(run("transfer.py", path), "span")


# -----------------------------------------------------------------------------
# settle.py
# -----------------------------------------------------------------------------

TAU  = 1e-6
T0   = 1e-6

def first_order_step(path, before, after, stop=21e-6, step=10e-9):
    rows = []
    for index in range(round(stop / step) + 1):
        t = index * step
        if t <= T0:
            rows.append((t, before))
        else:
            rows.append((t, after + (before - after)
                         * math.exp(-(t - T0) / TAU)))
    return write_table(path, ["time", "v(out)"], rows)


def piecewise(path, points):
    return write_table(path, ["time", "v(out)"],
                       [(t * 1e-6, v) for t, v in points])


@pytest.mark.parametrize("before, after, band_of, band_pct, expected", [
    (0.6, 1.8, "step",  1.0, LN(100)),
    (1.8, 0.6, "step",  1.0, LN(100)),
    (0.6, 1.8, "final", 1.0, LN(1.2 / 0.018)),
    (1.8, 0.6, "final", 1.0, LN(1.2 / 0.006)),
    (1.8, 0.6, "step",  2.0, LN(50)),
])
def test_settle_first_order(tmp_path, before, after, band_of, band_pct,
                            expected):
    path = first_order_step(tmp_path / "s.txt", before, after)
    values = figures(run("settle.py", path, "--start", T0,
                         "--band-of", band_of, "--band-pct", band_pct))
    assert values == {"t_settle_us": pytest.approx(expected * TAU * 1e6,
                                                   rel=1e-4)}


def test_settle_default_band_and_name(tmp_path):
    first_order_step(tmp_path / "settle.txt", 1.8, 0.6)
    values = figures(run("settle.py", "--start", T0, "--name", "t_fall_us",
                         signoff_dir=tmp_path))
    assert values == {"t_fall_us": pytest.approx(LN(200), rel=1e-4)}


@pytest.mark.parametrize("excursion, expected", [
    (1.05, 3.0 + 0.8 - 0.5),
    (0.96, 3.0 + 0.75 - 0.5),
])
def test_settle_last_entry(tmp_path, excursion, expected):
    # The signal enters the 1 % band at 1 us, leaves it at 3 us and comes
    # back for good between 3 us and 4 us.
    points = [(0, 0.0), (1, 1.0), (2, 1.0), (3, excursion)]
    points += [(t, 1.0) for t in range(4, 101)]
    path = piecewise(tmp_path / "s.txt", points)
    values = figures(run("settle.py", path, "--start", 0.5e-6))
    assert values["t_settle_us"] == pytest.approx(expected, rel=1e-6)


def test_settle_inside_from_start(tmp_path):
    path = first_order_step(tmp_path / "s.txt", 0.6, 1.8)
    values = figures(run("settle.py", path, "--start", 15e-6))
    assert values == {"t_settle_us": 0.0}


def test_settle_tail_half_band(tmp_path):
    for level, settles in ((1.003, True), (1.007, False)):
        points = [(0, 0.0)] + [(t, level) for t in range(1, 97)]
        points += [(t, 1.0) for t in range(97, 101)]
        path = piecewise(tmp_path / "s.txt", points)
        result = run("settle.py", path, "--start", 0)
        if settles:
            assert figures(result)["t_settle_us"] == pytest.approx(
                0.99 / 1.003, rel=1e-6)
        else:
            assert_fails(result, "not settled")


def test_settle_still_moving(tmp_path):
    path = piecewise(tmp_path / "s.txt", [(t, 0.01 * t) for t in range(101)])
    assert_fails(run("settle.py", path, "--start", 0), "not settled")


def test_settle_zero_step(tmp_path):
    path = piecewise(tmp_path / "s.txt", [(t, 1.0) for t in range(101)])
    assert_fails(run("settle.py", path, "--start", 1e-6, "--band-of", "step"))


@pytest.mark.parametrize("band_min_mv, expected", [
    (5.0, LN(0.55 / 0.005)),
    (0.1, LN(0.55 / 0.0005)),
    (0.0, LN(0.55 / 0.0005)),
])
def test_settle_band_floor(tmp_path, band_min_mv, expected):
    # 1 % of a 0.05 V final value is 0.5 mV, under a 5 mV floor.
    path = first_order_step(tmp_path / "s.txt", 0.6, 0.05, stop=31e-6)
    values = figures(run("settle.py", path, "--start", T0,
                         "--band-min-mv", band_min_mv))
    assert values == {"t_settle_us": pytest.approx(expected * TAU * 1e6,
                                                   rel=1e-4)}


def test_settle_band_floor_negative(tmp_path):
    path = first_order_step(tmp_path / "s.txt", 0.6, 0.05)
    assert_fails(run("settle.py", path, "--start", T0,
                     "--band-min-mv", -1))


def test_settle_committed_case():
    # Both columns leave 1 us. The first ramps 0.1 V a us to 0.2 V (5 mV
    # floor), the second falls 0.2 V a us to 0.6 V (6 mV, 1 %).
    result = run("settle.py", "--start", 1e-6, "--band-min-mv", 5,
                 "--name", "t_wake_us", signoff_dir=CASES)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["t_wake_us = 1.95",
                                          "t_wake_us = 2.97"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_settle_columns_in_order(tmp_path, order):
    taus = (1e-6, 3e-6)
    rows = []
    for index in range(4001):
        t = index * 10e-9
        levels = [1.0 - math.exp(-max(0.0, t - T0) / taus[k]) for k in order]
        rows.append((t, *levels))
    path = write_table(tmp_path / "s.txt", ["time", "v(a)", "v(b)"], rows)
    result = run("settle.py", path, "--start", T0, "--band-of", "step")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 2
    for line, k in zip(lines, order):
        name, _, number = line.partition(" = ")
        assert name == "t_settle_us"
        assert float(number) == pytest.approx(LN(100) * taus[k] * 1e6,
                                              rel=1e-3)


@pytest.mark.parametrize("bad", [1, 2])
def test_settle_one_column_unsettled(tmp_path, bad):
    rows = []
    for t in range(101):
        level = [1.0, 1.0]
        level[bad - 1] = 0.01 * t
        rows.append((t * 1e-6, *level))
    path = write_table(tmp_path / "s.txt", ["time", "v(a)", "v(b)"], rows)
    assert_fails(run("settle.py", path, "--start", 0),
                 f"v({'ab'[bad - 1]}): not settled")


@pytest.mark.parametrize("how", ["garbled", "nan", "short row"])
def test_settle_bad_middle_column(tmp_path, how):
    rows = [(t * 1e-6, 1.0, 1.0) for t in range(101)]
    path = write_table(tmp_path / "s.txt", ["time", "v(a)", "v(b)"], rows)
    lines = path.read_text().splitlines()
    fields = lines[50].split()
    if how == "short row":
        fields = fields[:2]
    else:
        fields[1] = "0.5x" if how == "garbled" else "nan"
    lines[50] = "  ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run("settle.py", path, "--start", 0))


def test_settle_time_repeated(tmp_path):
    rows = [(t * 1e-6, 1.0, t * 1e-6, 1.0) for t in range(101)]
    path = write_table(tmp_path / "s.txt", ["time", "v(a)", "time", "v(b)"],
                       rows)
    assert_fails(run("settle.py", path, "--start", 0), "wr_singlescale")


def test_settle_time_column_only(tmp_path):
    path = write_table(tmp_path / "s.txt", ["time"],
                       [(t * 1e-6,) for t in range(10)])
    assert_fails(run("settle.py", path, "--start", 0), "at least 2")


@pytest.mark.parametrize("start", [-1e-6, 30e-6])
def test_settle_start_outside_record(tmp_path, start):
    path = first_order_step(tmp_path / "s.txt", 0.6, 1.8)
    assert_fails(run("settle.py", path, "--start", start))


# -----------------------------------------------------------------------------
# transient operating points in the run log
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("script, make", [
    ("transfer.py", lambda path: bowed_transfer(path, 0.45, 0.05)),
    ("follower.py", lambda path: follower_table(path, (0.5, 3.0))),
])
@pytest.mark.parametrize("count", [0, 1, 3])
def test_transient_ops_counted(tmp_path, script, make, count):
    path = make(tmp_path / "data.txt")
    ngspice_log(tmp_path / "run.log", count)
    assert figures(run(script, path))["transient_ops"] == count


@pytest.mark.parametrize("script, make", [
    ("transfer.py", lambda path: bowed_transfer(path, 0.45, 0.05)),
    ("follower.py", lambda path: follower_table(path, (0.5, 3.0))),
])
def test_transient_ops_log_flag(tmp_path, script, make):
    # The log named by --log is read, not the one beside the data.
    path = make(tmp_path / "data.txt")
    other = ngspice_log(tmp_path / "other.log", 4)
    assert figures(run(script, path))["transient_ops"] == 0
    assert figures(run(script, path, "--log", other))["transient_ops"] == 4


@pytest.mark.parametrize("script, make", [
    ("transfer.py", lambda path: bowed_transfer(path, 0.45, 0.05)),
    ("follower.py", lambda path: follower_table(path, (0.5, 3.0))),
])
@pytest.mark.parametrize("how", ["missing", "empty", "not ngspice"])
def test_transient_ops_bad_log(tmp_path, script, make, how):
    path = make(tmp_path / "data.txt")
    log = tmp_path / "run.log"
    if how == "missing":
        log.unlink()
    elif how == "empty":
        log.write_text("")
    else:
        log.write_text("Note: Transient op started\n")
    assert_fails(run(script, path), "run.log")


# -----------------------------------------------------------------------------
# follower.py
# -----------------------------------------------------------------------------

def follower_table(path, errors_mv, outside_mv=(-20.0, 15.0)):
    # Rows at 0 A and 2.2 uA fall outside the default range.
    currents = [0.2e-6 + index * 0.45e-6 for index in range(len(errors_mv))]
    currents = [0.0] + currents + [2.2e-6]
    errors = [outside_mv[0], *errors_mv, outside_mv[1]]
    rows = []
    for current, error in zip(currents, errors):
        vin = 0.5 + 0.3 * current / 1e-6
        rows.append((current, vin + error / 1000, vin))
    ngspice_log(path.parent / "run.log")
    return write_table(path, ["i(vsweep)", "v(out)", "v(in)"], rows)


@pytest.mark.parametrize("errors, expected", [
    ((0.5, 3.0, 0.2, -2.0, 0.1), 3.0),
    ((0.5, -3.0, 0.2, 2.0, 0.1), -3.0),
    ((0.5, 2.0, 0.2, -3.0, 0.1), -3.0),
    ((0.5, -2.0, 0.2, 3.0, 0.1), 3.0),
])
def test_follower_worst_error(tmp_path, errors, expected):
    path = follower_table(tmp_path / "f.txt", errors)
    values = figures(run("follower.py", path))
    assert values == {"error_mv": pytest.approx(expected, abs=1e-5), "transient_ops": 0}


def test_follower_all_rows(tmp_path):
    path = follower_table(tmp_path / "f.txt", (0.5, 3.0, 0.2, -2.0, 0.1))
    values = figures(run("follower.py", path, "--all"))
    assert values == {"error_mv": pytest.approx(-20.0, abs=1e-5), "transient_ops": 0}
    path = follower_table(tmp_path / "f.txt", (0.5, 3.0, 0.2, -2.0, 0.1),
                          outside_mv=(-10.0, 15.0))
    values = figures(run("follower.py", path, "--all"))
    assert values == {"error_mv": pytest.approx(15.0, abs=1e-5), "transient_ops": 0}


def test_follower_range_flags(tmp_path):
    # Rows sit at 0.2, 0.65, 1.1, 1.55 and 2.0 uA.
    path = follower_table(tmp_path / "f.txt", (0.5, 3.0, 0.2, -2.0, 0.1))
    values = figures(run("follower.py", path, "--lo", 1.1e-6))
    assert values == {"error_mv": pytest.approx(-2.0, abs=1e-5), "transient_ops": 0}
    values = figures(run("follower.py", path, "--hi", 0.2e-6))
    assert values == {"error_mv": pytest.approx(0.5, abs=1e-5), "transient_ops": 0}
    assert_fails(run("follower.py", path, "--lo", 2.05e-6, "--hi", 2.1e-6))


@pytest.mark.parametrize("sign", [1, -1])
def test_follower_tie_takes_first(tmp_path, sign):
    # 2^-9 V is exact in binary and in the file, so the tie is exact.
    error = 2.0 ** -9
    rows = [(0.2e-6, 0.5, 0.5),
            (0.6e-6, 0.5 + sign * error, 0.5),
            (1.0e-6, 0.5 - sign * error, 0.5),
            (1.4e-6, 0.5, 0.5)]
    path = write_table(tmp_path / "f.txt", ["i(vsweep)", "v(out)", "v(in)"],
                       rows)
    ngspice_log(tmp_path / "run.log")
    values = figures(run("follower.py", path))
    assert values == {"error_mv": pytest.approx(sign * 1000 * error,
                                                abs=1e-5), "transient_ops": 0}


# -----------------------------------------------------------------------------
# window.py
# -----------------------------------------------------------------------------

def ramp_tail(vin):
    # Flat 1 uA above 0.5 V, falling linearly to 0 at 0 V, so 90 % of a
    # flat reference sits at 0.45 V.
    return 1e-6 * min(1.0, vin / 0.5)


def window_table(path, inside, descending=False, tail=ramp_tail):
    # Points inside the window are off by 2 to 4.9 mV, the others by 10 mV.
    rows = []
    for index in range(19):
        vin = index * 0.1
        if index in inside:
            error = (2.0, -4.9, 4.0)[index % 3]
        else:
            error = 10.0 if index % 2 else -10.0
        rows.append((vin, vin + error / 1000, tail(vin)))
    if descending:
        rows.reverse()
    return write_table(path, ["v-sweep", "v(out)", "i(tail)"], rows)


def test_window_committed_case():
    # Tracks from 0.2 to 0.9 V. The tail is 4.0 uA at the middle (0.55 V)
    # and crosses 3.6 uA two thirds of the way from 0.4 to 0.5 V.
    values = figures(run("window.py", signoff_dir=CASES))
    assert values == {
        "range_lo_v":    pytest.approx(0.4 + 0.1 * 2 / 3, abs=1e-6),
        "range_hi_v":    pytest.approx(0.9, abs=1e-6),
        "range_width_v": pytest.approx(0.5 - 0.1 * 2 / 3, abs=1e-6),
        "track_lo_v":    pytest.approx(0.2, abs=1e-6),
        "tail_mid_ua":   pytest.approx(4.0, abs=1e-6),
    }


@pytest.mark.parametrize("inside, track_lo, hi", [
    (list(range(2, 6)) + list(range(8, 16)), 0.8, 1.5),
    (list(range(1, 10)) + list(range(12, 15)), 0.1, 0.9),
])
@pytest.mark.parametrize("descending", [False, True])
def test_window_longest_run(tmp_path, inside, track_lo, hi, descending):
    path = window_table(tmp_path / "w.txt", inside, descending)
    values = figures(run("window.py", path))
    assert values["range_lo_v"] == pytest.approx(0.45, abs=1e-6)
    assert values["range_hi_v"] == pytest.approx(hi, abs=1e-6)
    assert values["range_width_v"] == pytest.approx(hi - 0.45, abs=1e-6)
    assert values["track_lo_v"] == pytest.approx(track_lo, abs=1e-6)
    assert values["tail_mid_ua"] == pytest.approx(1.0, abs=1e-6)


def test_window_tie_takes_first(tmp_path):
    # The first run, 0.2 to 0.5 V, has its middle at 0.35 V on the slope.
    path = window_table(tmp_path / "w.txt",
                        list(range(2, 6)) + list(range(10, 14)))
    values = figures(run("window.py", path))
    assert values["track_lo_v"] == pytest.approx(0.2, abs=1e-6)
    assert values["range_hi_v"] == pytest.approx(0.5, abs=1e-6)
    assert values["tail_mid_ua"] == pytest.approx(0.7, abs=1e-6)
    assert values["range_lo_v"] == pytest.approx(0.9 * 0.35, abs=1e-6)


def test_window_tolerance_flag(tmp_path):
    path = window_table(tmp_path / "w.txt", list(range(2, 6)))
    values = figures(run("window.py", path, "--tol-mv", 12))
    assert values["track_lo_v"] == pytest.approx(0.0, abs=1e-6)
    assert values["range_hi_v"] == pytest.approx(1.8, abs=1e-6)
    assert values["range_lo_v"] == pytest.approx(0.45, abs=1e-6)
    assert_fails(run("window.py", path, "--tol-mv", 1))


def test_window_tail_flag(tmp_path):
    path = window_table(tmp_path / "w.txt", list(range(2, 16)))
    values = figures(run("window.py", path, "--tail-pct", 50))
    assert values["range_lo_v"] == pytest.approx(0.25, abs=1e-6)
    for bad in (0, 100):
        assert_fails(run("window.py", path, "--tail-pct", bad))


def test_window_reference_at_middle(tmp_path):
    # Above 0.5 V the tail rises 10 % a volt, so the reference is 1.075 uA
    # at the run's middle (1.25 V) and not the value at either end.
    def sloped(vin):
        return ramp_tail(vin) * (1 + 0.1 * max(0.0, vin - 0.5))
    path = window_table(tmp_path / "w.txt", list(range(8, 18)),
                        tail=sloped)
    values = figures(run("window.py", path))
    assert values["tail_mid_ua"] == pytest.approx(1.075, abs=1e-6)
    assert values["range_lo_v"] == pytest.approx(0.5 * 0.9675, abs=1e-6)


@pytest.mark.parametrize("descending", [False, True])
def test_window_fall_nearest_middle(tmp_path, descending):
    # The tail dips below 90 % at 0.7 V and again below 0.5 V. The limit
    # is the dip nearer the middle of the run, whatever the sweep's order.
    def dipped(vin):
        return 0.5e-6 if abs(vin - 0.7) < 1e-9 else ramp_tail(vin)
    path = window_table(tmp_path / "w.txt", list(range(2, 18)), descending,
                        tail=dipped)
    values = figures(run("window.py", path))
    assert values["range_lo_v"] == pytest.approx(0.7 + 0.1 * 0.4 / 0.5,
                                                 abs=1e-6)


def test_window_tail_never_falls(tmp_path):
    path = window_table(tmp_path / "w.txt", list(range(2, 16)),
                        tail=lambda vin: 1e-6)
    assert_fails(run("window.py", path), "stays above")


def test_window_tail_sign(tmp_path):
    path = window_table(tmp_path / "w.txt", list(range(2, 16)),
                        tail=lambda vin: -ramp_tail(vin))
    assert_fails(run("window.py", path), "not positive")


def test_window_two_columns(tmp_path):
    path = write_table(tmp_path / "w.txt", ["v-sweep", "v(out)"],
                       [(0.1 * k, 0.1 * k) for k in range(10)])
    assert_fails(run("window.py", path), "expected 3")


def test_window_sweep_not_monotonic(tmp_path):
    path = write_table(tmp_path / "w.txt", ["v-sweep", "v(out)", "i(tail)"],
                       [(0.0, 0.0, 1e-6), (0.2, 0.2, 1e-6),
                        (0.1, 0.1, 1e-6), (0.3, 0.3, 1e-6)])
    assert_fails(run("window.py", path), "monotonic")


def test_settle_time_backwards(tmp_path):
    path = piecewise(tmp_path / "s.txt", [(0, 0.0), (2, 1.0), (1, 1.0),
                                          (3, 1.0)])
    assert_fails(run("settle.py", path, "--start", 0), "backwards")


# -----------------------------------------------------------------------------
# wake.py
# -----------------------------------------------------------------------------

# Breakpoints are in us, with currents in uA. Every one sits on the 10 ns
# grid, so the sampled tables are exactly piecewise linear and every figure
# below is worked by hand from the breakpoints.

GRID_NS = 10
STOP_US = 12.0


def grid():
    return [index * GRID_NS * 1e-9
            for index in range(round(STOP_US * 1000 / GRID_NS) + 1)]


def sampled(points, times, scale=1.0):
    values = []
    for t in times:
        t_us = round(t * 1e6, 9)
        for (t0, y0), (t1, y1) in zip(points, points[1:]):
            if t0 <= t_us <= t1:
                fraction = (t_us - t0) / (t1 - t0)
                values.append(scale * (y0 + fraction * (y1 - y0)))
                break
        else:
            values.append(scale * points[-1][1])
    return values


def edge_at(t, vdd):
    return [(t - 0.01, 0.0), (t, vdd / 2), (t + 0.01, vdd)]


def enable(vdd):
    return [(0, 0.0), *edge_at(1.0, vdd), (STOP_US, vdd)]


def bump_level(vdd):
    # OUT peaks 0.3 V over its final 1.0 V, the supply current holds 200 uA
    # for 200 ns over a settled 40 uA, and READY rises at 1.2 us with VGT at
    # half its final value. A large spike before EN and a 10 ns spike after
    # it must not set the peak.
    return {
        "en":    enable(vdd),
        "out":   [(0, 0.0), (1.0, 0.0), (1.5, 1.3), (2.5, 1.0),
                  (STOP_US, 1.0)],
        "idd":   [(0, 0.01), (0.5, 0.01), (0.51, 5000), (0.52, 0.01),
                  (1.0, 0.01), (1.1, 200), (1.3, 200), (1.4, 40),
                  (1.99, 40), (2.0, 1040), (2.01, 40), (STOP_US, 40)],
        "vgt":   [(0, 0.0), (1.0, 0.0), (1.4, 1.4), (STOP_US, 1.4)],
        "ready": [(0, 0.0), (1.19, 0.0), *edge_at(1.2, vdd)[1:],
                  (STOP_US, vdd)],
    }


def ramp_level(vdd):
    # OUT ramps to 0.4 V, so the 5 mV floor sets the band, the supply
    # current holds 90 uA for 100 ns over a settled 30 uA, and READY rises
    # at 2.0 us with VGT already final.
    return {
        "en":    enable(vdd),
        "out":   [(0, 0.0), (1.0, 0.0), (3.0, 0.4), (STOP_US, 0.4)],
        "idd":   [(0, 0.01), (1.0, 0.01), (1.01, 90), (1.11, 90),
                  (1.12, 30), (STOP_US, 30)],
        "vgt":   [(0, 0.0), (1.0, 0.0), (1.6, 1.2), (STOP_US, 1.2)],
        "ready": [(0, 0.0), (1.99, 0.0), *edge_at(2.0, vdd)[1:],
                  (STOP_US, vdd)],
    }


def bump_expected(vdd):
    charge = 10.0005 + 40 + 12 + 40 * (2.5 - 1 / 30 - 1.4) + 10
    window = 10.0005 + 40 + 12 + 40 * (6.0 - 1.4) + 10
    return {"t_wake_us":       1.5 - 1 / 30,
            "overshoot_mv":    300.0,
            "idd_peak_ratio":  5.0,
            "vgt_ready_ratio": 0.5,
            "energy_pj":       vdd * charge}, vdd * window


def ramp_expected(vdd):
    charge = 0.45005 + 9 + 0.6 + 30 * (2.975 - 1.12)
    window = 0.45005 + 9 + 0.6 + 30 * (6.0 - 1.12)
    return {"t_wake_us":       1.975,
            "overshoot_mv":    0.0,
            "idd_peak_ratio":  3.0,
            "vgt_ready_ratio": 1.0,
            "energy_pj":       vdd * charge}, vdd * window


def wake_table(path, levels, vdd=1.8, times=None, ringing=True):
    # The supply current alternates by 2.8 uA from one sample to the next,
    # as the simulator's does. Over an even number of steps it adds nothing,
    # and up to a wake point between samples it adds under 1e-4 of the
    # energy.
    times = times or grid()
    names = ["time", "v(vdd)"]
    columns = [times, [vdd] * len(times)]
    for number, level in enumerate(levels):
        for key in ("en", "out", "idd", "vgt", "ready"):
            names.append(f"{key}_{number}")
            scale = 1e-6 if key == "idd" else 1.0
            values = sampled(level[key], times, scale)
            if key == "idd" and ringing:
                values = [value + 1.4e-6 * (-1) ** index
                          for index, value in enumerate(values)]
            columns.append(values)
    return write_table(path, names, list(zip(*columns)))


def wake_lines(result):
    assert result.returncode == 0, result.stderr
    lines = []
    for line in result.stdout.splitlines():
        name, equals, number = line.partition(" = ")
        assert equals, line
        lines.append((name, float(number)))
    return lines


def assert_wake(lines, levels, sample, window):
    names = ["t_wake_us", "overshoot_mv", "idd_peak_ratio",
             "vgt_ready_ratio", "energy_pj"]
    expected = [(name, level[name]) for level in levels for name in names]
    expected += [("sample_energy_pj", sample), ("window_energy_pj", window)]
    assert [name for name, _ in lines] == [name for name, _ in expected]
    for (_, value), (name, answer) in zip(lines, expected):
        assert value == pytest.approx(answer, rel=1e-4, abs=1e-5), name


@pytest.mark.parametrize("vdd", [1.8, 1.62])
def test_wake_known_answers(tmp_path, vdd):
    bump, bump_window = bump_expected(vdd)
    ramp, ramp_window = ramp_expected(vdd)
    path = wake_table(tmp_path / "w.txt", [bump_level(vdd), ramp_level(vdd)],
                      vdd)
    for group, window in ((1, bump_window), (2, ramp_window)):
        lines = wake_lines(run("wake.py", path, "--window-group", group))
        assert_wake(lines, [bump, ramp], bump["energy_pj"], window)


def test_wake_worst_energy_either_order(tmp_path):
    bump, _ = bump_expected(1.8)
    ramp, ramp_window = ramp_expected(1.8)
    path = wake_table(tmp_path / "w.txt", [ramp_level(1.8), bump_level(1.8)])
    lines = wake_lines(run("wake.py", path))
    assert_wake(lines, [ramp, bump], bump["energy_pj"], ramp_window)


def test_wake_committed_case():
    # The bump level alone, sampled at its breakpoints only.
    bump, window = bump_expected(1.8)
    lines = wake_lines(run("wake.py", signoff_dir=CASES))
    assert_wake(lines, [bump], bump["energy_pj"], window)


def test_wake_flags(tmp_path):
    # A 200 ns mean still peaks at 200 uA, while the settled mean over the
    # last 10 us takes in half of the 10 pC spike at 2 us. A 2 % band ends
    # the wake at 2.5 - 1/15 us.
    path = wake_table(tmp_path / "w.txt", [bump_level(1.8)])
    values = figures(run("wake.py", path, "--average", 200e-9,
                         "--band-pct", 2, "--settled", 10e-6,
                         "--window", 0.5e-6))
    assert values["idd_peak_ratio"] == pytest.approx(200 / 40.5, rel=1e-5)
    assert values["t_wake_us"] == pytest.approx(1.5 - 1 / 15, rel=1e-5)
    assert values["window_energy_pj"] == pytest.approx(
        1.8 * (10.0005 + 40 + 12 + 40 * 0.1), rel=1e-5)


def test_wake_ready_high_at_enable(tmp_path):
    # READY already high when EN rises counts as asserted at the edge,
    # where VGT is still 0 V.
    level = bump_level(1.8)
    level["ready"] = [(0, 1.8), (STOP_US, 1.8)]
    path = wake_table(tmp_path / "w.txt", [level])
    assert figures(run("wake.py", path))["vgt_ready_ratio"] == \
        pytest.approx(0.0, abs=1e-9)


def test_wake_ready_before_enable(tmp_path):
    # A READY pulse that ends before EN rises is not the ready edge.
    level = bump_level(1.8)
    level["ready"] = [(0, 0.0), (0.3, 0.0), (0.31, 1.8), (0.6, 1.8),
                      (0.61, 0.0), *level["ready"][1:]]
    path = wake_table(tmp_path / "w.txt", [level])
    assert figures(run("wake.py", path))["vgt_ready_ratio"] == \
        pytest.approx(0.5, rel=1e-5)


def test_wake_ready_never_rises(tmp_path):
    level = bump_level(1.8)
    level["ready"] = [(0, 0.0), (STOP_US, 0.0)]
    path = wake_table(tmp_path / "w.txt", [bump_level(1.8), level])
    assert_fails(run("wake.py", path), "out_1: ready never rises")


@pytest.mark.parametrize("enable_points", [
    [(0, 0.0), (STOP_US, 0.0)],
    [(0, 0.0), *edge_at(1.0, 1.8), (1.5, 1.8), (1.51, 0.0),
     *edge_at(2.0, 1.8)[1:], (STOP_US, 1.8)],
])
def test_wake_enable_edges(tmp_path, enable_points):
    level = bump_level(1.8)
    level["en"] = enable_points
    path = wake_table(tmp_path / "w.txt", [level])
    assert_fails(run("wake.py", path), "rising edges, expected 1")


def test_wake_supply_sign(tmp_path):
    level = bump_level(1.8)
    level["idd"] = [(t, -value) for t, value in level["idd"]]
    path = wake_table(tmp_path / "w.txt", [level], ringing=False)
    assert_fails(run("wake.py", path), "not positive")


def test_wake_not_settled(tmp_path):
    level = bump_level(1.8)
    level["out"] = [(0, 0.0), (1.0, 0.0), (STOP_US, 1.0)]
    path = wake_table(tmp_path / "w.txt", [level])
    assert_fails(run("wake.py", path), "not settled")


def test_wake_window_past_record(tmp_path):
    path = wake_table(tmp_path / "w.txt", [bump_level(1.8)])
    assert_fails(run("wake.py", path, "--window", 12e-6), "outside")


@pytest.mark.parametrize("flags", [["--window-group", 0],
                                   ["--window-group", 3],
                                   ["--average", 0],
                                   ["--settled", -1e-6]])
def test_wake_bad_flags(tmp_path, flags):
    path = wake_table(tmp_path / "w.txt", [bump_level(1.8),
                                           ramp_level(1.8)])
    assert_fails(run("wake.py", path, *flags))


def test_wake_column_missing(tmp_path):
    path = wake_table(tmp_path / "w.txt", [bump_level(1.8)])
    lines = [" ".join(line.split()[:-1])
             for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run("wake.py", path), "groups of 5")


# -----------------------------------------------------------------------------
# drop.py
# -----------------------------------------------------------------------------

def dropped_instance(vo_peak, g1_peak, vgt_peak, vdd=1.8, g1_rest=1.8):
    # EN is high from 1.0 to 1.3 us and again from 1.5 us. The first wake
    # peaks at 1.6 V, the second at 1.35 V over a final 1.25 V, so the
    # re-wake ends at 2.875 us with a 12.5 mV band.
    def hump(peak, rest):
        return [(0, rest), (1.2, rest), (1.4, peak), (1.6, rest),
                (STOP_US, rest)]
    return {
        "en":  [(0, 0.0), *edge_at(1.0, vdd), (1.29, vdd), (1.3, vdd / 2),
                (1.31, 0.0), (1.49, 0.0), *edge_at(1.5, vdd)[1:],
                (STOP_US, vdd)],
        "out": [(0, 0.0), (1.0, 0.0), (1.2, 1.6), (1.31, 0.0), (1.5, 0.0),
                (2.0, 1.35), (3.0, 1.25), (STOP_US, 1.25)],
        "vo":  hump(vo_peak, 0.9),
        "g1":  hump(g1_peak, g1_rest),
        "vgt": hump(vgt_peak, 1.3),
    }


def drop_table(path, instances, vdd=1.8, times=None,
               keys=("en", "out", "vo", "g1", "vgt")):
    times = times or grid()
    names = ["time", "v(vdd)"]
    columns = [times, [vdd] * len(times)]
    for number, instance in enumerate(instances):
        for key in keys:
            names.append(f"{key}_{number}")
            columns.append(sampled(instance[key], times))
    return write_table(path, names, list(zip(*columns)))


@pytest.mark.parametrize("peaks, g1_rest, over", [
    ((2.05, 1.8, 1.85), 1.8, 0.25),
    ((1.85, 1.8, 2.05), 1.8, 0.25),
    ((1.5, 2.05, 1.85), 1.8, 0.25),
    ((1.5, 1.7, 1.4), 1.6, -0.1),
])
def test_drop_known_answers(tmp_path, peaks, g1_rest, over):
    path = drop_table(tmp_path / "d.txt",
                      [dropped_instance(*peaks, g1_rest=g1_rest)])
    values = figures(run("drop.py", path))
    assert values == {"over_vdd_v":   pytest.approx(over, abs=1e-5),
                      "t_wake_us":    pytest.approx(1.375, rel=1e-5),
                      "overshoot_mv": pytest.approx(100.0, rel=1e-5)}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_drop_instances_in_order(tmp_path, order):
    peaks = [(2.05, 1.8, 1.85), (1.8, 1.8, 1.9)]
    overs = [0.25, 0.1]
    path = drop_table(tmp_path / "d.txt",
                      [dropped_instance(*peaks[k]) for k in order])
    lines = wake_lines(run("drop.py", path))
    assert [name for name, _ in lines] == ["over_vdd_v", "t_wake_us",
                                           "overshoot_mv"] * 2
    for position, k in enumerate(order):
        assert lines[3 * position][1] == pytest.approx(overs[k], abs=1e-5)


def test_drop_committed_case():
    values = figures(run("drop.py", signoff_dir=CASES))
    assert values == {"over_vdd_v":   pytest.approx(0.25, abs=1e-5),
                      "t_wake_us":    pytest.approx(1.375, rel=1e-5),
                      "overshoot_mv": pytest.approx(100.0, rel=1e-5)}


def test_drop_edge_count(tmp_path):
    path = drop_table(tmp_path / "d.txt", [dropped_instance(2.05, 1.8, 1.85)])
    assert_fails(run("drop.py", path, "--edges", 1), "expected 1")
    assert_fails(run("drop.py", path, "--edges", 3), "expected 3")
    assert_fails(run("drop.py", path, "--edges", 0))


def test_drop_single_wake(tmp_path):
    # With one enable edge the first wake is timed, from 1.0 us to the
    # last exit from 1.25 V +- 12.5 mV on its fall at 1.31 us.
    instance = dropped_instance(2.05, 1.8, 1.85)
    instance["en"] = enable(1.8)
    instance["out"] = [(0, 0.0), (1.0, 0.0), (1.2, 1.6), (1.31, 1.25),
                       (STOP_US, 1.25)]
    path = drop_table(tmp_path / "d.txt", [instance])
    values = figures(run("drop.py", path, "--edges", 1))
    assert values["t_wake_us"] == pytest.approx(
        0.2 + 0.11 * (0.35 - 0.0125) / 0.35, rel=1e-5)
    assert values["overshoot_mv"] == pytest.approx(350.0, rel=1e-5)


@pytest.mark.parametrize("peaks, over", [
    ((1.85, 2.1), 0.3),
    ((2.1, 1.85), 0.3),
    ((1.7, 1.75), 0.0),
])
def test_drop_more_nodes(tmp_path, peaks, over):
    # A start-up node after VGT, probed with --nodes 4, can hold the worst.
    instance = dropped_instance(peaks[0], 1.8, 1.5)
    instance["na"] = [(0, 1.8), (1.2, 1.8), (1.35, peaks[1]), (1.6, 1.8),
                      (STOP_US, 1.8)]
    keys = ("en", "out", "vo", "g1", "vgt", "na")
    path = drop_table(tmp_path / "d.txt", [instance, instance], keys=keys)
    lines = wake_lines(run("drop.py", path, "--nodes", 4))
    assert [value for name, value in lines if name == "over_vdd_v"] == [
        pytest.approx(over, abs=1e-5)] * 2
    assert_fails(run("drop.py", path), "groups of 5")
    assert_fails(run("drop.py", path, "--nodes", 3), "groups of 5")
    assert_fails(run("drop.py", path, "--nodes", 0), "--nodes")


def test_drop_dead_instance(tmp_path):
    # READY never rises after the second edge, so OUT stays clamped at 0 V
    # and would pass for a wake of 0.1 us without the final-value check.
    dead = dropped_instance(2.05, 1.8, 1.85)
    dead["out"] = [(0, 0.0), (1.0, 0.0), (1.2, 1.6), (1.31, 0.0),
                   (1.6, 0.002), (1.7, 0.0), (STOP_US, 0.0)]
    live = dropped_instance(2.05, 1.8, 1.85)
    for order in ([dead, live], [live, dead]):
        path = drop_table(tmp_path / "d.txt", order)
        assert_fails(run("drop.py", path, "--min-final-v", 0.3),
                     "did not wake")
        assert len(wake_lines(run("drop.py", path))) == 6


@pytest.mark.parametrize("least, passes", [(0.3, True), (1.24, True),
                                           (1.26, False)])
def test_drop_final_value_bound(tmp_path, least, passes):
    # The live instance ends at 1.25 V.
    path = drop_table(tmp_path / "d.txt", [dropped_instance(2.05, 1.8, 1.85)])
    result = run("drop.py", path, "--min-final-v", least)
    if passes:
        assert figures(result)["t_wake_us"] == pytest.approx(1.375, rel=1e-5)
    else:
        assert_fails(result, "did not wake")
    assert_fails(run("drop.py", path, "--min-final-v", -0.1), "negative")


def test_drop_column_missing(tmp_path):
    path = drop_table(tmp_path / "d.txt", [dropped_instance(2.05, 1.8, 1.85)])
    lines = [" ".join(line.split()[:-1])
             for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run("drop.py", path), "groups of 5")


# -----------------------------------------------------------------------------
# bad input, every script
# -----------------------------------------------------------------------------

def good_transfer(path):
    return bowed_transfer(path, slope=0.45, bow=0.05, step=0.25,
                          outside=False)


def good_settle(path):
    return piecewise(path, [(t, 1.0 - math.exp(-t / 5.0))
                            for t in range(101)])


def good_follower(path):
    return follower_table(path, (0.5, 3.0, 0.2, -2.0, 0.1))


def good_window(path):
    return window_table(path, list(range(2, 9)))


def good_wake(path):
    return wake_table(path, [bump_level(1.8)])


def good_drop(path):
    return drop_table(path, [dropped_instance(2.05, 1.8, 1.85)])


SCRIPTS = {
    "transfer": ("transfer.py", "transfer.txt", [], good_transfer, 5),
    "settle":   ("settle.py", "settle.txt", ["--start", 0], good_settle, 3),
    "follower": ("follower.py", "follower.txt", [], good_follower, 1),
    "window":   ("window.py", "range.txt", [], good_window, 3),
    "wake":     ("wake.py", "wake.txt", [], good_wake, 3),
    "drop":     ("drop.py", "drop.txt", [], good_drop, 3),
}


def corrupt(path, how, min_rows):
    lines = path.read_text().splitlines()
    middle = len(lines) // 2
    fields = lines[middle].split()
    if how == "empty":
        lines = []
    elif how == "header only":
        lines = lines[:1]
    elif how == "no header":
        lines = lines[1:]
    elif how == "garbled":
        fields[-1] = "0.5x"
    elif how in ("nan", "-nan", "inf"):
        fields[-1] = how
    elif how == "short row":
        fields = fields[:-1]
    elif how == "long row":
        fields = fields + fields[-1:]
    elif how == "too few rows":
        lines = lines[:min_rows]
    if how in ("garbled", "nan", "-nan", "inf", "short row", "long row"):
        lines[middle] = "  ".join(fields)
    path.write_text("".join(line + "\n" for line in lines))


@pytest.mark.parametrize("key", SCRIPTS)
def test_good_input_passes(tmp_path, key):
    script, name, args, make, _ = SCRIPTS[key]
    make(tmp_path / name)
    assert figures(run(script, *args, signoff_dir=tmp_path))
    assert figures(run(script, tmp_path / name, *args))


BAD_FILES = ["empty", "header only", "no header", "garbled", "nan", "-nan",
             "inf", "short row", "long row", "too few rows"]


def check_missing_file(tmp_path, entry):
    script, name, args, _, _ = entry
    assert_fails(run(script, *args, signoff_dir=tmp_path))
    assert_fails(run(script, tmp_path / name, *args))
    assert_fails(run(script, *args))


def check_bad_file(tmp_path, entry, how):
    script, name, args, make, min_rows = entry
    path = make(tmp_path / name)
    corrupt(path, how, min_rows)
    assert_fails(run(script, path, *args))


@pytest.mark.parametrize("key", SCRIPTS)
def test_missing_file(tmp_path, key):
    check_missing_file(tmp_path, SCRIPTS[key])


@pytest.mark.parametrize("how", BAD_FILES)
@pytest.mark.parametrize("key", SCRIPTS)
def test_bad_file(tmp_path, key, how):
    check_bad_file(tmp_path, SCRIPTS[key], how)
