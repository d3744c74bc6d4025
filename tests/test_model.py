# -----------------------------------------------------------------------------
# test_model.py  checks of the model bench's measurements
# -----------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))

import model    # noqa: E402
import wrdata   # noqa: E402

LN2   = math.log(2)
LN100 = math.log(100)


def record(function, start, stop, step):
    count = round((stop - start) / step)
    time = [start + index * step for index in range(count + 1)]
    return time, [function(t) for t in time]


# -----------------------------------------------------------------------------
# grid
# -----------------------------------------------------------------------------

def test_grid_accepts_exact_steps():
    model.check_grid([k * 50e-9 for k in range(41)], 50e-9, 40, "vo")


def test_grid_rejects_missing_point():
    currents = [k * 50e-9 for k in range(41)]
    del currents[10]
    with pytest.raises(wrdata.DataError, match="40 points"):
        model.check_grid(currents, 50e-9, 40, "vo")


def test_grid_rejects_doubled_step():
    with pytest.raises(wrdata.DataError, match="point 1"):
        model.check_grid([k * 100e-9 for k in range(41)], 50e-9, 40, "vo")


# -----------------------------------------------------------------------------
# interpolation
# -----------------------------------------------------------------------------

def test_interpolation_between_and_beyond_points():
    xs, ys = [0.0, 1.0, 2.0], [0.5, 0.7, 1.3]
    assert model.interpolate(xs, ys, 1.5) == pytest.approx(1.0)
    assert model.interpolate(xs, ys, 0.25) == pytest.approx(0.55)
    assert model.interpolate(xs, ys, -1.0) == 0.5
    assert model.interpolate(xs, ys, 3.0) == 1.3


# -----------------------------------------------------------------------------
# follower fit
# -----------------------------------------------------------------------------

def follower_line(gain, intercept):
    vo = [0.70 + 0.01 * k for k in range(71)]
    out = [intercept + gain * v for v in vo]
    # points outside the window are far off the line and must be ignored
    out[0] = 0.0
    out[-1] = 1.8
    return vo, out


def test_follower_offset_and_gain():
    vo, out = follower_line(0.98, 0.003)
    offset, gain = model.follower_fit(vo, out, 0.75, 1.30, 1.0)
    assert gain == pytest.approx(0.98, abs=1e-9)
    assert offset == pytest.approx(0.003 + 0.98 - 1.0, abs=1e-9)


def test_follower_gain_of_half_is_not_one():
    vo, out = follower_line(0.49, 0.5)
    offset, gain = model.follower_fit(vo, out, 0.75, 1.30, 1.0)
    assert gain == pytest.approx(0.49, abs=1e-9)
    assert offset == pytest.approx(-0.01, abs=1e-9)


def test_follower_negative_offset_keeps_its_sign():
    vo, out = follower_line(1.0, -0.004)
    offset, _ = model.follower_fit(vo, out, 0.75, 1.30, 1.0)
    assert offset == pytest.approx(-0.004, abs=1e-9)


def test_follower_needs_points_in_window():
    vo, out = follower_line(1.0, 0.0)
    with pytest.raises(wrdata.DataError, match="at least 5"):
        model.follower_fit(vo, out, 1.5, 1.6, 1.0)


# -----------------------------------------------------------------------------
# wake-up fit
# -----------------------------------------------------------------------------

def delayed_rise(final, start, delay, tau):
    def signal(t):
        if t < start + delay:
            return 0.0
        return final * (1 - math.exp(-(t - start - delay) / tau))
    return signal


def test_wake_fit_of_a_delayed_first_order_rise():
    time, signal = record(delayed_rise(1.0, 1e-6, 0.4e-6, 0.1e-6),
                          0, 16e-6, 1e-9)
    delay, tau, t_wake, final, peak = model.wake_fit(time, signal, 1e-6)
    assert final == pytest.approx(1.0, rel=1e-6)
    assert peak == pytest.approx(1.0, rel=1e-6)
    assert t_wake == pytest.approx(0.4e-6 + 0.1e-6 * LN100, rel=2e-3)
    assert delay == pytest.approx(0.4e-6 + 0.1e-6 * LN2, rel=2e-3)
    assert tau == pytest.approx(0.1e-6 * (LN100 - LN2) / LN100, rel=5e-3)
    assert delay + tau * LN100 == pytest.approx(t_wake, rel=1e-9)


