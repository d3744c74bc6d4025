#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# model.py  model parameters from block simulations, model against transistors
# -----------------------------------------------------------------------------

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import settle
import wrdata

ROOT  = Path(__file__).resolve().parents[2]
DECKS = ROOT / "benches" / "model"
MODEL = ROOT / "model" / "makneuron.sv"
SWEEP = DECKS / "sweep.sv"

TABLE_STEP   = 50e-9
TABLE_LAST   = 40
SWEEP_STEP   = 10e-9
SWEEP_LAST   = 200
I_MID        = 1.1e-6
RLOAD        = 100e3
T_ENABLE     = 1e-6
T_STEP       = 5e-6
VO_MARGIN    = 0.02
GRID_TOLERANCE = 1e-12
LN2   = math.log(2)
LN100 = math.log(100)

DECK_NAMES = ("vo", "follower", "rout", "wake", "step", "out")


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------

def check_grid(currents, step, last, what):
    """Raise unless currents run from 0 to last * step in steps of step."""
    if len(currents) != last + 1:
        raise wrdata.DataError(f"{what}: {len(currents)} points, expected "
                               f"{last + 1}")
    for index, current in enumerate(currents):
        if abs(current - index * step) > GRID_TOLERANCE:
            raise wrdata.DataError(f"{what}: point {index} is at "
                                   f"{current:g} A, expected "
                                   f"{index * step:g} A")


def interpolate(xs, ys, x):
    """Linear interpolation in a rising table, held at its ends."""
    if x <= xs[0]:
        return ys[0]
    for index in range(1, len(xs)):
        if x <= xs[index]:
            fraction = (x - xs[index - 1]) / (xs[index] - xs[index - 1])
            return ys[index - 1] + fraction * (ys[index] - ys[index - 1])
    return ys[-1]


def follower_fit(vo, out, low, high, vo_mid):
    """Offset at vo_mid and gain of the least-squares line of out on vo.

    Only the points with low <= vo <= high are fitted.
    """
    points = [(x, y) for x, y in zip(vo, out) if low <= x <= high]
    if len(points) < 5:
        raise wrdata.DataError(f"follower: {len(points)} points between "
                               f"{low:.3f} and {high:.3f} V, at least 5 "
                               f"needed")
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    gain = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    offset = mean_y + gain * (vo_mid - mean_x) - vo_mid
    return offset, gain


def first_rise(time, signal, start, level):
    """First time after start at which signal rises through level."""
    for index in range(1, len(time)):
        if time[index] <= start:
            continue
        before, after = signal[index - 1], signal[index]
        if before < level <= after:
            fraction = (level - before) / (after - before)
            return (time[index - 1]
                    + fraction * (time[index] - time[index - 1]))
    raise wrdata.DataError(f"signal never rises through {level:.4g} after "
                           f"{start:g} s")


def wake_fit(time, signal, start):
    """Delay, time constant, 1 % wake time, final and peak of a wake-up.

    The delay is the first rise through half the final value, and the time
    constant puts the 1 % point of a first-order rise from that delay where
    the record enters its 1 % band for good.
    """
    final = signal[-1]
    if final <= 0:
        raise wrdata.DataError(f"final value {final:g} V is not positive")
    t_wake = settle.measure(time, signal, start, "final", 1.0, 5.0)
    delay = first_rise(time, signal, start, final / 2) - start
    tau = (t_wake - delay) / LN100
    if tau <= 0:
        raise wrdata.DataError(f"wake time {t_wake:g} s is not after the "
                               f"delay {delay:g} s")
    peak = max(y for t, y in zip(time, signal) if t >= start)
    return delay, tau, t_wake, final, peak


def step_tau(time, signal, start):
    """First-order time constant with the same 1 % settling time."""
    t_settle = settle.measure(time, signal, start, "step", 1.0, 5.0)
    if t_settle <= 0:
        raise wrdata.DataError("output settled before the step")
    return t_settle / LN100, t_settle


