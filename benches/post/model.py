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

TABLE_STEP     = 50e-9
TABLE_LAST     = 40
SWEEP_STEP     = 10e-9
SWEEP_LAST     = 200
I_MID          = 1.1e-6
RLOAD          = 100e3
VO_MARGIN      = 0.02
GRID_TOLERANCE = 1e-12
LN2   = math.log(2)
LN100 = math.log(100)

VDD_LOW  = 1.62
VDD_HIGH = 1.98

# supply deck: OUT at the corner's supply, 1.62 V and 1.98 V
SUPPLY_TIMES = (2e-6, 14e-6, 26e-6)

# dynamic decks: every event at 0.5 us, fits on a 10 ns grid
T_EVENT      = 0.5e-6
FIT_STEP     = 10e-9
FIT_SPAN     = 4.4e-6
FIT_ROUNDS   = 400
SAMPLE_TIMES = (0.5e-6, 1e-6, 2e-6, 4e-6)

LEVELS       = (0.0, 0.2e-6, 0.5e-6, 1.1e-6, 2.0e-6)
LEVEL_NAMES  = ("00", "02", "05", "11", "20")
STEP_PAIRS   = {"up": (0.5e-6, 1.5e-6), "dn": (1.5e-6, 0.5e-6)}

# a held wake between the levels, compared but not fitted
BETWEEN      = (0.8e-6, "08")

# supply dips of the dip deck: low level, supply back at 1.7 us
DIP_LEVELS   = (1.5, 1.2, 0.9)
DIP_NAMES    = ("15", "12", "09")
DIP_RETURN   = 1.7e-6
DIP_SAMPLES  = (0.5e-6, 1e-6, 2e-6)
READY_HELD   = 0.9

# case codes shared with sweep.sv
CASES = {0: "held", 1: "arriving", 2: "step from zero", 3: "step up",
         4: "step down", 5: "dip"}

DECK_NAMES = ("vo", "follower", "rout", "out", "supply", "wake", "arrive",
              "step", "dip")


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


def check_levels(currents, what):
    """Raise unless currents are exactly the input levels."""
    if len(currents) != len(LEVELS) or any(
            abs(a - b) > GRID_TOLERANCE for a, b in zip(currents, LEVELS)):
        raise wrdata.DataError(f"{what}: levels {currents} are not "
                               f"{list(LEVELS)}")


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


def wake_time(time, signal, start):
    """1 % wake time of a record, or None with the reason if it has none.

    The wake times are printed beside the rows' figures and judge nothing,
    so a record that never settles (a faulty core) must not void the run.
    """
    try:
        return wake_fit(time, signal, start)[2], None
    except wrdata.DataError as reason:
        return None, str(reason)


# -----------------------------------------------------------------------------
# Response shape
# -----------------------------------------------------------------------------

def free_response(error, velocity, natural, damping, elapsed):
    """Error and velocity of an unforced second-order system after elapsed.

    The system is natural^2 e'' + 2 damping natural e' + e = 0. The model
    evaluates the same three cases.
    """
    rate = 1.0 / natural
    if damping < 1.0 - 1e-6:
        decay = damping * rate
        ringing = rate * math.sqrt(1.0 - damping * damping)
        sine = (velocity + decay * error) / ringing
        envelope = math.exp(-decay * elapsed)
        c, s = math.cos(ringing * elapsed), math.sin(ringing * elapsed)
        return (envelope * (error * c + sine * s),
                envelope * ((sine * ringing - decay * error) * c
                            - (error * ringing + decay * sine) * s))
    if damping <= 1.0 + 1e-6:
        envelope = math.exp(-rate * elapsed)
        slope = velocity + rate * error
        return (envelope * (error + slope * elapsed),
                envelope * (velocity - rate * slope * elapsed))
    spread = rate * math.sqrt(damping * damping - 1.0)
    fast, slow = -damping * rate - spread, -damping * rate + spread
    part = (velocity - fast * error) / (slow - fast)
    rest = error - part
    return (part * math.exp(slow * elapsed) + rest * math.exp(fast * elapsed),
            slow * part * math.exp(slow * elapsed)
            + fast * rest * math.exp(fast * elapsed))


