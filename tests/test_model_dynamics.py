# -----------------------------------------------------------------------------
# test_model_dynamics.py  checks of the model bench's shape, supply and dip
# -----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))

import model    # noqa: E402
import settle   # noqa: E402
import wrdata   # noqa: E402

SHAPE = (1.8e-6, 2e6, 55e-9, 0.6)   # delay, slew, natural time, damping


def record(function, start, stop, step):
    count = round((stop - start) / step)
    time = [start + index * step for index in range(count + 1)]
    return time, [function(t) for t in time]


# -----------------------------------------------------------------------------
# second-order response
# -----------------------------------------------------------------------------

def test_free_response_critically_damped():
    # e(t) = -exp(-t/T) (1 + t/T) from rest at -1
    error, velocity = model.free_response(-1.0, 0.0, 50e-9, 1.0, 50e-9)
    assert error == pytest.approx(-2 * math.exp(-1), rel=1e-9)
    assert velocity == pytest.approx(math.exp(-1) / 50e-9, rel=1e-9)


def test_free_response_underdamped_rings_past_zero():
    # From rest at -1 the first extreme is at pi / ringing, past zero by
    # exp(-pi damping / sqrt(1 - damping^2)).
    natural, damping = 100e-9, 0.5
    ringing = math.sqrt(1 - damping ** 2) / natural
    error, velocity = model.free_response(-1.0, 0.0, natural, damping,
                                          math.pi / ringing)
    assert error == pytest.approx(
        math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2)), rel=1e-9)
    assert velocity == pytest.approx(0.0, abs=1e-3)


def test_free_response_overdamped_never_crosses():
    natural, damping = 100e-9, 2.0
    values = [model.free_response(-1.0, 0.0, natural, damping,
                                  k * 20e-9)[0] for k in range(200)]
    assert all(v < 0 for v in values)
    assert values == sorted(values)
    slow = (-damping + math.sqrt(damping ** 2 - 1)) / natural
    assert values[-1] / values[-2] == pytest.approx(math.exp(slow * 20e-9),
                                                    rel=1e-3)


@pytest.mark.parametrize("damping", [0.4, 1.0, 1.7])
def test_free_response_velocity_is_the_slope(damping):
    step = 1e-12
    for elapsed in (0.0, 30e-9, 120e-9):
        before, velocity = model.free_response(-0.3, 2e6, 60e-9, damping,
                                               elapsed)
        after, _ = model.free_response(-0.3, 2e6, 60e-9, damping,
                                       elapsed + step)
        assert velocity == pytest.approx((after - before) / step, rel=1e-4)


def test_shape_holds_for_the_delay_then_slews():
    assert model.shape_response(SHAPE, 0.0, 1.0, 1.79e-6) == 0.0
    assert model.shape_response(SHAPE, 0.0, 1.0, 1.9e-6) == \
        pytest.approx(0.2, rel=1e-9)


def test_shape_hands_over_at_the_linear_range():
    linear = 2 * 0.6 * 2e6 * 55e-9
    handover = 1.8e-6 + (1.0 - linear) / 2e6
    before = model.shape_response(SHAPE, 0.0, 1.0, handover - 1e-12)
    after = model.shape_response(SHAPE, 0.0, 1.0, handover + 1e-12)
    assert before == pytest.approx(1.0 - linear, abs=1e-5)
    assert after == pytest.approx(1.0 - linear, abs=1e-5)
    assert model.shape_response(SHAPE, 0.0, 1.0, 20e-6) == \
        pytest.approx(1.0, abs=1e-9)


def test_shape_falls_as_it_rises():
    for elapsed in (1.9e-6, 2.1e-6, 2.4e-6, 3e-6):
        rise = model.shape_response(SHAPE, 0.2, 1.0, elapsed) - 0.2
        fall = 1.0 - model.shape_response(SHAPE, 1.0, 0.2, elapsed)
        assert rise == pytest.approx(fall, rel=1e-9)


def test_small_shape_is_a_step_response_from_rest():
    shape = (40e-9, 2e6, 50e-9, 1.0)
    value = model.shape_response(shape, 0.8, 0.85, 90e-9)
    assert value == pytest.approx(0.85 - 0.05 * 2 * math.exp(-1), rel=1e-9)


# -----------------------------------------------------------------------------
# shape fit
# -----------------------------------------------------------------------------

