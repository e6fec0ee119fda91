import json
import math
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..model import immunity
from . import measure, spice

# A rising glitch sits on D held low, a falling one on D held high.
SENSES = immunity.SENSES
HELD = {"rise": 0, "fall": 1}

# The capturing clock edge has the kit Liberty's 20 ps slew.
CLOCK_SLEW_PS = 20.0
CLOCK_RAMP_PS = CLOCK_SLEW_PS / spice.SLEW_SHARE

# Glitch widths at half height, and peak offsets from the capturing edge in
# widths, negative before the edge
WIDTHS_PS = (40.0, 60.0, 100.0, 160.0, 250.0, 400.0, 650.0, 1000.0, 1600.0, 2500.0)
OFFSET_SHARES = (-2.0, -1.0, -0.5, -0.3, -0.2, -0.12, -0.06, 0.0, 0.1, 0.3, 1.0)

# Ten halvings of a full-swing bracket end 0.68 mV apart at 0.7 V.
STEPS = 10
MAX_STEP_PS = 2.0

# Times in ps of a glitch run. A flip-flop clocks the held level in with a
# first pulse. Nothing moves between QUIET_PS and the glitch or the capturing
# edge, whichever comes first, and the output is read SETTLE_PS after both
# have ended.
FIRST_EDGE_PS = 20.0
PULSE_PS = 100.0
QUIET_PS = 300.0
SETTLE_PS = 1000.0


class CaptureError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    cell: str
    sense: str
    width_ps: float
    share: float

    @property
    def offset_ps(self):
        return self.share * self.width_ps

    def text(self):
        return (f"{self.cell} {self.sense} glitch {self.width_ps:g} ps wide with its peak "
                f"{self.offset_ps:+g} ps from the capturing edge")


@dataclass(frozen=True)
class Threshold:
    point: Point
    # The smallest height seen to capture, or None where a full-swing glitch
    # leaves the stored value
    volts: float | None
    step_v: float

    @property
    def immune(self):
        return self.volts is None


def table_points(cells, widths=WIDTHS_PS, shares=OFFSET_SHARES):
    return [Point(cell, sense, float(width), float(share))
            for cell in cells for sense in SENSES for width in widths for share in shares]


# SEARCH

def search(point, top_v, steps=STEPS):
    # Asks for heights to run, a tuple a round, and is sent back whether each
    # one captured.
    low_captured, top_captured = yield (0.0, top_v)
    if low_captured:
        raise CaptureError(f"{point.text()}: the stored value changed with no glitch at all")
    if not top_captured:
        return Threshold(point, None, top_v)
    low, high = 0.0, top_v
    for _ in range(steps):
        middle = (low + high) / 2
        (captured,) = yield (middle,)
        if captured:
            high = middle
        else:
            low = middle
    step = high - low
    below, above = yield (high - step, high + step)
    if below or not above:
        raise CaptureError(f"{point.text()}: the second runs at {(high - step) * 1e3:.3f} and "
                           f"{(high + step) * 1e3:.3f} mV about the threshold of {high * 1e3:.3f} mV "
                           f"{'captured' if below else 'left the value'} below it and "
                           f"{'captured' if above else 'left the value'} above it")
    return Threshold(point, high, step)


@dataclass(frozen=True)
class Failed:
    reason: str


