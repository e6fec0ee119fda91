import math
import re
from pathlib import Path

import numpy as np
import pytest

from idle_aggressor import kit
from idle_aggressor.simulation import drivers, point, spice
from test_drivers import pwl_points

SMALL_FLOP = "DFFHQNx1_ASAP7_75t_R"
CLOCK_GATE = "ICGx2_ASAP7_75t_R"
VDD = kit.corner("tt").vdd
PS = 1e-12

FLOP_POINT = (SMALL_FLOP, 20.0, 5.76)
GATE_POINT = (CLOCK_GATE, 40.0, 11.52)
POINTS = {SMALL_FLOP: FLOP_POINT, CLOCK_GATE: GATE_POINT}

# Largest difference from drivers.run_transistor at both points and edges:
# 0.0066 ps on delay and 0.0049 ps on transition, both on the flip-flop. The
# nearest value of the other edge lay 0.43 ps away, the flip-flop's delays of
# 80.37 ps rising and 79.94 ps falling.
TOLERANCE_PS = 0.05


# INPUTS

@pytest.mark.parametrize("cell, slew_ps, load_ff, edge, message", [
    ("nokit", 20.0, 5.76, "rise", "'nokit' is not in the kit netlist"),
    ("DHLx1_ASAP7_75t_R", 20.0, 5.76, "rise", "DHLx1_ASAP7_75t_R is not a driver"),
    (SMALL_FLOP, 20.0, 5.76, "up", "output edge 'up' is not one of rise, fall"),
    (SMALL_FLOP, 20.0, 5.76, "Rise", "output edge 'Rise' is not one of rise, fall"),
    (SMALL_FLOP, 0, 5.76, "rise", "clock slew 0 ps is not a positive finite number"),
    (SMALL_FLOP, -20.0, 5.76, "rise", "clock slew -20.0 ps"),
    (SMALL_FLOP, math.nan, 5.76, "rise", "clock slew nan ps"),
    (SMALL_FLOP, math.inf, 5.76, "rise", "clock slew inf ps"),
    (SMALL_FLOP, "20", 5.76, "rise", "clock slew '20' ps"),
    (SMALL_FLOP, True, 5.76, "rise", "clock slew True ps"),
    (SMALL_FLOP, 20.0, -1, "rise", "load -1 fF is not a positive finite number"),
    (SMALL_FLOP, 20.0, 0.0, "rise", "load 0.0 fF"),
    (SMALL_FLOP, 20.0, math.nan, "rise", "load nan fF"),
    (SMALL_FLOP, 20.0, None, "rise", "load None fF"),
])
def test_bad_inputs_raise_before_any_run(setting, monkeypatch, cell, slew_ps, load_ff, edge, message):
    def no_run(*arguments, **options):
        raise AssertionError("ngspice ran")

    monkeypatch.setattr(spice, "run_deck", no_run)
    with pytest.raises(point.PointError, match=re.escape(message)):
        point.run_point(cell, slew_ps, load_ff, edge, setting)


# SCHEDULE

def schedule_of(cell, slew_ps, load_ff, edge):
    return point.schedule(kit.driver(cell), slew_ps, load_ff, edge)


def level_at(points, time_ps):
    times, levels = zip(*points)
    return float(np.interp(time_ps, times, levels))


def clock_edges(points):
    # (start, end, rising) of each clock ramp
    return [(early, late, after > before) for (early, before), (late, after) in zip(points, points[1:])
            if before != after]


SCHEDULES = [(cell, slew_ps, load_ff, edge) for cell in (SMALL_FLOP, CLOCK_GATE) for edge in point.EDGES
             for slew_ps, load_ff in ((5.0, 0.72), (320.0, 46.08))]


@pytest.mark.parametrize("cell, slew_ps, load_ff, edge", SCHEDULES)
def test_measured_window_holds_one_clock_edge_from_its_start(cell, slew_ps, load_ff, edge):
    plan = schedule_of(cell, slew_ps, load_ff, edge)
    inside = [entry for entry in clock_edges(plan.clock) if entry[1] > plan.from_ps]
    assert inside == [(plan.from_ps, plan.from_ps + plan.ramp_ps, plan.clock_rising)]
    assert plan.from_ps + plan.ramp_ps < plan.until_ps


@pytest.mark.parametrize("cell, slew_ps, load_ff, edge", SCHEDULES)
def test_first_and_measured_clock_edges_get_the_drivers_window(cell, slew_ps, load_ff, edge):
    plan = schedule_of(cell, slew_ps, load_ff, edge)
    window = drivers.window_ps(slew_ps / spice.SLEW_SHARE, load_ff)
    assert plan.until_ps - plan.from_ps == window
    starts = [early for early, _, _ in clock_edges(plan.clock)] + [plan.until_ps]
    assert starts[1] - starts[0] == window