def test_wake_fit_of_a_snap_with_overshoot():
    # OUT snaps to 1.5 times its final value at 0.44 us and decays with
    # 0.3 us, so it enters the 1 % band at 0.44 us + 0.3 us * ln 50.
    def signal(t):
        if t < 1.44e-6:
            return 0.0
        return 0.8 * (1 + 0.5 * math.exp(-(t - 1.44e-6) / 0.3e-6))
    time, values = record(signal, 0, 16e-6, 1e-9)
    delay, tau, t_wake, final, peak = model.wake_fit(time, values, 1e-6)
    assert final == pytest.approx(0.8, rel=1e-6)
    assert peak == pytest.approx(1.2, rel=1e-6)
    assert delay == pytest.approx(0.44e-6, abs=2e-9)
    assert t_wake == pytest.approx(0.44e-6 + 0.3e-6 * math.log(50), rel=2e-3)
    assert tau == pytest.approx(0.3e-6 * math.log(50) / LN100, rel=5e-3)


def test_wake_fit_rejects_a_falling_record():
    time, signal = record(lambda t: 1.0 if t < 1.5e-6 else 0.5, 0, 16e-6,
                          1e-9)
    with pytest.raises(wrdata.DataError):
        model.wake_fit(time, signal, 1e-6)


def test_wake_fit_rejects_an_unsettled_record():
    time, signal = record(delayed_rise(1.0, 1e-6, 0.4e-6, 5e-6), 0, 16e-6,
                          1e-9)
    with pytest.raises(wrdata.DataError, match="not settled"):
        model.wake_fit(time, signal, 1e-6)


def test_wake_time_of_a_settled_record():
    time, signal = record(delayed_rise(1.0, 1e-6, 0.4e-6, 0.1e-6),
                          0, 16e-6, 1e-9)
    t_wake, reason = model.wake_time(time, signal, 1e-6)
    assert reason is None
    assert t_wake == pytest.approx(0.4e-6 + 0.1e-6 * LN100, rel=2e-3)


def test_wake_time_of_an_unsettled_record_is_none_with_its_reason():
    time, signal = record(delayed_rise(1.0, 1e-6, 0.4e-6, 5e-6), 0, 16e-6,
                          1e-9)
    t_wake, reason = model.wake_time(time, signal, 1e-6)
    assert t_wake is None
    assert "not settled" in reason


# -----------------------------------------------------------------------------
# largest error
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("model_values, where", [
    ([1.000, 1.003, 0.995], 2e-6),
    ([1.000, 0.997, 1.005], 2e-6),
    ([1.000, 1.006, 0.998], 1e-6),
    ([1.000, 0.994, 1.002], 1e-6),
])
def test_largest_error_takes_either_sign(model_values, where):
    error, at = model.largest_error([0.0, 1e-6, 2e-6], model_values,
                                    [1.0, 1.0, 1.0])
    assert error == pytest.approx(max(abs(v - 1.0) for v in model_values))
    assert at == where


def test_largest_error_rejects_nan():
    with pytest.raises(wrdata.DataError, match="not a number"):
        model.largest_error([0.0, 1e-6], [1.0, float("nan")], [1.0, 1.0])


def test_largest_error_rejects_unequal_lengths():
    with pytest.raises(wrdata.DataError, match="lengths differ"):
        model.largest_error([0.0, 1e-6], [1.0], [1.0, 1.0])


# -----------------------------------------------------------------------------
# parameter file and the whole command
# -----------------------------------------------------------------------------

def test_parameter_file_holds_every_point(tmp_path):
    table = [0.79 + 0.01 * k for k in range(41)]
    text = model.parameter_text("tt", 1.8, 27, table,
                                [("ROUT", 48.6), ("STEP_TAU", 80e-9)])
    assert "Do not edit" in text
    assert 'CORNER          = "tt"' in text
    assert "ROUT            = 4.860000e+01;" in text
    assert "     0:      return 0.790000;" in text
    assert "    39:      return 1.180000;" in text
    assert "default: return 1.190000;" in text


def test_command_fails_without_its_environment():
    env = {key: value for key, value in os.environ.items()
           if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable,
                             str(ROOT / "benches" / "post" / "model.py")],
                            cwd=ROOT, env=env, capture_output=True,
                            text=True, timeout=30)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR is not set" in result.stderr