def run_searches(points, outcomes, top_v, steps=STEPS):
    # Every search runs its heights in the same rounds, so a round's runs go
    # in parallel. outcomes takes (point, height) pairs and gives each a
    # bool, or a Failed with its reason. A point that fails does not stop the
    # others, and the error names every failed point.
    if len(set(points)) != len(points):
        raise CaptureError("a point of the threshold table is asked for twice")
    searches = {point: search(point, top_v, steps) for point in points}
    asked = {point: next(searches[point]) for point in points}
    found, errors = {}, []
    while asked:
        requests = [(point, height) for point, heights in asked.items() for height in heights]
        results = list(outcomes(requests))
        if len(results) != len(requests):
            raise CaptureError(f"{len(requests)} glitch runs were asked for and {len(results)} came back")
        answers = {}
        for (point, height), result in zip(requests, results):
            answers.setdefault(point, []).append(result)
        following = {}
        for point, heights in asked.items():
            bad = [result for result in answers[point] if not isinstance(result, bool)]
            if bad:
                reason = bad[0].reason if isinstance(bad[0], Failed) else f"the run gave {bad[0]!r}, not an outcome"
                errors.append(f"{point.text()}: {reason}")
                continue
            try:
                following[point] = searches[point].send(tuple(answers[point]))
            except StopIteration as stop:
                found[point] = stop.value
            except CaptureError as error:
                errors.append(str(error))
        asked = following
    if errors:
        raise CaptureError(f"{len(errors)} of {len(points)} threshold points failed:\n" + "\n".join(errors))
    thresholds = [found[point] for point in points]
    check_capturing(thresholds)
    return thresholds


def check_capturing(thresholds):
    # Every width needs an offset at which some glitch is captured.
    groups = {}
    for threshold in thresholds:
        point = threshold.point
        groups.setdefault((point.cell, point.sense, point.width_ps), []).append(threshold)
    blind = [key for key, group in groups.items() if all(threshold.immune for threshold in group)]
    if blind:
        raise CaptureError("no offset captures even a full-swing glitch for "
                           + "; ".join(f"{cell} {sense} at {width:g} ps" for cell, sense, width in blind))


# GLITCH RUN

def edge_ps(point):
    # The capturing clock's 50% point, late enough that both the glitch and
    # the clock ramp start after QUIET_PS.
    return QUIET_PS + max(CLOCK_RAMP_PS / 2, point.width_ps - point.offset_ps)


def clock_points(role, edge):
    start, end = edge - CLOCK_RAMP_PS / 2, edge + CLOCK_RAMP_PS / 2
    if role.transparent_clock is not None:
        level = role.transparent_clock
        return [(0, level), (start, level), (end, 1 - level)]
    pulse = FIRST_EDGE_PS + CLOCK_RAMP_PS + PULSE_PS
    return [(0, 0), (FIRST_EDGE_PS, 0), (FIRST_EDGE_PS + CLOCK_RAMP_PS, 1), (pulse, 1),
            (pulse + CLOCK_RAMP_PS, 0), (start, 0), (end, 1)]


def pin_points(point, height_v, vdd, edge):
    held = HELD[point.sense]
    peak = edge + point.offset_ps
    top = held + (height_v / vdd if held == 0 else -height_v / vdd)
    return [(0, held), (peak - point.width_ps, held), (peak, top), (peak + point.width_ps, held)]


def glitch_deck(point, height_v, chosen, max_step_ps=MAX_STEP_PS, abstol_a=None):
    role = kit.receiver(point.cell)
    if point.sense not in SENSES:
        raise CaptureError(f"{point.text()}: sense must be one of {SENSES}")
    if not (math.isfinite(height_v) and height_v >= 0):
        raise CaptureError(f"{point.text()}: glitch height {height_v!r} V is not a finite height of 0 or more")
    edge = edge_ps(point)
    end = max(edge + CLOCK_RAMP_PS / 2, edge + point.offset_ps + point.width_ps) + SETTLE_PS
    stop = end + max_step_ps
    title = f"idle-aggressor capture of {point.text()}, {height_v * 1e3:.3f} mV, at {chosen.corner}"
    what = f"{point.text()}, {height_v * 1e3:.3f} mV"
    clock = spice.guarded(clock_points(role, edge), max_step_ps, f"{what}, clock")
    pin = spice.guarded(pin_points(point, height_v, chosen.vdd, edge), max_step_ps, f"{what}, D")
    return spice.render(
        "capture.sp.j2",
        title=title,
        header=chosen.header,
        cell_files=spice.cell_files([point.cell], chosen),
        abstol=f"{spice.ABSTOL_A if abstol_a is None else abstol_a:g}",
        supply=spice.supply(stop, max_step_ps, what),
        height_mv=f"{height_v * 1e3:.3f}",
        width_ps=f"{point.width_ps:g}",
        clock=spice.pwl(clock, f"{what}, clock"),
        pin=spice.pwl(pin, f"{what}, D"),
        nodes=spice.ports(point.cell, role.connections("clock", "pin", "out")),
        cell=point.cell,
        max_step_ps=f"{max_step_ps:g}",
        stop_ps=f"{stop:.10g}",
        before_ps=f"{QUIET_PS:g}",
        end_ps=f"{end:.10g}",
    )


