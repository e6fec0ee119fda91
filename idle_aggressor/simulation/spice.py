import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from .. import kit
from ..model import nets
from . import measure

DECKS = Path(__file__).resolve().parent / "decks"
TEMPLATES = jinja2.Environment(
    loader=jinja2.FileSystemLoader(DECKS),
    undefined=jinja2.StrictUndefined,
    trim_blocks=True,
    lstrip_blocks=True,
    keep_trailing_newline=True,
)

# Times in ps from the start of a coupled-net run.
FIRST_EDGE_PS = 20.0
HALF_PERIOD_PS = 100.0
# The first clock pulse holds each level at least this long, so a slow clock's
# pulse grows with its ramp.
SETTLED_PS = 50.0
DATA_RAMP_PS = 10.0
LATCH_LEAD_PS = 20.0
DRIVER_ALLOWANCE_PS = 100.0
MAX_STEP_PS = 2.0

# How a run reaches the measured edge: a first clock pulse and a settling
# window, or each driver's storage nodes held by .ic in the operating point.
SETTLE = "settle"
IC = "ic"
STARTS = (SETTLE, IC)

# Newton's absolute current tolerance in a coupled-net run, in A. At the
# default of 1 pA a net with three DHLx1 latches needed about 20 iterations a
# time point once its lines had settled, because the branch currents of its
# ideal sources did not meet it, and ran four to five times longer.
ABSTOL_A = 1e-11

# ngspice's own absolute current tolerance, against which the decks' is checked
DEFAULT_ABSTOL_A = 1e-12
TOLERANCES = ("default", "decks")

# A run that reaches a source's corner, or its own end, after a long stretch
# of maximum steps can arrive a few hundred ULPs short of it (3e-22 s on a
# 600 um net), further than ngspice 45 takes for the point itself. It then
# stops with 'Timestep too small' there: at the end of that net's runs, and at
# a latch clock's corner in one of its runs at ngspice's default current
# tolerance. Each corner and the end therefore get a guard point half a
# maximum step before them on the same straight segment, which restarts the
# steps so that the corner is met exactly. A guard a whole step before can lie
# on the same lattice of steps, and with the end's guard alone there the run
# stopped as before.
GUARD_SHARE = 0.5

# The kit's Liberty gives slews between 10% and 90% of the swing.
SLEW_SHARE = 0.8

FAILURE = re.compile(
    r"^[ \t]*error\b|simulation\(s\) aborted|timestep too small|iteration limit reached|failed!",
    re.IGNORECASE | re.MULTILINE,
)
MEASURE_LINE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


class SpiceError(Exception):
    pass


@dataclass
class RunResult:
    folder: Path
    measures: dict
    waveforms: dict
    cpu_seconds: float


@dataclass(frozen=True)
class Setting:
    corner: str
    vdd: float
    header: Path
    signoff_netlist: Path | None


# SETTING

def setting(corner_name):
    chosen = kit.corner(corner_name)
    if "SIGNOFF_HEADER" not in os.environ:
        return Setting(chosen.name, chosen.vdd, kit.corner_header(chosen.name), None)
    for key in ("SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        if not os.environ.get(key):
            raise SpiceError(f"SIGNOFF_HEADER is set but {key} is not")
    if os.environ["SIGNOFF_CORNER"] != chosen.name:
        raise SpiceError(f"signoff runs corner {os.environ['SIGNOFF_CORNER']}, the bench asked for {chosen.name}")
    vdd = float(os.environ["SIGNOFF_VDD"])
    if not math.isclose(vdd, chosen.vdd, rel_tol=1e-9):
        raise SpiceError(f"signoff gives VDD {vdd} V at {chosen.name}, our corner table {chosen.vdd} V")
    return Setting(chosen.name, vdd, Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]))


def runs_dir():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "runs"
    return kit.build_dir() / "runs"