def shape_response(shape, start_value, target, elapsed):
    """Value at elapsed after an event, for a move from rest at start_value.

    shape is (delay, slew, natural, damping). The value holds for the delay.
    A move larger than 2 damping slew natural slews at slew until it is that
    close, then settles as the second-order system from the slew's velocity.
    """
    delay, slew, natural, damping = shape
    if elapsed < delay:
        return start_value
    elapsed -= delay
    distance = target - start_value
    sign = 1.0 if distance >= 0 else -1.0
    linear = 2.0 * damping * slew * natural
    if abs(distance) <= linear:
        error, _ = free_response(-distance, 0.0, natural, damping, elapsed)
        return target + error
    ramp = (abs(distance) - linear) / slew
    if elapsed < ramp:
        return start_value + sign * slew * elapsed
    error, _ = free_response(-sign * linear, sign * slew, natural, damping,
                             elapsed - ramp)
    return target + error


def nelder_mead(cost, start, scale, rounds):
    """Minimum of cost near start, by a fixed number of simplex rounds."""
    size = len(start)
    points = [list(start)]
    for index in range(size):
        point = list(start)
        point[index] += scale[index]
        points.append(point)
    values = [cost(point) for point in points]
    for _ in range(rounds):
        order = sorted(range(size + 1), key=values.__getitem__)
        points = [points[index] for index in order]
        values = [values[index] for index in order]
        centre = [sum(point[index] for point in points[:-1]) / size
                  for index in range(size)]

        def toward(factor):
            return [c + factor * (w - c) for c, w in zip(centre, points[-1])]

        reflected = toward(-1.0)
        reflected_value = cost(reflected)
        if reflected_value < values[0]:
            expanded = toward(-2.0)
            expanded_value = cost(expanded)
            if expanded_value < reflected_value:
                points[-1], values[-1] = expanded, expanded_value
            else:
                points[-1], values[-1] = reflected, reflected_value
        elif reflected_value < values[-2]:
            points[-1], values[-1] = reflected, reflected_value
        else:
            contracted = toward(0.5)
            contracted_value = cost(contracted)
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                for index in range(1, size + 1):
                    points[index] = [b + 0.5 * (p - b) for b, p
                                     in zip(points[0], points[index])]
                    values[index] = cost(points[index])
    best = min(range(size + 1), key=values.__getitem__)
    return points[best], values[best]


def shape_fit(time, signal, start, start_value, final):
    """Delay, slew, natural time and damping of the move after start.

    Least squares on a 10 ns grid over FIT_SPAN, against shape_response from
    start_value to final. Returns the shape and the RMS error in V.
    """
    if not time[0] <= start < start + FIT_SPAN <= time[-1]:
        raise wrdata.DataError(f"record ({time[0]:g} to {time[-1]:g} s) "
                               f"does not cover {start:g} s + {FIT_SPAN:g} s")
    distance = final - start_value
    if abs(distance) < 1e-3:
        raise wrdata.DataError(f"move of {distance * 1e3:.3f} mV is too "
                               f"small to fit")
    count = round(FIT_SPAN / FIT_STEP)
    grid = [index * FIT_STEP for index in range(count + 1)]
    record = [settle.value_at(time, signal, start + t) for t in grid]

    # start from the 10 % crossing and the steepest slope
    tenth = next(t for t, y in zip(grid, record)
                 if abs(y - start_value) >= 0.1 * abs(distance))
    slope = max(abs(b - a) for a, b in zip(record, record[1:])) / FIT_STEP

    # fitted in units of 1 us, 1 V/us and 100 ns
    def unscaled(point):
        return (point[0] * 1e-6, point[1] * 1e6, point[2] * 1e-7, point[3])

    def cost(point):
        delay, slew, natural, damping = unscaled(point)
        if delay < 0 or slew <= 0 or not 1e-9 < natural < 2e-6 \
                or not 0.05 < damping < 5:
            return math.inf
        shape = (delay, slew, natural, damping)
        return sum((shape_response(shape, start_value, final, t) - y) ** 2
                   for t, y in zip(grid, record))

    guess = [max(tenth - 0.1 * abs(distance) / slope, 0.0) * 1e6,
             slope * 1e-6, 0.5, 0.7]
    best, residue = nelder_mead(cost, guess, [0.02, 0.2 * guess[1], 0.2,
                                              0.1], FIT_ROUNDS)
    if not math.isfinite(residue):
        raise wrdata.DataError("shape fit found no valid point")
    return unscaled(best), math.sqrt(residue / len(grid))