def output_rail(cell, held):
    # The output rail that a held D level gives
    return 1 - held if kit.receiver(cell).inverting else held


def stored_change(before, end, rail, vdd, what):
    # The output must start at the held level's rail and end at one rail or
    # the other; an output between the rails is undecided and an error.
    for volts, name in ((before, "before the glitch"), (end, "at the end")):
        if isinstance(volts, bool) or not isinstance(volts, (int, float)) or not math.isfinite(volts):
            raise spice.SpiceError(f"{what}: the output {name} is {volts!r}, not a number")
    if abs(before - rail * vdd) > measure.START_SHARE * vdd:
        raise spice.SpiceError(f"{what}: output at {before:.4f} V before the glitch, not at the held level's "
                               f"rail {rail * vdd:g} V")
    ends = [level for level in (0, 1) if abs(end - level * vdd) <= measure.SETTLED_SHARE * vdd]
    if not ends:
        raise spice.SpiceError(f"{what}: output at {end:.4f} V at the end, settled at neither rail")
    return ends[0] != rail


def changed(measures, point, vdd, what):
    for name in ("level_before", "level_end"):
        if name not in measures or not math.isfinite(measures[name]):
            raise spice.SpiceError(f"{what}: measurement {name} is missing or not a number")
    rail = output_rail(point.cell, HELD[point.sense])
    return stored_change(measures["level_before"], measures["level_end"], rail, vdd, what)


def run_folder(point, height_v, max_step_ps, chosen, abstol_a=None):
    step = "" if max_step_ps == MAX_STEP_PS else f"_step{max_step_ps:g}ps"
    tolerance = "" if abstol_a is None else f"_abstol{abstol_a:g}"
    return (spice.runs_dir() / "capture" / chosen.corner / point.cell / point.sense
            / f"width{point.width_ps:g}ps_offset{point.share:+g}{step}{tolerance}" / f"{height_v * 1e6:.0f}uV")


@dataclass(frozen=True)
class Outcome:
    captured: bool
    cpu_seconds: float


def run_outcome(point, height_v, chosen, max_step_ps=MAX_STEP_PS, abstol_a=None):
    folder = run_folder(point, height_v, max_step_ps, chosen, abstol_a)
    text = glitch_deck(point, height_v, chosen, max_step_ps, abstol_a)
    result = spice.run_deck(folder, text, ("level_before", "level_end"))
    return Outcome(changed(result.measures, point, chosen.vdd, str(folder)), result.cpu_seconds)


def captured(point, height_v, chosen, max_step_ps=MAX_STEP_PS, abstol_a=None):
    return run_outcome(point, height_v, chosen, max_step_ps, abstol_a).captured


def glitch_outcomes(chosen, workers=None, max_step_ps=MAX_STEP_PS, abstol_a=None, heading="thresholds"):
    # Each run prints a line as it ends, headed by its round.
    rounds = []

    def outcomes(requests):
        rounds.append(len(requests))
        jobs = [(run_outcome, (point, height, chosen, max_step_ps, abstol_a)) for point, height in requests]
        names = [f"{point.text()}, {height * 1e3:.3f} mV" for point, height in requests]
        results = spice.run_parallel(jobs, workers, names, f"{heading} round {len(rounds)}, ", keep_failures=True)
        return [Failed(result.error) if isinstance(result, spice.FailedRun) else result.captured for result in results]
    return outcomes


# TABLE