@pytest.mark.parametrize("slew_ps, load_ff", [(5.0, 0.72), (320.0, 46.08)])
@pytest.mark.parametrize("edge, taken, measured", [("rise", 1, 0), ("fall", 0, 1)])
def test_flop_takes_the_opposite_level_first_and_changes_data_while_its_clock_is_low(slew_ps, load_ff, edge, taken,
                                                                                      measured):
    # QN inverts D
    plan = schedule_of(SMALL_FLOP, slew_ps, load_ff, edge)
    (first, _, _), (fall, fall_end, _), (rise, _, _) = clock_edges(plan.clock)
    assert level_at(plan.data, first) == taken
    assert level_at(plan.data, rise) == measured
    (change, change_end, _), = clock_edges(plan.data)
    assert change - fall_end == point.DATA_CLEARANCE_PS
    assert rise - change_end == point.DATA_CLEARANCE_PS


@pytest.mark.parametrize("edge, clock_rising, start_level", [("rise", True, 0), ("fall", False, 1)])
def test_clock_gate_is_enabled_and_measured_on_its_clock_edge(edge, clock_rising, start_level):
    plan = schedule_of(CLOCK_GATE, 40.0, 11.52, edge)
    assert plan.data == ((0, 1),)
    assert (plan.clock_rising, plan.start_level) == (clock_rising, start_level)
    assert clock_edges(plan.clock)[0][2]


# DECK

def deck_line(text, start):
    found = [line for line in text.splitlines() if line.startswith(start)]
    assert len(found) == 1
    return found[0]


@pytest.mark.parametrize("cell, slew_ps, load_ff, edge", SCHEDULES)
def test_deck_clock_takes_the_slew_from_10_to_90_percent(setting, cell, slew_ps, load_ff, edge):
    text, plan = point.deck(cell, slew_ps, load_ff, edge, setting)
    assert text.startswith(f"* idle-aggressor point {cell} at {slew_ps:g} ps and {load_ff:g} fF, output {edge}")
    times, shares = zip(*pwl_points(deck_line(text, "vclock clock 0 pwl(")))
    volts = [share * VDD for share in shares]
    ramp = [(time, level) for time, level in zip(times, volts) if plan.from_ps <= time <= plan.from_ps + plan.ramp_ps]
    ramp_times, ramp_volts = zip(*(ramp if plan.clock_rising else ramp[::-1]))
    low, high = np.interp([0.1 * VDD, 0.9 * VDD], ramp_volts, ramp_times)
    assert abs(high - low) == pytest.approx(slew_ps, abs=1e-6)
    assert (ramp_volts[0], ramp_volts[-1]) == (0.0, VDD)


@pytest.mark.parametrize("edge, trig, targ", [("rise", 0.07, 0.63), ("fall", 0.63, 0.07)])
@pytest.mark.parametrize("cell", [SMALL_FLOP, CLOCK_GATE])
def test_deck_measures_the_edge_in_its_own_order_after_its_clock_edge_starts(setting, cell, edge, trig, targ):
    text, plan = point.deck(*POINTS[cell], edge, setting)
    start = f"{plan.from_ps:.10g}p"
    clock = "rise" if plan.clock_rising else "fall"
    assert deck_line(text, ".meas tran delay ") == (
        f".meas tran delay trig v(clock) val=0.35 td={start} {clock}=1 targ v(out) val=0.35 td={start} {edge}=1")
    assert deck_line(text, ".meas tran transition ") == (
        f".meas tran transition trig v(out) val={trig:g} td={start} {edge}=1 targ v(out) val={targ:g} td={start} {edge}=1")
    assert deck_line(text, ".meas tran level_after ") == f".meas tran level_after find v(out) at={plan.until_ps:.10g}p"


def test_gate_fall_is_measured_on_the_falling_clock(setting):
    text, _ = point.deck(*GATE_POINT, "fall", setting)
    assert " fall=1 targ v(out) val=0.35" in deck_line(text, ".meas tran delay ")


def test_deck_ties_the_gate_enable_and_its_held_pin(setting):
    text, _ = point.deck(*GATE_POINT, "rise", setting)
    nodes = dict(zip(kit.pins(CLOCK_GATE), deck_line(text, "x_driver").split()[1:-1]))
    assert (nodes["ENA"], nodes["SE"], nodes["CLK"], nodes["GCLK"]) == ("data", "0", "clock", "out")


# READING

