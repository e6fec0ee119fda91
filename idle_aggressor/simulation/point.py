import math
from dataclasses import dataclass

from .. import kit
from . import drivers, spice

EDGES = ("rise", "fall")

# A flip-flop's data change this long after its first clock edge has ended
# and before the measured one starts. Data taken in late leave the output at
# its start level, which the level after the edge then shows.
DATA_CLEARANCE_PS = 100.0

# The Liberty thresholds
DELAY_THRESHOLD = 0.5
TRANSITION_SHARES = (0.1, 0.9)

MEASURES = ("level_before", "level_after", "delay", "transition", "crossing_first", "crossing_last")


class PointError(Exception):
    pass


@dataclass(frozen=True)
class Schedule:
    ramp_ps: float
    clock: tuple
    data: tuple
    clock_rising: bool
    start_level: int
    # The measured window, from the start of the measured clock edge
    from_ps: float
    until_ps: float


@dataclass(frozen=True)
class PointRun:
    cell: str
    slew_ps: float
    load_ff: float
    edge: str
    delay_ps: float
    transition_ps: float
    folder: str


# INPUTS

def checked_role(cell, slew_ps, load_ff, edge):
    if edge not in EDGES:
        raise PointError(f"{cell}: output edge {edge!r} is not one of {', '.join(EDGES)}")
    if not drivers.positive(slew_ps):
        raise PointError(f"{cell}: clock slew {slew_ps!r} ps is not a positive finite number")
    if not drivers.positive(load_ff):
        raise PointError(f"{cell}: load {load_ff!r} fF is not a positive finite number")
    try:
        return kit.driver(cell)
    except kit.KitError as error:
        raise PointError(f"{cell}: {error}") from error


# SCHEDULE

def schedule(role, slew_ps, load_ff, edge):
    # A flip-flop takes the opposite level at a first clock edge, its data
    # change while the clock is low, and the clock rises again for the
    # measured edge and stays high. A clock gate, enabled throughout, starts
    # low from the operating point and rises with its clock; for a fall the
    # clock then falls. Each clock edge gets a window of drivers.window_ps
    # before the next one or the end, and the levels at both ends of the
    # measured window are checked.
    ramp = slew_ps / spice.SLEW_SHARE
    window = drivers.window_ps(ramp, load_ff)
    first = spice.FIRST_EDGE_PS
    start_level = 0 if edge == "rise" else 1
    if role.gate:
        clock = ((0, 0), (first, 0), (first + ramp, 1))
        enabled = ((0, 1),)
        if edge == "rise":
            return Schedule(ramp, clock, enabled, True, start_level, first, first + window)
        fall = first + window
        clock += ((fall, 1), (fall + ramp, 0))
        return Schedule(ramp, clock, enabled, False, start_level, fall, fall + window)
    taken, measured = spice.data_level(role, start_level), spice.data_level(role, 1 - start_level)
    fall = first + window
    change = fall + ramp + DATA_CLEARANCE_PS
    rise = change + spice.DATA_RAMP_PS + DATA_CLEARANCE_PS
    clock = ((0, 0), (first, 0), (first + ramp, 1), (fall, 1), (fall + ramp, 0), (rise, 0), (rise + ramp, 1))
    data = ((0, taken), (change, taken), (change + spice.DATA_RAMP_PS, measured))
    return Schedule(ramp, clock, data, True, start_level, rise, rise + window)


# DECK

def describe(cell, slew_ps, load_ff, edge):
    return f"{cell} at {slew_ps:g} ps and {load_ff:g} fF, output {edge}"


def deck(cell, slew_ps, load_ff, edge, chosen):
    role = checked_role(cell, slew_ps, load_ff, edge)
    plan = schedule(role, slew_ps, load_ff, edge)
    what = describe(cell, slew_ps, load_ff, edge)
    step = spice.MAX_STEP_PS
    end = plan.until_ps + step
    vdd = chosen.vdd
    low, high = (share * vdd for share in TRANSITION_SHARES)
    clock = plan.clock + ((end, plan.clock[-1][1]),)
    data = plan.data + ((end, plan.data[-1][1]),)
    text = spice.render(
        "point.sp.j2",
        title=f"idle-aggressor point {what} at {chosen.corner}",
        header=chosen.header,
        cell_files=spice.cell_files([cell], chosen),
        abstol=f"{spice.ABSTOL_A:g}",
        supply=spice.supply(end, step, what),
        clock=spice.pwl(spice.guarded(clock, step, f"{what}, clock"), f"{what}, clock"),
        data=spice.pwl(spice.guarded(data, step, f"{what}, {role.data}"), f"{what}, {role.data}"),
        nodes=spice.ports(cell, role.connections("clock", "data", "out")),
        cell=cell,
        load_ff=f"{load_ff:.9g}",
        start_volts=f"{plan.start_level * vdd:g}",
        max_step_ps=f"{step:g}",
        stop_ps=f"{end:.10g}",
        from_ps=f"{plan.from_ps:.10g}",
        until_ps=f"{plan.until_ps:.10g}",
        half=f"{DELAY_THRESHOLD * vdd:.9g}",
        trig=f"{low if edge == 'rise' else high:.9g}",
        targ=f"{high if edge == 'rise' else low:.9g}",
        clock_sense="rise" if plan.clock_rising else "fall",
        sense=edge,
    )
    return text, plan


# READING

def read_point(measures, plan, vdd, what):
    # Delay and transition in ps from the run's measurements, once the output
    # has been seen at its start rail before the edge, at the other rail
    # after it, and crossing 50% of VDD once between.
    missing = [name for name in MEASURES if name not in measures]
    if missing:
        raise PointError(f"{what}: no measurement {', '.join(missing)}")
    for name, time_ps, level in (("level_before", plan.from_ps, plan.start_level),
                                 ("level_after", plan.until_ps, 1 - plan.start_level)):
        volts = measures[name]
        if not abs(volts - level * vdd) <= drivers.SETTLED_SHARE * vdd:
            raise PointError(f"{what}: the output is at {volts:.4f} V at {time_ps:g} ps, not within "
                             f"{drivers.SETTLED_SHARE:.0%} of VDD of {level * vdd:g} V")
    first, last = measures["crossing_first"], measures["crossing_last"]
    if not first == last:
        raise PointError(f"{what}: the output crosses 50% of VDD more than once after {plan.from_ps:g} ps, "
                         f"first at {first:g} s and last at {last:g} s")
    found = []
    for name in ("delay", "transition"):
        value_ps = measures[name] * 1e12
        if not (math.isfinite(value_ps) and value_ps > 0):
            raise PointError(f"{what}: {name} {value_ps:g} ps is not a positive finite number")
        found.append(value_ps)
    return tuple(found)


# RUN

def run_folder(cell, slew_ps, load_ff, edge, chosen):
    return spice.runs_dir() / "points" / chosen.corner / f"{cell}_{slew_ps:g}ps_{load_ff:g}ff_{edge}"


def run_point(cell, slew_ps, load_ff, edge, chosen):
    text, plan = deck(cell, slew_ps, load_ff, edge, chosen)
    folder = run_folder(cell, slew_ps, load_ff, edge, chosen)
    result = spice.run_deck(folder, text, measures=MEASURES)
    what = f"{folder}: {describe(cell, slew_ps, load_ff, edge)}"
    delay_ps, transition_ps = read_point(result.measures, plan, chosen.vdd, what)
    return PointRun(cell, slew_ps, load_ff, edge, delay_ps, transition_ps, str(folder))