def overshoot(time, signal, start, start_value, final):
    """Largest excursion past final after start, in the move's direction.

    Positive when the record passes its final value (an approach from
    beyond it), negative when it only approaches from the start side.
    """
    sign = 1.0 if final >= start_value else -1.0
    past = [sign * (y - final) for t, y in zip(time, signal) if t >= start]
    if not past:
        raise wrdata.DataError(f"no points after {start:g} s")
    return max(past)


# -----------------------------------------------------------------------------
# Comparison, supply and dips
# -----------------------------------------------------------------------------

def dynamic_error(entries):
    """Largest |model - transistors| over (level, case, time, model,
    transistors) entries, and the entry where it occurs."""
    worst, where = -1.0, None
    for entry in entries:
        level, case, instant, model_value, circuit_value = entry
        if not (math.isfinite(model_value) and math.isfinite(circuit_value)):
            raise wrdata.DataError(f"not a number at {case}, "
                                   f"{level * 1e6:g} uA, "
                                   f"{instant * 1e6:g} us")
        if abs(model_value - circuit_value) > worst:
            worst, where = abs(model_value - circuit_value), entry
    if where is None:
        raise wrdata.DataError("no dynamic points to compare")
    return worst, where


def supply_shift(corner_out, other_out):
    """OUT at another supply less OUT at the corner's, point by point."""
    if len(corner_out) != len(other_out):
        raise wrdata.DataError(f"supply tables differ in length: "
                               f"{len(corner_out)} and {len(other_out)}")
    return [b - a for a, b in zip(corner_out, other_out)]


def dip_recovery(time, supply, out, ready, nominal, back):
    """Figures of one supply dip.

    Returns whether READY held (above READY_HELD of the instance's own
    supply throughout), the lowest OUT, the peak excursion of OUT from its
    final value after the supply is back at back, and the time from back
    to the 1 % band of OUT (or 5 mV).
    """
    if not len(time) == len(supply) == len(out) == len(ready):
        raise wrdata.DataError("dip columns differ in length")
    if abs(supply[0] - nominal) > 1e-3 or abs(supply[-1] - nominal) > 1e-3:
        raise wrdata.DataError(f"supply does not start and end at "
                               f"{nominal:g} V")
    held = all(r >= READY_HELD * v for r, v in zip(ready, supply))
    final = out[-1]
    peak = max((y - final for t, y in zip(time, out) if t >= back),
               key=abs)
    recovery = settle.measure(time, out, back, "final", 1.0, 5.0, 5.0)
    return held, min(out), peak, recovery


def resume_minimum(levels, held):
    """Lowest dip level at and above which READY held in every dip.

    A supply that falls lower gives a full wake in the model. When READY
    fell even in the shallowest dip, every dip wakes (VDD_LOW is returned).
    """
    if not levels or len(levels) != len(held):
        raise wrdata.DataError("dip levels and results differ")
    lowest = VDD_LOW
    for level, ok in sorted(zip(levels, held), reverse=True):
        if not ok:
            break
        lowest = level
    return lowest


def deck_transient_ops(folder, names):
    """Transient operating points in every deck's log; any one fails."""
    counts = {name: wrdata.transient_ops(folder / f"{name}.log")
              for name in names}
    bad = [f"{name}.log ({count})" for name, count in counts.items() if count]
    if bad:
        raise wrdata.DataError("operating point solved as a transient in "
                               + ", ".join(bad))
    return sum(counts.values())


def columns_named(names, columns, wanted, path):
    """The columns whose header names are wanted, in that order."""
    found = dict(zip(names, columns))
    missing = [name for name in wanted if name not in found]
    if missing:
        raise wrdata.DataError(f"{path}: no column {', '.join(missing)}")
    return [found[name] for name in wanted]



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

def table_function(name, values, unit, form=".6f"):
    lines = [f"// {unit}",
             f"function automatic real {name}(input int k);",
             "  case (k)"]
    for index, value in enumerate(values[:-1]):
        lines.append(f"    {index:>2}:      return {value:{form}};")
    lines += [f"    default: return {values[-1]:{form}};",
              "  endcase",
              "endfunction",
              ""]
    return lines