def test_nelder_mead_finds_a_bowl():
    best, value = model.nelder_mead(
        lambda p: (p[0] - 3) ** 2 + 4 * (p[1] + 1) ** 2, [0.0, 0.0],
        [1.0, 1.0], 200)
    assert best[0] == pytest.approx(3, abs=1e-4)
    assert best[1] == pytest.approx(-1, abs=1e-4)
    assert value == pytest.approx(0, abs=1e-8)


def shaped_record(shape, start_value, final, start=0.5e-6):
    return record(lambda t: model.shape_response(shape, start_value, final,
                                                 t - start)
                  if t >= start else start_value, 0, 6e-6, 5e-9)


@pytest.mark.parametrize("shape, start_value, final", [
    ((1.8e-6, 2e6, 55e-9, 0.6), 0.0, 1.03),
    ((1.3e-6, 1e6, 110e-9, 0.6), 0.0, 0.78),
    ((50e-9, 1.5e6, 38e-9, 0.93), 0.78, 1.22),
    ((40e-9, 1.4e6, 30e-9, 1.12), 1.11, 0.90),
])
def test_shape_fit_recovers_known_shapes(shape, start_value, final):
    time, signal = shaped_record(shape, start_value, final)
    fitted, rms = model.shape_fit(time, signal, 0.5e-6, start_value, final)
    assert rms < 1e-4
    assert fitted[0] == pytest.approx(shape[0], abs=3e-9)
    assert fitted[1] == pytest.approx(shape[1], rel=0.05)
    assert fitted[2] == pytest.approx(shape[2], rel=0.05)
    assert fitted[3] == pytest.approx(shape[3], rel=0.05)


def test_shape_fit_needs_a_long_enough_record():
    time, signal = shaped_record(SHAPE, 0.0, 1.0)
    with pytest.raises(wrdata.DataError, match="does not cover"):
        model.shape_fit(time, signal, 2e-6, 0.0, 1.0)


def test_shape_fit_needs_a_move():
    time, signal = record(lambda t: 0.8, 0, 6e-6, 5e-9)
    with pytest.raises(wrdata.DataError, match="too small"):
        model.shape_fit(time, signal, 0.5e-6, 0.8, 0.8)


@pytest.mark.parametrize("start_value, final", [(0.0, 1.0), (1.0, 0.0)])
def test_overshoot_of_a_ringing_approach_is_positive(start_value, final):
    sign = 1 if final > start_value else -1
    time, values = record(lambda t: final + sign * 0.03 if 1e-6 <= t < 2e-6
                          else (start_value if t < 1e-6 else final),
                          0, 4e-6, 10e-9)
    assert model.overshoot(time, values, 0.5e-6, start_value, final) == \
        pytest.approx(0.03, abs=1e-12)


@pytest.mark.parametrize("start_value, final", [(0.0, 1.0), (1.0, 0.0)])
def test_overshoot_of_a_one_sided_approach_is_negative(start_value, final):
    sign = 1 if final > start_value else -1
    time, values = record(lambda t: final - sign * 0.002 * math.exp(-t / 1e-6),
                          0, 4e-6, 10e-9)
    assert model.overshoot(time, values, 0.5e-6, start_value,
                           values[-1]) == pytest.approx(0.0, abs=1e-12)
    assert model.overshoot(time, values, 0.5e-6, start_value, final) == \
        pytest.approx(-0.002 * math.exp(-4), rel=1e-6)


# -----------------------------------------------------------------------------
# dynamic comparison
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_dynamic_error_picks_the_worst_either_order(order):
    entries = [(0.0, "held", 2e-6, 0.780, 0.779),
               (1.1e-6, "arriving", 1e-6, 1.010, 1.030),
               (2.0e-6, "step from zero", 0.5e-6, 1.22, 1.225)][::order]
    worst, where = model.dynamic_error(entries)
    assert worst == pytest.approx(0.020)
    assert where[:3] == (1.1e-6, "arriving", 1e-6)


def test_dynamic_error_takes_either_sign():
    worst, where = model.dynamic_error([(0.0, "held", 2e-6, 0.70, 0.75),
                                        (0.0, "held", 4e-6, 0.77, 0.75)])
    assert worst == pytest.approx(0.05)
    assert where[2] == 2e-6