def plan_for_reading():
    return point.Schedule(25.0, (), (), True, 0, 600.0, 1000.0)


def measures(**changed):
    found = {"level_before": 0.0, "level_after": VDD, "delay": 80e-12, "transition": 60e-12,
             "crossing_first": 700e-12, "crossing_last": 700e-12}
    found.update(changed)
    return found


def test_reading_gives_ps():
    assert point.read_point(measures(), plan_for_reading(), VDD, "x") == pytest.approx((80.0, 60.0), abs=1e-9)


@pytest.mark.parametrize("name, volts", [("level_before", 0.0099 * VDD), ("level_after", 0.9901 * VDD)])
def test_levels_just_inside_the_settled_share_pass(name, volts):
    point.read_point(measures(**{name: volts}), plan_for_reading(), VDD, "x")


@pytest.mark.parametrize("name, volts", [("level_before", 0.0101 * VDD), ("level_before", -0.0101 * VDD),
                                         ("level_after", 0.9899 * VDD), ("level_after", 1.0101 * VDD),
                                         ("level_before", VDD), ("level_after", 0.0),
                                         ("level_before", math.nan)])
def test_levels_just_past_the_settled_share_raise(name, volts):
    with pytest.raises(point.PointError, match="not within 1% of VDD"):
        point.read_point(measures(**{name: volts}), plan_for_reading(), VDD, "x")


@pytest.mark.parametrize("first, last", [(700e-12, 701e-12), (701e-12, 700e-12), (700e-12, math.nan)])
def test_a_second_crossing_raises(first, last):
    with pytest.raises(point.PointError, match="crosses 50% of VDD more than once"):
        point.read_point(measures(crossing_first=first, crossing_last=last), plan_for_reading(), VDD, "x")


@pytest.mark.parametrize("name", ["delay", "transition"])
@pytest.mark.parametrize("value", [0.0, -1e-12, math.nan, math.inf])
def test_a_delay_or_transition_not_positive_and_finite_raises(name, value):
    with pytest.raises(point.PointError, match=f"{name} .* ps is not a positive finite number"):
        point.read_point(measures(**{name: value}), plan_for_reading(), VDD, "x")


@pytest.mark.parametrize("name", point.MEASURES)
def test_a_missing_measurement_raises(name):
    found = measures()
    del found[name]
    with pytest.raises(point.PointError, match=f"no measurement {name}"):
        point.read_point(found, plan_for_reading(), VDD, "x")


# NGSPICE RUNS

@pytest.fixture(scope="module")
def table_runs(setting):
    return {cell: drivers.run_transistor(*values, setting) for cell, values in POINTS.items()}


@pytest.fixture(scope="module")
def point_runs(setting):
    return {(cell, edge): point.run_point(*values, edge, setting) for cell, values in POINTS.items()
            for edge in point.EDGES}


def other(edge):
    return "fall" if edge == "rise" else "rise"


def figures(run):
    return run.delay_ps, run.transition_ps


def table_figures(run, edge):
    wave = run.edges[edge]
    return wave.delay_s / PS, wave.transition_s / PS


CHECKS = [(cell, edge) for cell in POINTS for edge in point.EDGES]


@pytest.mark.parametrize("cell, edge", CHECKS)
def test_point_agrees_with_the_table_run(point_runs, table_runs, cell, edge):
    found = point_runs[(cell, edge)]
    assert (found.cell, found.slew_ps, found.load_ff, found.edge) == POINTS[cell] + (edge,)
    assert figures(found) == pytest.approx(table_figures(table_runs[cell], edge), abs=TOLERANCE_PS)


@pytest.mark.parametrize("cell, edge", CHECKS)
def test_tolerance_tells_twice_the_table_value_and_the_other_edge(point_runs, table_runs, cell, edge):
    found = figures(point_runs[(cell, edge)])
    table = table_figures(table_runs[cell], edge)
    swapped = table_figures(table_runs[cell], other(edge))
    for value, reference, other_value in zip(found, table, swapped):
        assert abs(2 * reference - value) > TOLERANCE_PS
        assert abs(other_value - value) > TOLERANCE_PS


def test_point_runs_stay_in_the_build_folder(point_runs):
    assert kit.build_dir() != kit.ROOT / "build"
    for (cell, edge), found in point_runs.items():
        folder = Path(found.folder)
        assert folder == spice.runs_dir() / "points" / "tt" / f"{cell}_{POINTS[cell][1]:g}ps_{POINTS[cell][2]:g}ff_{edge}"
        assert folder.is_relative_to(kit.build_dir())
        assert (folder / "deck.sp").is_file()