def largest_error(currents, model, transistors):
    """Largest absolute difference and the current where it occurs."""
    if not len(currents) == len(model) == len(transistors):
        raise wrdata.DataError(f"lengths differ: {len(currents)} currents, "
                               f"{len(model)} model and {len(transistors)} "
                               f"transistor points")
    worst, where = -1.0, None
    for current, a, b in zip(currents, model, transistors):
        if not (math.isfinite(a) and math.isfinite(b)):
            raise wrdata.DataError(f"not a number at {current:g} A")
        if abs(a - b) > worst:
            worst, where = abs(a - b), current
    if where is None:
        raise wrdata.DataError("no points to compare")
    return worst, where


# -----------------------------------------------------------------------------
# Parameter file
# -----------------------------------------------------------------------------

def parameter_text(corner, vdd, temp, table, parameters):
    lines = [
        "// " + "-" * 77,
        f"// makneuron_params.svh  model parameters, {corner} corner",
        "// " + "-" * 77,
        "// Generated by the model bench (benches/post/model.py) from block",
        f"// simulations of the extracted core at {corner} ({vdd:g} V, {temp:g} C).",
        "// make model-params writes it into the model folder. Do not edit.",
        "",
        f'localparam string CORNER          = "{corner}";',
        f"localparam real   VDD_CHAR        = {vdd:.4g};",
        f"localparam real   TEMP_CHAR       = {temp:.4g};",
        f"localparam int    TABLE_LAST      = {TABLE_LAST};",
        f"localparam real   TABLE_STEP      = {TABLE_STEP:.6e};",
    ]
    for name, value in parameters:
        lines.append(f"localparam real   {name:<15} = {value:.6e};")
    lines += ["",
              "function automatic real vo_point(input int k);",
              "  case (k)"]
    for index, value in enumerate(table[:-1]):
        lines.append(f"    {index:>2}:      return {value:.6f};")
    lines += [f"    default: return {table[-1]:.6f};",
              "  endcase",
              "endfunction",
              ""]
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def simulate(folder, name):
    deck = folder / f"{name}.sp"
    shutil.copyfile(DECKS / f"{name}.sp", deck)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True, timeout=1800)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise wrdata.DataError(f"ngspice {name}.sp exited with "
                               f"{result.returncode}, see {name}.log")
    for line in (result.stdout + result.stderr).splitlines():
        if line.lower().startswith("error"):
            raise wrdata.DataError(f"ngspice {name}.sp: {line.strip()}")


def run_model(folder, vdd):
    build = folder / "sweep.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-I", str(folder), "-o", str(build),
         str(MODEL), str(SWEEP)], capture_output=True, text=True,
        timeout=300)
    if compile_run.returncode != 0:
        raise wrdata.DataError("iverilog failed: "
                               + (compile_run.stderr.strip() or "no message"))
    model_run = subprocess.run(["vvp", "-n", build.name, f"+vdd={vdd}"],
                               cwd=folder, capture_output=True, text=True,
                               timeout=600)
    (folder / "sweep.log").write_text(model_run.stdout + model_run.stderr)
    if model_run.returncode != 0:
        raise wrdata.DataError(f"vvp exited with {model_run.returncode}, "
                               f"see sweep.log")
    figures = {}
    for line in model_run.stdout.splitlines():
        name, equals, value = line.partition("=")
        if equals and name.strip() in ("t_wake_model_us",
                                       "t_wake_zero_model_us"):
            figures[name.strip()] = float(value)
    for name in ("t_wake_model_us", "t_wake_zero_model_us"):
        if name not in figures:
            raise wrdata.DataError(f"sweep.log has no {name}")
    return figures


def environment():
    values = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                 "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        value = os.environ.get(name)
        if not value:
            raise wrdata.DataError(f"{name} is not set")
        values[name] = value
    return values