def test_dynamic_error_rejects_nan_and_nothing():
    with pytest.raises(wrdata.DataError, match="not a number"):
        model.dynamic_error([(0.0, "held", 2e-6, float("nan"), 0.7)])
    with pytest.raises(wrdata.DataError, match="no dynamic points"):
        model.dynamic_error([])


def test_transistor_samples_at_the_sample_times():
    time, signal = record(lambda t: t * 1e5, 0, 10e-6, 10e-9)
    samples = model.transistor_samples({(0, 0.2e-6): (time, signal, 0.5e-6),
                                        (5, 1.1e-6): (time, signal, 1.7e-6)})
    assert [s[2] for s in samples] == [0.5e-6, 1e-6, 2e-6, 4e-6,
                                       0.5e-6, 1e-6, 2e-6]
    assert samples[2][3] == pytest.approx(0.25)
    assert samples[-1][3] == pytest.approx(0.37)


def write_model_samples(path, rows):
    path.write_text(" case iin time out\n" + "".join(
        f" {c} {l:.10e} {t:.10e} {v:.10e}\n" for c, l, t, v in rows))


def test_paired_samples_match_by_case_level_and_time(tmp_path):
    path = tmp_path / "model_dynamic.txt"
    write_model_samples(path, [(0, 0.2e-6, 2e-6, 0.81),
                               (1, 0.2e-6, 2e-6, 0.82)])
    pairs = model.paired_samples(path, [(1, 0.2e-6, 2e-6, 0.80),
                                        (0, 0.2e-6, 2e-6, 0.79)])
    assert pairs == [(0.2e-6, "arriving", 2e-6, 0.82, 0.80),
                     (0.2e-6, "held", 2e-6, 0.81, 0.79)]


def test_paired_samples_fail_without_a_model_sample(tmp_path):
    path = tmp_path / "model_dynamic.txt"
    write_model_samples(path, [(0, 0.2e-6, 2e-6, 0.81)])
    with pytest.raises(wrdata.DataError, match="no model sample"):
        model.paired_samples(path, [(0, 0.2e-6, 4e-6, 0.80)])


def test_paired_samples_fail_on_a_garbled_or_missing_file(tmp_path):
    path = tmp_path / "model_dynamic.txt"
    path.write_text(" case iin time out\n 0 2e-7 2e-6\n")
    with pytest.raises(wrdata.DataError, match="3 columns"):
        model.paired_samples(path, [(0, 0.2e-6, 2e-6, 0.80)])
    with pytest.raises(wrdata.DataError, match="cannot read"):
        model.paired_samples(tmp_path / "missing.txt", [])


# -----------------------------------------------------------------------------
# supply and dips
# -----------------------------------------------------------------------------

def test_supply_shift_point_by_point():
    assert model.supply_shift([0.78, 1.22], [0.77, 1.215]) == \
        pytest.approx([-0.010, -0.005])
    assert model.supply_shift([0.78, 1.22], [0.79, 1.23]) == \
        pytest.approx([0.010, 0.010])
    with pytest.raises(wrdata.DataError, match="differ in length"):
        model.supply_shift([0.78, 1.22], [0.77])


def test_levels_must_be_the_table_levels():
    model.check_levels(list(model.LEVELS), "model_supply.txt")
    with pytest.raises(wrdata.DataError, match="are not"):
        model.check_levels([0.0, 0.0, 0.0, 1e-6, 2e-6], "model_supply.txt")


def dip_record(low, ready_low, bump):
    """Supply at 1.8 V dipping to low from 0.6 to 1.6 us, back at 1.7 us,
    and OUT at 1.03 V bumped by bump on the return, decaying with 50 ns."""
    def supply(t):
        return settle.value_at([0, 0.5e-6, 0.6e-6, 1.6e-6, 1.7e-6, 5e-6],
                               [1.8, 1.8, low, low, 1.8, 1.8], t)

    def out(t):
        if t < 1.7e-6:
            return 1.03 - 0.02 * (1.8 - supply(t))
        return 1.03 + bump * math.exp(-(t - 1.7e-6) / 50e-9)
    time = [k * 5e-9 for k in range(1001)]
    vdd = [supply(t) for t in time]
    ready = [v if ready_low is None or not 0.6e-6 <= t <= 1.6e-6
             else ready_low for t, v in zip(time, vdd)]
    return time, vdd, [out(t) for t in time], ready