def build_table(cells, chosen, workers=None, widths=WIDTHS_PS, shares=OFFSET_SHARES, steps=STEPS,
                max_step_ps=MAX_STEP_PS):
    for cell in cells:
        kit.receiver(cell)
    points = table_points(sorted(set(cells)), widths, shares)
    thresholds = run_searches(points, glitch_outcomes(chosen, workers, max_step_ps), chosen.vdd, steps)
    return table_from(thresholds, chosen.corner, chosen.vdd)


def table_from(thresholds, corner, vdd):
    entries = {}
    for threshold in thresholds:
        point = threshold.point
        entries[(point.cell, point.sense, point.width_ps, point.share)] = (threshold.volts, threshold.step_v)
    return immunity.Table(corner, vdd, CLOCK_SLEW_PS, entries)


def write_table(table, path):
    data = {
        "corner": table.corner,
        "vdd": table.vdd,
        "clock_slew_ps": table.clock_slew_ps,
        "thresholds": [[cell, sense, width, share, volts, step]
                       for (cell, sense, width, share), (volts, step) in sorted(table.entries.items())],
    }
    return kit.write_atomic(path, json.dumps(data, indent=1) + "\n")


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise CaptureError(f"threshold table {path} does not exist")
    try:
        data = json.loads(path.read_text())
        entries = {}
        for cell, sense, width, share, volts, step in data["thresholds"]:
            key = (str(cell), str(sense), float(width), float(share))
            if key in entries:
                raise CaptureError(f"{path}: {key} is given twice")
            entries[key] = (None if volts is None else float(volts), float(step))
        return immunity.Table(str(data["corner"]), float(data["vdd"]), float(data["clock_slew_ps"]), entries)
    except (KeyError, TypeError, ValueError) as error:
        raise CaptureError(f"{path}: not a threshold table ({error!r})") from None


def table_path(chosen):
    return spice.runs_dir().parent / "capture" / f"{chosen.corner}.json"


# SETTING CHECKS

STEP_CHECK_PS = 0.25
STEP_CHECK_CELL = "DHLx1_ASAP7_75t_R"
SETTINGS = {"time step": (STEP_CHECK_PS, None), "current tolerance": (MAX_STEP_PS, spice.DEFAULT_ABSTOL_A)}


def check_points(table):
    # The narrowest and widest glitch of one receiver in both senses go to
    # the finer time step. The widest glitch of every receiver and sense,
    # whose runs are the longest that bisect, goes to ngspice's own current
    # tolerance. Each sits at the offset of its smallest threshold.
    found = {"time step": [], "current tolerance": []}
    for cell, sense in table.kinds():
        widths = table.widths(cell, sense)
        chosen = [widths[0], widths[-1]] if cell == STEP_CHECK_CELL else []
        found["time step"] += [Point(cell, sense, width, table.smallest(cell, sense, width).share) for width in chosen]
        found["current tolerance"].append(Point(cell, sense, widths[-1], table.smallest(cell, sense, widths[-1]).share))
    if not found["time step"]:
        raise CaptureError(f"the threshold table holds no {STEP_CHECK_CELL} for the time step check")
    return found


def setting_check(table, chosen, workers=None):
    # Each point is searched again with one setting changed, and a threshold
    # that moves by more than the larger bisection step fails.
    rows = []
    for setting, points in check_points(table).items():
        max_step_ps, abstol_a = SETTINGS[setting]
        found = run_searches(points, glitch_outcomes(chosen, workers, max_step_ps, abstol_a, setting), chosen.vdd)
        for point, other in zip(points, found):
            coarse, coarse_step = table.entries[(point.cell, point.sense, point.width_ps, point.share)]
            step = max(other.step_v, coarse_step)
            rows.append({"setting": setting, "point": point, "coarse_v": coarse, "fine_v": other.volts, "step_v": step})
            # Both searches halve the same bracket, so one step apart is
            # allowed up to rounding.
            if other.immune or abs(other.volts - coarse) > step * (1 + 1e-9):
                other_text = "immune at full swing" if other.immune else f"{other.volts * 1e3:.3f} mV"
                raise CaptureError(f"{point.text()}: the threshold is {coarse * 1e3:.3f} mV in the table and "
                                   f"{other_text} with the {setting} changed, more than one bisection step apart")
    return rows