def shape_function(name, shapes):
    """A table of shapes by level and column: delay, slew, natural time
    and damping."""
    lines = ["// delay (s), slew (V/s), natural time (s), damping",
             f"function automatic real {name}(input int k, input int column);",
             "  case (k * 4 + column)"]
    entries = [value for shape in shapes for value in shape]
    for index, value in enumerate(entries[:-1]):
        lines.append(f"    {index:>2}:      return {value:.6e};")
    lines += [f"    default: return {entries[-1]:.6e};",
              "  endcase",
              "endfunction",
              ""]
    return lines


def parameter_text(corner, vdd, temp, table, parameters, tables=(),
                   shapes=()):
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
    if shapes:
        lines.append(f"localparam int    LEVEL_LAST      = {len(LEVELS) - 1};")
    for name, value in parameters:
        lines.append(f"localparam real   {name:<15} = {value:.6e};")
    lines.append("")
    lines += table_function("vo_point", table, "VO (V) at k TABLE_STEP")
    for name, values, unit in tables:
        lines += table_function(name, values, unit, ".6e")
    for name, values in shapes:
        lines += shape_function(name, values)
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


def read_record(path, wanted, min_rows=100):
    names, columns = wrdata.read(path, None, min_rows)
    return columns[0], columns_named(names, columns, wanted, path)


def transistor_samples(records):
    """(case, level, time, value) at the sample times of every record.

    records maps (case code, level) to (time, signal, start).
    """
    samples = []
    for (case, level), (time, signal, start) in records.items():
        times = DIP_SAMPLES if case == 5 else SAMPLE_TIMES
        for instant in times:
            samples.append((case, level, instant,
                            settle.value_at(time, signal, start + instant)))
    return samples


def paired_samples(path, circuit):
    """Model samples of path matched to the transistors' samples.

    Returns (level, case name, time, model, transistors) for every
    transistor sample; one without its model sample fails.
    """
    _, (cases, levels, times, values) = wrdata.read(path, 4, 1)
    model_values = {}
    for case, level, instant, value in zip(cases, levels, times, values):
        model_values[round(case), round(level * 1e9),
                     round(instant * 1e9)] = value
    pairs = []
    for case, level, instant, value in circuit:
        key = (case, round(level * 1e9), round(instant * 1e9))
        if key not in model_values:
            raise wrdata.DataError(f"{path}: no model sample for "
                                   f"{CASES[case]} at {level * 1e6:g} uA, "
                                   f"{instant * 1e6:g} us")
        pairs.append((level, CASES[case], instant, model_values[key],
                      value))
    return pairs