def test_dip_recovery_of_a_held_dip():
    held, lowest, peak, recovery = model.dip_recovery(
        *dip_record(1.5, None, 0.135), 1.8, 1.7e-6)
    assert held
    assert lowest == pytest.approx(1.03 - 0.02 * 0.3)
    assert peak == pytest.approx(0.135)
    # into the 1 % band (10.3 mV) at 50 ns ln(135 / 10.3)
    assert recovery == pytest.approx(50e-9 * math.log(135 / 10.3), rel=0.02)


def test_dip_recovery_sees_ready_fall():
    held, _, peak, _ = model.dip_recovery(*dip_record(1.2, 0.1, -0.3), 1.8,
                                          1.7e-6)
    assert not held
    assert peak == pytest.approx(-0.3)


def test_dip_recovery_needs_the_supply_back():
    time, vdd, out, ready = dip_record(1.5, None, 0.1)
    vdd[-1] = 1.5
    with pytest.raises(wrdata.DataError, match="start and end"):
        model.dip_recovery(time, vdd, out, ready, 1.8, 1.7e-6)


@pytest.mark.parametrize("levels, held, expected", [
    ([1.5, 1.2, 0.9], [True, True, True], 0.9),
    ([0.9, 1.2, 1.5], [True, True, True], 0.9),
    ([1.5, 1.2, 0.9], [True, False, True], 1.5),
    ([0.9, 1.2, 1.5], [True, False, True], 1.5),
    ([1.5, 1.2, 0.9], [False, True, True], model.VDD_LOW),
])
def test_resume_minimum(levels, held, expected):
    assert model.resume_minimum(levels, held) == expected


def test_resume_minimum_needs_results():
    with pytest.raises(wrdata.DataError):
        model.resume_minimum([1.5, 1.2], [True])


# -----------------------------------------------------------------------------
# deck logs and columns
# -----------------------------------------------------------------------------

def write_log(path, transient):
    path.write_text("Circuit: * deck\n"
                    + ("Note: Transient op started\n" if transient else "")
                    + "No. of Data Rows : 10\n")


def test_deck_logs_without_transient_points(tmp_path):
    for name in ("wake", "step"):
        write_log(tmp_path / f"{name}.log", False)
    assert model.deck_transient_ops(tmp_path, ("wake", "step")) == 0


def test_deck_log_with_a_transient_point_fails(tmp_path):
    write_log(tmp_path / "wake.log", False)
    write_log(tmp_path / "step.log", True)
    with pytest.raises(wrdata.DataError, match="step.log"):
        model.deck_transient_ops(tmp_path, ("wake", "step"))


def test_deck_log_missing_or_garbled_fails(tmp_path):
    with pytest.raises(wrdata.DataError, match="cannot read"):
        model.deck_transient_ops(tmp_path, ("wake",))
    (tmp_path / "wake.log").write_text("nothing here\n")
    with pytest.raises(wrdata.DataError, match="not an ngspice run log"):
        model.deck_transient_ops(tmp_path, ("wake",))


def test_columns_by_name():
    names = ["time", "v(out02)", "v(out00)"]
    columns = [[0.0], [0.83], [0.78]]
    assert model.columns_named(names, columns, ["v(out00)", "v(out02)"],
                               "wake.txt") == [[0.78], [0.83]]
    with pytest.raises(wrdata.DataError, match=r"no column v\(out05\)"):
        model.columns_named(names, columns, ["v(out05)"], "wake.txt")


# -----------------------------------------------------------------------------
# parameter file
# -----------------------------------------------------------------------------

def test_parameter_file_holds_shapes_and_tables():
    text = model.parameter_text(
        "tt", 1.8, 27, [0.78] * 41, [("SUPPLY_RESUME", 0.9)],
        [("level_point", model.LEVELS, "A")],
        [("held_point", [(1.8e-6, 2e6, 55e-9, 0.6)] * 4
          + [(1.7e-6, 2.1e6, 54e-9, 0.59)])])
    assert "LEVEL_LAST      = 4;" in text
    assert "SUPPLY_RESUME   = 9.000000e-01;" in text
    assert "     1:      return 2.000000e-07;" in text
    assert ("function automatic real held_point(input int k, "
            "input int column);") in text
    assert "  case (k * 4 + column)" in text
    assert "     1:      return 2.000000e+06;" in text
    assert "    18:      return 5.400000e-08;" in text
    assert "default: return 5.900000e-01;" in text