def signoff_cells(chosen):
    if chosen.signoff_netlist is None:
        return set()
    if not chosen.signoff_netlist.is_file():
        raise SpiceError(f"SIGNOFF_NETLIST {chosen.signoff_netlist} does not exist")
    text = chosen.signoff_netlist.read_text()
    return set(re.findall(r"^\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE))


def cell_files(cells, chosen):
    # Signoff's netlist holds the bench's own cell; every other cell comes from
    # our preparation.
    files = []
    covered = signoff_cells(chosen) & set(cells)
    if covered:
        files.append(chosen.signoff_netlist)
    files.extend(kit.prepare_cell(cell) for cell in sorted(set(cells) - covered))
    return files


# RENDERING

def render(template, **context):
    text = TEMPLATES.get_template(template).render(**context)
    if not text.startswith("* "):
        raise SpiceError(f"deck from {template} does not start with a title line")
    return text


def pwl(points, what):
    # ngspice runs a source whose times do not increase without a word, so
    # the times are checked as the deck prints them.
    if not isinstance(points, (list, tuple)) or not points:
        raise SpiceError(f"{what}: the PWL source needs a list of points, not {points!r}")
    words, previous = [], None
    for point in points:
        try:
            time_ps, level = point
            printed, level = float(f"{float(time_ps):.10g}"), float(level)
        except (TypeError, ValueError):
            raise SpiceError(f"{what}: PWL point {point!r} is not a time in ps and a level") from None
        if not (math.isfinite(printed) and math.isfinite(level)) or printed < 0:
            raise SpiceError(f"{what}: PWL point {point!r} needs a time of 0 or more and a finite level")
        if previous is not None and not printed > previous[0]:
            raise SpiceError(f"{what}: PWL times must increase, and ({printed:g} ps, {level:g}) "
                             f"follows ({previous[0]:g} ps, {previous[1]:g})")
        previous = (printed, level)
        value = "0" if level == 0 else "{vdd}" if level == 1 else f"{{{level:.9g}*vdd}}"
        words.append(f"{printed:.10g}p {value}")
    return " ".join(words)


def guarded(points, max_step_ps, what):
    # The points with a guard before each corner, at the level of the
    # segment it lies on. A segment too short to hold one is an error.
    if not points:
        raise SpiceError(f"{what}: the PWL source needs at least one point")
    try:
        points = [(float(time_ps), float(level)) for time_ps, level in points]
    except (TypeError, ValueError):
        raise SpiceError(f"{what}: PWL points {points!r} are not times in ps and levels") from None
    found = [points[0]]
    for (early, before), (late, after) in zip(points, points[1:]):
        guard = late - GUARD_SHARE * max_step_ps
        if not guard > early:
            raise SpiceError(f"{what}: the segment from {early:g} to {late:g} ps is too short for a guard point "
                             f"{GUARD_SHARE * max_step_ps:g} ps before its end")
        found += [(guard, before + (after - before) * (guard - early) / (late - early)), (late, after)]
    return found


def supply(end_ps, max_step_ps, what):
    # VDD throughout, with a guard before the end of the run
    return pwl(guarded([(0, 1), (end_ps, 1)], max_step_ps, f"{what}, supply"), f"{what}, supply")


def ports(cell, connections):
    return " ".join(connections[pin] for pin in kit.pins(cell))


@dataclass(frozen=True)
class Timing:
    ramp_ps: float
    settle_ps: float
    data_change_ps: float
    latch_close_ps: float
    measured_edge_ps: float
    stop_ps: float
    # The victim's clock edge less the earliest aggressor window.
    first_switch_ps: float
    start: str = SETTLE
    # The victim driver's launching edge, when the victim reaches its held
    # level a given time before the first switching instead of from the
    # operating point
    launch_ps: float | None = None


def first_fall_ps(ramp_ps):
    # A slow ramp would leave the high level too short a time, so the pulse
    # then stretches past its half period.
    return FIRST_EDGE_PS + max(HALF_PERIOD_PS, ramp_ps + SETTLED_PS)


def timing(net, table, start=SETTLE, history_ps=None):
    # The operating point lands the flops in whatever state gmin stepping finds,
    # whatever the nodesets say, so the first clock edge gets a whole settling
    # window before the measured edge, as long as the window after it. Under
    # the .ic start the operating point holds each driver's storage nodes
    # instead, and only the window after the edge is kept.
    if start not in STARTS:
        raise SpiceError(f"net {net.name}: start {start!r} is not one of {', '.join(STARTS)}")
    if history_ps is not None and start != SETTLE:
        raise SpiceError(f"net {net.name}: a victim launched before the switching needs the {SETTLE} start")
    circuit = nets.build(net, "reference")
    ramp = net.clock_slew_ps / SLEW_SHARE
    slowest = 0.0
    for line in net.lines:
        resistance = max(table.holding_ohms(line.driver, level) for level in (0, 1))
        slowest = max(slowest, nets.elmore_ps(circuit, line.name, resistance))
    settle = 10.0 * math.ceil((ramp + DRIVER_ALLOWANCE_PS + 3 * slowest) / 10.0)

    # The run holds one settling window before the earliest switching and one
    # after the latest, so a line may switch at most that far from the edge.
    earliest = min([0.0] + [line.window()[0] for line in net.lines])
    latest = max([0.0] + [line.window()[1] for line in net.lines])
    for line in net.lines:
        early, late = line.window()
        if -early > settle or late > settle:
            raise SpiceError(f"net {net.name}, line {line.name}: switching from {early:g} to {late:g} ps about the "
                             f"victim's clock edge does not fit the run, which holds {settle:g} ps on either side")

    # The earliest line's clock rises one settling window after the first
    # edge, and never before the first pulse has fallen and the data has
    # changed, each held for SETTLED_PS. Under the .ic start the lines sit at
    # their starting levels and the data at their final values from the
    # operating point, so it rises once the receivers' latches have been
    # transparent for SETTLED_PS and have closed.
    if start == SETTLE:
        fall = first_fall_ps(ramp)
        first = max(FIRST_EDGE_PS + settle, fall + max(ramp, DATA_RAMP_PS) + SETTLED_PS)
    else:
        fall = 0.0
        first = SETTLED_PS + ramp + LATCH_LEAD_PS

    # A launched victim is clocked to its held level where the lines would
    # otherwise switch. They switch one settling window and history_ps later,
    # and never before the launching pulse has fallen and held SETTLED_PS,
    # which only a slow clock reaches.
    launch = None
    if history_ps is not None:
        if (isinstance(history_ps, bool) or not isinstance(history_ps, (int, float))
                or not (math.isfinite(history_ps) and history_ps >= 0)):
            raise SpiceError(f"net {net.name}: a launched victim's history of {history_ps!r} ps is not a time of "
                             f"0 or more")
        launch = first
        first += max(settle, first_fall_ps(ramp) - FIRST_EDGE_PS + ramp + SETTLED_PS) + history_ps
    measured = first - earliest
    return Timing(
        ramp_ps=ramp,
        settle_ps=settle,
        data_change_ps=fall,
        latch_close_ps=first - ramp - LATCH_LEAD_PS,
        measured_edge_ps=measured,
        stop_ps=measured + latest + settle,
        first_switch_ps=first,
        start=start,
        launch_ps=launch,
    )


def check_level_before(points, level, edge_ps, what):
    # A clock given as (time, level) points must hold its last level from
    # before the edge to the end.
    if points[-1][1] != level:
        raise SpiceError(f"{what}: the clock ends at level {points[-1][1]}, and the net asks for {level}")
    reached = points[-1][0]
    for time_ps, value in reversed(points[:-1]):
        if value != level:
            break
        reached = time_ps
    if not reached < edge_ps:
        raise SpiceError(f"{what}: the clock reaches level {level} at {reached:g} ps, not before the measured edge at {edge_ps:g} ps")


# The kind of a line's own receiver, beside the branches'
RECEIVER_PIN = "receiver"


def receiver_entry(circuit, plan, kind, name, cell, max_step_ps, capture=None):
    # Each receiver has its own clock, so that a branch's receiver may be
    # transparent on the other clock level from the line's. A flip-flop's
    # clock stays low. A receiver given a capture edge has a clock of its own
    # making, which capture_clock checks.
    net = circuit.net
    receiver = kit.receiver(cell)
    transparent = receiver.transparent_clock
    what = f"net {net.name}, {kind} {name}"
    before = None
    if capture is not None:
        points, before = capture_clock(receiver, plan, capture, what)
    elif transparent is None:
        points = [(0, 0)]
        check_level_before(points, 0, plan.first_switch_ps, what)
    else:
        closed_level = 1 - transparent if net.latch == "closed" else transparent
        points = [(0, transparent), (plan.latch_close_ps, transparent), (plan.latch_close_ps + plan.ramp_ps, closed_level)]
        check_level_before(points, closed_level, plan.first_switch_ps, what)
    pin = circuit.receiver_node(name)
    return {
        "kind": kind,
        "name": name,
        "cell": cell,
        "pin": pin,
        "latch_clock": pwl(guarded(points, max_step_ps, f"{what}, latch clock"), f"{what}, latch clock"),
        "nodes": ports(cell, receiver.connections(f"latch_clock_{name}", pin, f"q_{name}")),
        "stored_before_ps": before,
    }


@dataclass(frozen=True)
class CaptureEdge:
    # The 50% point of the capturing clock edge and its ramp, in ps
    edge_ps: float
    ramp_ps: float


# A flip-flop given a capture edge clocks its held level in with a pulse
# that rises when the latches close and stays high this long. A pulse 45 ps
# wide at half height was too short for SDFHx2, whose output stayed where the
# operating point had put it.
CAPTURE_PULSE_PS = 60.0
# The stored value is read this long after the capturing edge ends.
CAPTURE_SETTLE_PS = 500.0


def capture_clock(receiver, plan, capture, what):
    # The clock points, and the time at which the stored value is read before
    # the glitch can reach it. A latch stays transparent until the capturing
    # edge closes it, so it is read when the earliest line switches. A
    # flip-flop clocks the held level in once the lines have settled and is
    # read as its capturing edge starts, since its slave holds until then.
    start, end = capture.edge_ps - capture.ramp_ps / 2, capture.edge_ps + capture.ramp_ps / 2
    if receiver.transparent_clock is not None:
        level = receiver.transparent_clock
        points = [(0, level), (start, level), (end, 1 - level)]
        settled, before = plan.first_switch_ps, plan.first_switch_ps
    else:
        rise = plan.latch_close_ps
        fall = rise + capture.ramp_ps + CAPTURE_PULSE_PS
        points = [(0, 0), (rise, 0), (rise + capture.ramp_ps, 1), (fall, 1), (fall + capture.ramp_ps, 0),
                  (start, 0), (end, 1)]
        settled, before = fall + capture.ramp_ps, start
    if not start > settled:
        raise SpiceError(f"{what}: a capture edge at {capture.edge_ps:g} ps starts before the receiver holds its "
                         f"level at {settled:g} ps")
    return points, before


def clock_rises(driver, start):
    # A clock gate whose output starts high falls with its clock.
    return not (driver.gate and start == 1)


def holds_state(driver, start):
    # A flip-flop's slave latch holds its state while the clock is low before
    # the measured edge. A clock gate's enable latch holds only while its
    # clock is high, which it is there when its output starts high.
    return not driver.gate or not clock_rises(driver, start)


def data_level(driver, level):
    # The data level that takes the output to level.
    return 1 - level if driver.inverting else level


def driver_waves(driver, levels, plan, offset_ps, what):
    # Clock and data points of one driver. A flip-flop takes its final value
    # in after the first edge and shows it at the measured edge. A clock gate
    # follows its clock while enabled, so its clock falls at the measured edge
    # when the output starts high, and its enable is low only when the output
    # stays low. Under the .ic start the operating point holds the starting
    # state, so the first edge is left out and the data sit at their final
    # values throughout.
    start, end = levels
    ramp, edge = plan.ramp_ps, plan.measured_edge_ps + offset_ps
    if not driver.gate:
        data_start, data_end = data_level(driver, start), data_level(driver, end)
        if plan.start == IC:
            return [(0, 0), (edge, 0), (edge + ramp, 1)], [(0, data_end), (plan.stop_ps, data_end)]
        fall = first_fall_ps(ramp)
        clock = [(0, 0), (FIRST_EDGE_PS, 0), (FIRST_EDGE_PS + ramp, 1), (fall, 1), (fall + ramp, 0), (edge, 0),
                 (edge + ramp, 1)]
        data = [(0, data_start), (plan.data_change_ps, data_start), (plan.data_change_ps + DATA_RAMP_PS, data_end)]
        return clock, data
    if start == 1 and end == 1:
        raise SpiceError(f"{what}: {driver.cell} can hold {driver.output} high only while its clock is high, "
                         f"across the whole measurement")
    if start == 1 and plan.start == IC:
        clock = [(0, 1), (edge, 1), (edge + ramp, 0)]
    elif start == 1:
        clock = [(0, 0), (FIRST_EDGE_PS, 0), (FIRST_EDGE_PS + ramp, 1), (edge, 1), (edge + ramp, 0)]
    else:
        clock = [(0, 0), (edge, 0), (edge + ramp, 1)]
    enable = 1 if start or end else 0
    return clock, [(0, enable), (plan.stop_ps, enable)]


def launched_waves(driver, level, plan, offset_ps, what):
    # Clock and data points of a victim driver that shows the other level
    # from the first edge and is launched to its held level at
    # plan.launch_ps. A flip-flop stores the other level at the first edge
    # and the held one at the launching pulse. A clock gate, which holds only
    # a low output, passes its clock's first rise and falls with it at the
    # launch, and its enable then falls while the clock is low.
    ramp, edge, launch = plan.ramp_ps, plan.measured_edge_ps + offset_ps, plan.launch_ps
    if driver.gate:
        if level == 1:
            raise SpiceError(f"{what}: {driver.cell} can hold {driver.output} high only while its clock is high, "
                             f"across the whole measurement")
        disable = launch + ramp + SETTLED_PS
        if not disable + DATA_RAMP_PS < edge:
            raise SpiceError(f"{what}: the enable falls at {disable:g} ps, too late for the victim's edge at "
                             f"{edge:g} ps")
        clock = [(0, 0), (FIRST_EDGE_PS, 0), (FIRST_EDGE_PS + ramp, 1), (launch, 1), (launch + ramp, 0), (edge, 0),
                 (edge + ramp, 1)]
        return clock, [(0, 1), (disable, 1), (disable + DATA_RAMP_PS, 0)]
    fall = first_fall_ps(ramp)
    launch_fall = launch + fall - FIRST_EDGE_PS
    if not launch_fall + ramp < edge:
        raise SpiceError(f"{what}: the launching pulse ends at {launch_fall + ramp:g} ps, not before the "
                         f"victim's edge at {edge:g} ps")
    clock = [(0, 0), (FIRST_EDGE_PS, 0), (FIRST_EDGE_PS + ramp, 1), (fall, 1), (fall + ramp, 0),
             (launch, 0), (launch + ramp, 1), (launch_fall, 1), (launch_fall + ramp, 0), (edge, 0), (edge + ramp, 1)]
    data = [(0, data_level(driver, 1 - level)), (plan.data_change_ps, data_level(driver, 1 - level)),
            (plan.data_change_ps + DATA_RAMP_PS, data_level(driver, level))]
    return clock, data


def line_shifts(net, shifts=None):
    # Each line's clock edge after the victim's, in ps.
    shifts = dict(shifts or {})
    strangers = sorted(set(shifts) - {line.name for line in net.lines})
    if strangers:
        raise SpiceError(f"net {net.name}: shifts name {', '.join(strangers)}, which are not its lines")
    found = {}
    for line in net.lines:
        early, late = line.window()
        shift = float(shifts.get(line.name, line.nominal_ps()))
        if not early - 1e-9 <= shift <= late + 1e-9:
            raise SpiceError(f"net {net.name}, line {line.name}: shift {shift:g} ps lies outside its window "
                             f"{early:g} to {late:g} ps")
        found[line.name] = shift
    return found


def coupled_net_deck(circuit, scenario, chosen, table, max_step_ps=MAX_STEP_PS, shifts=None, start=SETTLE,
                     abstol_a=None, captures=None, history_ps=None):
    # captures gives a CaptureEdge by the name of each receiver pin whose
    # stored value is read before and after its capturing edge. With
    # history_ps the victim is launched to its held level one settling
    # window and that long before the first switching.
    net = circuit.net
    plan = timing(net, table, start, history_ps)
    captures = dict(captures or {})
    pin_names = [name for line in net.lines for name in [line.name] + [branch.name for branch in net.branches_of(line.name)]]
    strangers = sorted(set(captures) - set(pin_names))
    if strangers:
        raise SpiceError(f"net {net.name}: capture edges name {', '.join(strangers)}, which are not its receivers")
    stop, edge = plan.stop_ps, plan.first_switch_ps
    if captures:
        stop = max([stop] + [capture.edge_ps + capture.ramp_ps / 2 + CAPTURE_SETTLE_PS for capture in captures.values()])
    shifts = line_shifts(net, shifts)
    lines, nodesets, storage, levels, vectors, cells = [], [], [], [], [f"v(clock_{net.victim})"], set()
    for line in net.lines:
        driver = kit.driver(line.driver)
        initial, final = scenario.level(line.name)
        held = line.name in circuit.reduced
        if held and initial != final:
            raise SpiceError(f"net {net.name}, {scenario.name}: reduced line {line.name} must hold its level")
        if not held:
            cells.add(line.driver)
        if not held and start == IC and holds_state(driver, initial):
            storage += [(f"x_driver_{line.name}.{node}", volts)
                        for node, volts in table.storage_nodes(line.driver, initial)]
        what = f"net {net.name}, {scenario.name}, line {line.name}"
        launched = plan.launch_ps is not None and line.name == net.victim
        if launched and (held or initial != final):
            raise SpiceError(f"{what}: a launched victim must be driven and hold its level")
        if launched:
            clock, data = launched_waves(driver, initial, plan, shifts[line.name], what)
        else:
            clock, data = driver_waves(driver, (initial, final), plan, shifts[line.name], what)
        first = circuit.driver_node(line.name)
        receivers = [receiver_entry(circuit, plan, RECEIVER_PIN, line.name, line.receiver, max_step_ps,
                                    captures.get(line.name))]
        receivers += [receiver_entry(circuit, plan, "branch", branch.name, branch.receiver, max_step_ps,
                                     captures.get(branch.name))
                      for branch in net.branches_of(line.name)]
        cells.update(entry["cell"] for entry in receivers)
        lines.append({
            "name": line.name,
            # A reduced quiet line's driver is its holding resistance to the held rail.
            "holding": (f"rhold_{line.name} {first} {'vdd' if initial else '0'} "
                        f"{table.holding_ohms(line.driver, initial):.6g}") if held else "",
            "driver": line.driver,
            "clock": pwl(guarded(clock, max_step_ps, f"{what}, clock"), f"{what}, clock"),
            "data": pwl(guarded(data, max_step_ps, f"{what}, {driver.data}"), f"{what}, {driver.data}"),
            "driver_nodes": ports(line.driver, driver.connections(f"clock_{line.name}", f"data_{line.name}", first)),
            "receivers": receivers,
        })
        nodesets.append((first, (1 - initial if launched else initial) * chosen.vdd))
        vectors.append(f"v({first})")
        for entry in receivers:
            levels.append((f"level_{entry['name']}_edge", entry["pin"], edge))
            levels.append((f"level_{entry['name']}_end", entry["pin"], stop))
            # Every D pin on the victim is measured, and each other line's end is kept.
            if entry["kind"] == RECEIVER_PIN or line.name == net.victim:
                vectors.append(f"v({entry['pin']})")
            if entry["name"] in captures:
                levels.append((f"stored_{entry['name']}_before", f"q_{entry['name']}", entry["stored_before_ps"]))
                levels.append((f"stored_{entry['name']}_end", f"q_{entry['name']}", stop))
    end = stop + max_step_ps
    text = render(
        "coupled_net.sp.j2",
        title=(f"idle-aggressor net {net.name}, {circuit.form} form, {scenario.name} at {chosen.corner}"
               + ("" if history_ps is None else f", victim launched {plan.first_switch_ps - plan.launch_ps:g} ps "
                                                f"before")),
        supply=supply(end, max_step_ps, f"net {net.name}"),
        header=chosen.header,
        cell_files=cell_files(cells, chosen),
        lines=lines,
        circuit=circuit,
        nodesets=nodesets,
        storage=storage,
        abstol=f"{ABSTOL_A if abstol_a is None else abstol_a:g}",
        step_ps=f"{max_step_ps:g}",
        stop_ps=f"{end:.10g}",
        max_step_ps=f"{max_step_ps:g}",
        levels=levels,
        vectors=vectors,
    )
    return text, [name for name, _, _ in levels], vectors, plan


# HOLDING RESISTANCE

# The output is pulled by -I and then +I after the value is clocked in, and
# the holding resistance is the slope between the two settled levels.
HOLDING_PROBE_AMPS = 10e-6
HOLDING_WINDOWS_PS = (("level_zero", 250, 300), ("level_minus", 550, 600), ("level_plus", 850, 900))

# The flip-flop's operating point holds whatever state gmin stepping finds, so
# the DC sweep serves as a second determination only where that state is the one wanted.
HOLDING_DC_PROBE_AMPS = 1e-6


def holding_deck(template, cell, level, chosen, **context):
    driver = kit.driver(cell)
    text = render(
        template,
        cell=cell,
        output=driver.output,
        level=level,
        corner=chosen.corner,
        header=chosen.header,
        cell_files=cell_files([cell], chosen),
        data_level=1 - level if driver.inverting else level,
        nodes=ports(cell, driver.connections("clock", "data", "out")),
        held_volts=level * chosen.vdd,
        **context,
    )
    state = "high" if level else "low"
    return text, f"{cell}_{state}", f"{cell} {driver.output} held {state}"


def slope_ohms(minus, plus, current, what):
    ohms = (plus - minus) / (2 * current)
    if not ohms > 0:
        raise SpiceError(f"{what}: holding resistance {ohms} ohm is not positive")
    return ohms


def holding_resistance(cell, level, chosen):
    current = HOLDING_PROBE_AMPS
    text, name, what = holding_deck(
        "holding.sp.j2", cell, level, chosen,
        clock=pwl([(0, 0), (FIRST_EDGE_PS, 0), (FIRST_EDGE_PS + 25, 1)],
                  f"holding resistance of {cell} held at {level}, clock"),
        probe=f"0 0 300p 0 310p {-current:g} 600p {-current:g} 610p {current:g}",
        max_step_ps=f"{MAX_STEP_PS:g}",
        stop_ps=HOLDING_WINDOWS_PS[-1][2],
        windows=HOLDING_WINDOWS_PS,
    )
    folder = runs_dir() / "holding" / chosen.corner / name
    measures = run_deck(folder, text, [window for window, _, _ in HOLDING_WINDOWS_PS]).measures
    measure.check_start(measures["level_zero"], level, chosen.vdd, f"{folder}: {what}")
    return slope_ohms(measures["level_minus"], measures["level_plus"], current, folder)


def holding_resistance_dc(cell, level, chosen):
    current = HOLDING_DC_PROBE_AMPS
    text, name, what = holding_deck("holding_dc.sp.j2", cell, level, chosen, probe_amps=current)
    folder = runs_dir() / "holding_dc" / chosen.corner / name
    waves = run_deck(folder, text, vectors=["v(out)"], scale="i-sweep").waveforms
    swept, volts = waves["i-sweep"], waves["v(out)"]
    if len(swept) != 3 or not np.allclose(swept, [-current, 0, current], atol=current * 1e-6):
        raise SpiceError(f"{folder}: the probe sweep gave currents {list(swept)}")
    measure.check_start(volts[1], level, chosen.vdd, f"{folder}: {what}, which the operating point must hold for a DC determination")
    return slope_ohms(volts[0], volts[2], current, folder)


# STORAGE NODES

# A driver's storage nodes come from two runs of the driver alone that differ
# only in the level taken in at the first clock edge. After that edge the
# clock sits where it sits before the measured edge in a held state, low for a
# flip-flop and high for a clock gate, and the data move to the level that
# takes the output high. The gate nodes of the cell's transistors that settle
# on opposite sides of VDD/2 in the two runs are its storage nodes: a
# flip-flop's master follows its data while the clock is low, so they lie in
# the slave latch and the output stage. Nodes inside a transistor stack float
# and differ too, away from either rail, so only gate nodes are taken.
STORAGE_RAMP_PS = 25.0
STORAGE_LOAD_FF = 2.0
STORAGE_STOP_PS = 400.0
STORAGE_KEPT_PS = 10.0
DRIVER_INSTANCE = "x_driver"
SNAPSHOT_FILE = "snapshot.raw"


def storage_waves(driver, level):
    # A flip-flop's clock falls after the first edge; a clock gate's stays high.
    fall = first_fall_ps(STORAGE_RAMP_PS)
    clock = [(0, 0), (FIRST_EDGE_PS, 0), (FIRST_EDGE_PS + STORAGE_RAMP_PS, 1)]
    if not driver.gate:
        clock += [(fall, 1), (fall + STORAGE_RAMP_PS, 0)]
    taken, final = data_level(driver, level), data_level(driver, 1)
    data = [(0, taken), (fall, taken), (fall + DATA_RAMP_PS, final)]
    return clock, data


def storage_snapshot(cell, level, chosen):
    # The settled volts of every node of the run, by name.
    driver = kit.driver(cell)
    clock, data = storage_waves(driver, level)
    where = f"storage nodes of {cell} at level {level}"
    text, name, what = holding_deck(
        "storage.sp.j2", cell, level, chosen,
        clock=pwl(clock, f"{where}, clock"),
        data=pwl(data, f"{where}, {driver.data}"),
        load_ff=f"{STORAGE_LOAD_FF:g}",
        max_step_ps=f"{MAX_STEP_PS:g}",
        stop_ps=f"{STORAGE_STOP_PS:g}",
        kept_from_ps=f"{STORAGE_STOP_PS - STORAGE_KEPT_PS:g}",
        instance=DRIVER_INSTANCE,
        snapshot=SNAPSHOT_FILE,
    )
    folder = runs_dir() / "storage" / chosen.corner / name
    run_deck(folder, text)
    volts = read_snapshot(folder / SNAPSHOT_FILE)
    if "out" not in volts:
        raise SpiceError(f"{folder / SNAPSHOT_FILE}: holds no value of the output")
    measure.check_start(volts["out"], level, chosen.vdd, f"{folder}: {what}")
    return volts


def read_snapshot(path):
    # The node voltages at the last point of an ASCII raw file, as {node: volts}.
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"snapshot {path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start, end = lines.index("Variables:"), lines.index("Values:")
    except (StopIteration, ValueError):
        raise SpiceError(f"{path}: not an ASCII raw file with a variable count, a point count, variables and values") from None
    variables = [line.split() for line in lines[start + 1:end]]
    if len(variables) != count or any(len(words) != 3 or words[0] != str(index) for index, words in enumerate(variables)):
        raise SpiceError(f"{path}: expected {count} variables, numbered in order, each with a name and a type")
    words = " ".join(lines[end + 1:]).split()
    if points < 1 or len(words) != points * (count + 1):
        raise SpiceError(f"{path}: expected {points} points of {count} values, found {len(words)} words")
    last = words[-(count + 1):]
    try:
        values = [float(word) for word in last[1:]]
    except ValueError as error:
        raise SpiceError(f"{path}: unreadable value: {error}") from None
    if last[0] != str(points - 1) or not all(math.isfinite(value) for value in values):
        raise SpiceError(f"{path}: the last point is not numbered {points - 1} or holds a value that is not finite")
    volts = {}
    for (_, name, kind), value in zip(variables, values):
        if kind == "voltage":
            volts[name.removeprefix("v(").removesuffix(")")] = value
    return volts


def storage_nodes(cell, snapshots, vdd):
    # The gate nodes whose settled volts lie on opposite sides of VDD/2 in the
    # snapshots of the two levels, with their volts at each level that the
    # driver holds, as {level: ((node, volts), ...)}.
    driver = kit.driver(cell)
    missing = [level for level in (0, 1) if level not in snapshots]
    if missing:
        raise SpiceError(f"{cell}: no snapshot at level {', '.join(map(str, missing))}")
    gates = {f"{DRIVER_INSTANCE}.{node}": node for node in kit.transistor_gates(cell)}
    for level in (0, 1):
        absent = sorted(set(gates) - set(snapshots[level]))
        if absent:
            raise SpiceError(f"{cell}: the snapshot at level {level} has no value of {', '.join(absent)}")
    low, high = snapshots[0], snapshots[1]
    differing = sorted(name for name in gates if (low[name] - vdd / 2) * (high[name] - vdd / 2) < 0)
    found = {}
    for level in (0, 1):
        state = f"{cell} with {driver.output} {'high' if level else 'low'}"
        for name in differing:
            volts = snapshots[level][name]
            rail = vdd if volts > vdd / 2 else 0.0
            if abs(volts - rail) > measure.START_SHARE * vdd:
                raise SpiceError(f"{state}: storage node {gates[name]} settles at {volts:.4f} V, not within "
                                 f"{measure.START_SHARE:.0%} of VDD of a rail")
        if holds_state(driver, level):
            if not differing:
                raise SpiceError(f"{state}: no gate node changes side of VDD/2 between the two snapshots")
            found[level] = tuple((gates[name], snapshots[level][name]) for name in differing)
    return found


# RUNNING

def spiceinit():
    return "\n".join([
        f"osdi {kit.osdi_model()}",
        "set num_threads=1",
        "set norefvalue",
        "",
    ])


def run_deck(folder, text, measures=(), vectors=(), scale="time"):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck = folder / "deck.sp"
    log = folder / "ngspice.log"
    deck.write_text(text)
    (folder / ".spiceinit").write_text(spiceinit())
    if shutil.which("ngspice") is None:
        raise SpiceError(f"{deck}: ngspice is not on PATH")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT, env=environment)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    output = log.read_text(errors="replace")
    if process.returncode != 0:
        raise SpiceError(f"{deck}: ngspice exited with {process.returncode}; see {log}")
    failure = FAILURE.search(output)
    if failure:
        line = output[output.rfind("\n", 0, failure.start()) + 1:].split("\n", 1)[0].strip()
        raise SpiceError(f"{deck}: ngspice reported {line!r}; see {log}")
    found = {name.lower(): float(value) for name, value in MEASURE_LINE.findall(output)}
    values = {}
    for name in measures:
        if name.lower() not in found:
            raise SpiceError(f"{deck}: measurement {name} is missing from {log}")
        values[name] = found[name.lower()]
    waveforms = read_waveforms(folder / "waveforms.txt", vectors, scale) if vectors else {}
    return RunResult(folder, values, waveforms, usage.ru_utime + usage.ru_stime)


def read_waveforms(path, vectors, scale="time"):
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"waveform file {path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise SpiceError(f"waveform file {path} is empty")
    names = lines[0].split()
    wanted = [scale] + [vector.lower() for vector in vectors]
    if names != wanted:
        raise SpiceError(f"{path}: columns {names}, expected {wanted}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]], dtype=float)
    except ValueError as error:
        raise SpiceError(f"{path}: unreadable row: {error}") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names):
        raise SpiceError(f"{path}: expected rows of {len(names)} numbers")
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path}: holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise SpiceError(f"{path}: {scale} runs backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


@dataclass(frozen=True)
class FailedRun:
    error: str


def numbered(index, function, arguments, keep_failures=False):
    # A kept failure is caught in the worker, since one that reached joblib
    # would stop every other job.
    try:
        return index, function(*arguments)
    except SpiceError as error:
        if not keep_failures:
            raise
        return index, FailedRun(str(error))


def run_parallel(jobs, workers=None, names=None, heading="", keep_failures=False):
    # With names, each finished job prints one line to standard error as it
    # ends: its count out of the total, its name and its CPU seconds, or the
    # word failed and its error. Jobs are taken in the order they end, so a
    # failed run raises at once unless failures are kept, when a FailedRun
    # stands in its result and the other jobs go on.
    from joblib import Parallel, delayed

    workers = workers or len(os.sched_getaffinity(0))
    total = len(jobs)
    if workers == 1 or total == 1:
        stream = (numbered(index, function, arguments, keep_failures)
                  for index, (function, arguments) in enumerate(jobs))
    else:
        stream = Parallel(n_jobs=workers, return_as="generator_unordered")(
            delayed(numbered)(index, function, arguments, keep_failures)
            for index, (function, arguments) in enumerate(jobs))
    results = [None] * total
    for count, (index, result) in enumerate(stream, 1):
        results[index] = result
        if names is None:
            continue
        outcome = f"failed: {result.error}" if isinstance(result, FailedRun) else f"{result.cpu_seconds:.1f} s CPU"
        print(f"{heading}{count}/{total} {names[index]}: {outcome}", file=sys.stderr, flush=True)
    return results