def shape_table(fits, overshoots):
    lines = [" case            level_ua  delay_us  slew_v_us  natural_ns"
             "  damping  overshoot_mv  rms_mv"]
    for (case, level), ((delay, slew, natural, damping), rms) in fits.items():
        lines.append(f" {CASES[case]:<15} {level * 1e6:8.2f}  {delay * 1e6:8.4f}"
                     f"  {slew * 1e-6:9.4f}  {natural * 1e9:10.2f}"
                     f"  {damping:7.4f}  {overshoots[case, level] * 1e3:12.2f}"
                     f"  {rms * 1e3:6.2f}")
    return "\n".join(lines) + "\n"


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
        transient_ops = deck_transient_ops(folder, DECK_NAMES)

        # transfer table of VO
        _, (currents, vo) = wrdata.read(folder / "vo.txt", 2, TABLE_LAST + 1)
        check_grid(currents, TABLE_STEP, TABLE_LAST, "vo.txt")
        vo_mid = interpolate(currents, vo, I_MID)

        # OUT at both ends of the supply range
        time, signals = read_record(folder / "supply.txt",
                                    [f"v(out{s})" for s in LEVEL_NAMES])
        supply_out = [[settle.value_at(time, signal, instant)
                       for signal in signals] for instant in SUPPLY_TIMES]
        shifts = [supply_shift(supply_out[0], supply_out[1]),
                  supply_shift(supply_out[0], supply_out[2])]

        # follower over the table's range of VO
        _, (forced, out_forced) = wrdata.read(folder / "follower.txt", 2, 5)
        offset, gain = follower_fit(forced, out_forced, min(vo) - VO_MARGIN,
                                    max(vo) + VO_MARGIN, vo_mid)

        # output resistance
        _, (_, zout) = wrdata.read(folder / "rout.txt", 2, 1)
        rout = zout[0]

        # wake and step shapes, each move fitted from rest
        records, overshoots, fits = {}, {}, {}
        decks = (("wake", 0, LEVEL_NAMES), ("arrive", 1, LEVEL_NAMES[1:]),
                 ("step", 2, LEVEL_NAMES[1:]))
        for deck, case, suffixes in decks:
            time, signals = read_record(folder / f"{deck}.txt",
                                        [f"v(out{s})" for s in suffixes])
            for suffix, signal in zip(suffixes, signals):
                level = LEVELS[LEVEL_NAMES.index(suffix)]
                start_value = settle.value_at(time, signal, T_EVENT)
                if case != 2:
                    start_value = 0.0
                fits[case, level] = shape_fit(time, signal, T_EVENT,
                                              start_value, signal[-1])
                records[case, level] = (time, signal, T_EVENT)
                overshoots[case, level] = overshoot(
                    time, signal, T_EVENT, start_value, signal[-1])
        time, (between,) = read_record(folder / "wake.txt",
                                       [f"v(out{BETWEEN[1]})"])
        records[0, BETWEEN[0]] = (time, between, T_EVENT)
        time, signals = read_record(folder / "step.txt",
                                    ["v(outup)", "v(outdn)"])
        for code, suffix, signal in ((3, "up", signals[0]),
                                     (4, "dn", signals[1])):
            level = STEP_PAIRS[suffix][1]
            fits[code, level] = shape_fit(
                time, signal, T_EVENT,
                settle.value_at(time, signal, T_EVENT), signal[-1])
            records[code, level] = (time, signal, T_EVENT)
            overshoots[code, level] = overshoot(
                time, signal, T_EVENT,
                settle.value_at(time, signal, T_EVENT), signal[-1])

        # a step to zero and an input that arrives at zero take the
        # neighbouring sets
        held = [fits[0, level][0] for level in LEVELS]
        arrive = [fits[0, 0.0][0]] + [fits[1, level][0]
                                      for level in LEVELS[1:]]
        rise = [fits[2, LEVELS[1]][0]] + [fits[2, level][0]
                                          for level in LEVELS[1:]]

        # supply dips
        names, columns = wrdata.read(folder / "dip.txt", None, 100)
        dip_time = columns[0]
        dips = {}
        for level, suffix in zip(DIP_LEVELS, DIP_NAMES):
            supply, out, ready = columns_named(
                names, columns, [f"v(vdd{suffix})", f"v(out{suffix})",
                                 f"v(x{suffix}.ready)"], "dip.txt")
            dips[level] = dip_recovery(dip_time, supply, out, ready, vdd,
                                       DIP_RETURN)
            if level == DIP_LEVELS[0]:
                records[5, I_MID] = (dip_time, out, DIP_RETURN)
        resume = resume_minimum(list(dips), [dips[low][0] for low in dips])

        # parameter set
        parameters = [("VO_MID", vo_mid), ("FOLLOWER_OFFSET", offset),
                      ("FOLLOWER_GAIN", gain), ("ROUT", rout),
                      ("RLOAD_CHAR", RLOAD), ("VDD_LOW", VDD_LOW),
                      ("VDD_HIGH", VDD_HIGH), ("SUPPLY_RESUME", resume)]
        for prefix, code in (("UP", 3), ("DOWN", 4)):
            shape = fits[code, STEP_PAIRS["up" if code == 3 else "dn"][1]][0]
            for name, value in zip(("DELAY", "SLEW", "NATURAL", "DAMPING"),
                                   shape):
                parameters.append((f"{prefix}_{name}", value))
        (folder / "makneuron_params.svh").write_text(parameter_text(
            corner, vdd, temp, vo, parameters,
            [("level_point", LEVELS, "input (A) of level k"),
             ("supply_low_point", shifts[0],
              "OUT at VDD_LOW less OUT at VDD_CHAR (V), level k"),
             ("supply_high_point", shifts[1],
              "OUT at VDD_HIGH less OUT at VDD_CHAR (V), level k")],
            [("held_point", held), ("arrive_point", arrive),
             ("rise_point", rise)]))

        # model in Icarus against the whole-circuit sweep
        model_figures = run_model(folder, vdd)
        _, (model_currents, model_out) = wrdata.read(
            folder / "model_out.txt", 2, SWEEP_LAST + 1)
        check_grid(model_currents, SWEEP_STEP, SWEEP_LAST, "model_out.txt")
        _, (sweep_currents, sweep_out) = wrdata.read(folder / "out.txt", 2,
                                                     SWEEP_LAST + 1)
        check_grid(sweep_currents, SWEEP_STEP, SWEEP_LAST, "out.txt")
        error, where = largest_error(sweep_currents, model_out, sweep_out)

        # model at both supply ends against the transistors
        _, (model_levels, model_low, model_high) = wrdata.read(
            folder / "model_supply.txt", 3, len(LEVELS))
        check_levels(model_levels, "model_supply.txt")
        supply_error = max(
            largest_error(LEVELS, model_low, supply_out[1])[0],
            largest_error(LEVELS, model_high, supply_out[2])[0])

        # model waveforms against the transistors at the sample times
        entries = paired_samples(folder / "model_dynamic.txt",
                                 transistor_samples(records))
        dynamic, worst = dynamic_error(
            [entry for entry in entries if entry[1] != CASES[5]])
        dip_error, _ = dynamic_error(
            [entry for entry in entries if entry[1] == CASES[5]])

        time, (wake_zero, wake_mid) = read_record(
            folder / "wake.txt", ["v(out00)", "v(out11)"])
        t_wake_zero, zero_reason = wake_time(time, wake_zero, T_EVENT)
        t_wake_mid, mid_reason = wake_time(time, wake_mid, T_EVENT)
    except wrdata.DataError as error_message:
        wrdata.fail(error_message)

    (folder / "shapes.txt").write_text(shape_table(fits, overshoots))
    level, case, instant, _, _ = worst
    figures = [
        ("error_mv",             error * 1e3),
        ("error_at_ua",          where * 1e6),
        ("dynamic_error_mv",     dynamic * 1e3),
        ("dynamic_at_ua",        level * 1e6),
        ("dynamic_case",         next(c for c in CASES if CASES[c] == case)),
        ("dynamic_at_us",        instant * 1e6),
        ("supply_error_mv",      supply_error * 1e3),
        ("dip_error_mv",         dip_error * 1e3),
    ]
    if t_wake_mid is not None:
        figures.append(("t_wake_us", t_wake_mid * 1e6))
    figures.append(("t_wake_model_us", model_figures["t_wake_model_us"]))
    if t_wake_zero is not None:
        figures.append(("t_wake_zero_us", t_wake_zero * 1e6))
    figures += [
        ("t_wake_zero_model_us", model_figures["t_wake_zero_model_us"]),
        ("vo_zero_v",            vo[0]),
        ("vo_mid_v",             vo_mid),
        ("vo_full_v",            vo[-1]),
        ("offset_mv",            offset * 1e3),
        ("gain",                 gain),
        ("rout_ohm",             rout),
        ("supply_low_mid_mv",    shifts[0][LEVELS.index(I_MID)] * 1e3),
        ("supply_high_mid_mv",   shifts[1][LEVELS.index(I_MID)] * 1e3),
        ("supply_resume_v",      resume),
    ]
    for dip_level in DIP_LEVELS:
        held_ready, lowest, peak, recovery = dips[dip_level]
        tag = f"dip{dip_level * 10:02.0f}"
        figures += [(f"{tag}_ready_held", int(held_ready)),
                    (f"{tag}_out_min_v", lowest),
                    (f"{tag}_peak_mv", peak * 1e3),
                    (f"{tag}_recovery_us", recovery * 1e6)]
    figures.append(("transient_ops", transient_ops))
    wrdata.report(figures)
    print(f"model.py: worst dynamic difference at {level * 1e6:g} uA, "
          f"{case}, {instant * 1e6:g} us after the event")
    for what, reason in (("mid-scale", mid_reason), ("zero-input", zero_reason)):
        if reason:
            print(f"model.py: no {what} wake time on the transistors: {reason}")


if __name__ == "__main__":
    sys.exit(main())