def main():
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        corner = env["SIGNOFF_CORNER"]
        vdd, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])

        # decks include header.spice and cells.spice from their own folder
        for source, name in ((env["SIGNOFF_HEADER"], "header.spice"),
                             (env["SIGNOFF_NETLIST"], "cells.spice")):
            if Path(source).resolve() != (folder / name).resolve():
                shutil.copyfile(source, folder / name)
        (folder / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        for name in DECK_NAMES:
            simulate(folder, name)

        # transfer table of VO
        _, (currents, vo) = wrdata.read(folder / "vo.txt", 2, TABLE_LAST + 1)
        check_grid(currents, TABLE_STEP, TABLE_LAST, "vo.txt")
        vo_mid = interpolate(currents, vo, I_MID)

        # follower over the table's range of VO
        _, (forced, out_forced) = wrdata.read(folder / "follower.txt", 2, 5)
        offset, gain = follower_fit(forced, out_forced, min(vo) - VO_MARGIN,
                                    max(vo) + VO_MARGIN, vo_mid)

        # output resistance
        _, (_, zout) = wrdata.read(folder / "rout.txt", 2, 1)
        rout = zout[0]

        # wake-up and step
        _, (time, wake_zero) = wrdata.read(folder / "wake_zero.txt", 2, 3)
        delay_zero, tau_zero, t_wake_zero, _, peak_zero = wake_fit(
            time, wake_zero, T_ENABLE)
        _, (time, wake_mid) = wrdata.read(folder / "wake_mid.txt", 2, 3)
        delay_mid, tau_mid, t_wake_mid, _, peak_mid = wake_fit(
            time, wake_mid, T_ENABLE)
        _, (time, step) = wrdata.read(folder / "step.txt", 2, 3)
        tau_step, _ = step_tau(time, step, T_STEP)

        # parameter set
        parameters = [("VO_MID", vo_mid), ("FOLLOWER_OFFSET", offset),
                      ("FOLLOWER_GAIN", gain), ("ROUT", rout),
                      ("RLOAD_CHAR", RLOAD), ("I_MID", I_MID),
                      ("WAKE_DELAY_ZERO", delay_zero),
                      ("WAKE_TAU_ZERO", tau_zero),
                      ("WAKE_DELAY_MID", delay_mid),
                      ("WAKE_TAU_MID", tau_mid), ("STEP_TAU", tau_step)]
        (folder / "makneuron_params.svh").write_text(
            parameter_text(corner, vdd, temp, vo, parameters))

        # model in Icarus against the whole-circuit sweep
        model_figures = run_model(folder, vdd)
        _, (model_currents, model_out) = wrdata.read(
            folder / "model_out.txt", 2, SWEEP_LAST + 1)
        check_grid(model_currents, SWEEP_STEP, SWEEP_LAST, "model_out.txt")
        _, (sweep_currents, sweep_out) = wrdata.read(folder / "out.txt", 2,
                                                     SWEEP_LAST + 1)
        check_grid(sweep_currents, SWEEP_STEP, SWEEP_LAST, "out.txt")
        error, where = largest_error(sweep_currents, model_out, sweep_out)
    except wrdata.DataError as error_message:
        wrdata.fail(error_message)

    wrdata.report([
        ("error_mv",             error * 1e3),
        ("error_at_ua",          where * 1e6),
        ("t_wake_us",            t_wake_mid * 1e6),
        ("t_wake_model_us",      model_figures["t_wake_model_us"]),
        ("t_wake_zero_us",       t_wake_zero * 1e6),
        ("t_wake_zero_model_us", model_figures["t_wake_zero_model_us"]),
        ("vo_zero_v",            vo[0]),
        ("vo_mid_v",             vo_mid),
        ("vo_full_v",            vo[-1]),
        ("offset_mv",            offset * 1e3),
        ("gain",                 gain),
        ("rout_ohm",             rout),
        ("wake_peak_v",          peak_mid),
        ("wake_peak_zero_v",     peak_zero),
        ("wake_delay_us",        delay_mid * 1e6),
        ("wake_tau_us",          tau_mid * 1e6),
        ("wake_delay_zero_us",   delay_zero * 1e6),
        ("wake_tau_zero_us",     tau_zero * 1e6),
        ("step_tau_us",          tau_step * 1e6),
    ])


if __name__ == "__main__":
    sys.exit(main())
