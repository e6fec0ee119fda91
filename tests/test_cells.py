import dataclasses
import json
import re
from pathlib import Path

import numpy as np
import pytest

from idle_aggressor import cli, kit, proof
from idle_aggressor.model import nets
from idle_aggressor.outputs import report, spef
from idle_aggressor.simulation import cells, measure, receivers, spice
from idle_aggressor.simulation.cells import CellError

CASES = Path(__file__).resolve().parent / "cases"
LIBERTY = CASES / "liberty"
DEVELOPMENT = CASES / "nets_development.toml"
PROOF = CASES / "nets_proof.toml"

SMALL_FLOP = "DFFHQNx1_ASAP7_75t_R"
LARGE_FLOP = "DFFHQNx3_ASAP7_75t_R"
CLOCK_GATE = "ICGx2_ASAP7_75t_R"
HIGH_LATCH = "DHLx1_ASAP7_75t_R"
LOW_LATCH = "DLLx1_ASAP7_75t_R"
SCAN_FLOP = "SDFHx2_ASAP7_75t_R"
VDD = kit.corner("tt").vdd
PS = 1e-12

# Made-up values: these tests check which value is taken, not the values.
MADE_UP = cells.CellTable(
    "tt",
    holding={(SMALL_FLOP, 0): 2000.0, (SMALL_FLOP, 1): 2700.0, (CLOCK_GATE, 0): 1000.0, (CLOCK_GATE, 1): 1400.0},
    holding_dc={(SMALL_FLOP, 1): 2690.0, (CLOCK_GATE, 0): 1010.0},
    pins={HIGH_LATCH: receivers.PinCapacitance(0.4, 0.6), SCAN_FLOP: receivers.PinCapacitance(0.52, 0.48)},
)
SWAPPED = dataclasses.replace(MADE_UP, pins={HIGH_LATCH: receivers.PinCapacitance(0.6, 0.4)})

# A made-up plan: ramp 25 ps, data change at 200 ps, latches closing at
# 300 ps, the measured edge and the first switching at 400 ps and the stop at
# 800 ps.
PLAN = spice.Timing(ramp_ps=25.0, settle_ps=300.0, data_change_ps=200.0, latch_close_ps=300.0,
                    measured_edge_ps=400.0, stop_ps=800.0, first_switch_ps=400.0)


def net_named(path, name):
    return next(net for net in nets.read_net_set(path) if net.name == name)


def scenario_named(net, name):
    return next(scenario for scenario in nets.scenarios(net) if scenario.name == name)


def row_of(text, *keys):
    found = [line for line in text.splitlines() if all(f"| {key} |" in line for key in keys)]
    assert len(found) == 1, found
    return [cell.strip() for cell in found[0].strip("|").split("|")]


# ROLES

EVERY_ROLE = list(kit.DRIVERS.values()) + list(kit.RECEIVERS.values())


@pytest.mark.parametrize("role", EVERY_ROLE, ids=lambda role: role.cell)
def test_every_modelled_role_passes_its_check(role):
    assert kit.check_role(role) is role


def test_role_naming_a_pin_the_cell_lacks_raises():
    role = dataclasses.replace(kit.DRIVERS[LARGE_FLOP], data="SE")
    with pytest.raises(kit.KitError, match=f"cell {LARGE_FLOP} has no pin SE"):
        kit.check_role(role)


def test_clock_gate_role_leaving_its_enable_unconnected_raises():
    role = dataclasses.replace(kit.DRIVERS[CLOCK_GATE], data="SE", held=())
    with pytest.raises(kit.KitError, match=f"the role of {CLOCK_GATE} leaves pin ENA unconnected"):
        kit.check_role(role)


def test_role_naming_a_pin_twice_raises():
    role = dataclasses.replace(kit.DRIVERS[CLOCK_GATE], held=(("SE", 0), ("CLK", 0)))
    with pytest.raises(kit.KitError, match=f"the role of {CLOCK_GATE} names pin CLK twice"):
        kit.check_role(role)


@pytest.mark.parametrize("level", [2, True])
def test_role_tying_a_pin_to_a_level_other_than_0_or_1_raises(level):
    role = dataclasses.replace(kit.RECEIVERS[SCAN_FLOP], held=(("SE", 0), ("SI", level)))
    with pytest.raises(kit.KitError, match=f"the role of {SCAN_FLOP} ties a pin to a level other than 0 or 1"):
        kit.check_role(role)


def test_scan_flop_nodes_follow_the_kit_pin_order():
    role = kit.RECEIVERS[SCAN_FLOP]
    nodes = spice.ports(SCAN_FLOP, role.connections("clock", "pin", "out"))
    # VSS VDD CLK SE D SI QN
    assert nodes.split() == ["0", "vdd", "clock", "0", "pin", "0", "out"]


def test_clock_gate_nodes_follow_the_kit_pin_order():
    role = kit.DRIVERS[CLOCK_GATE]
    nodes = spice.ports(CLOCK_GATE, role.connections("clock", "data", "out"))
    # VSS VDD ENA SE CLK GCLK
    assert nodes.split() == ["0", "vdd", "data", "0", "clock", "out"]


# LIBERTY
# The kit Liberty's values appear here only as the reader's expected result.

@pytest.mark.parametrize("cell, pin, value", [
    (SMALL_FLOP, "QN", 46.08),
    (LARGE_FLOP, "QN", 92.16),
    (CLOCK_GATE, "GCLK", 92.16),
])
def test_max_capacitance_of_the_kit_liberty(cell, pin, value):
    assert kit.max_capacitance(kit.kit_liberty("tt"), cell, pin) == value


def test_max_capacitance_of_our_own_file():
    assert kit.max_capacitance(LIBERTY / "one_pin.lib", SMALL_FLOP, "QN") == 46.08


def test_max_capacitance_of_a_missing_file_raises():
    with pytest.raises(kit.KitError, match="missing.lib is missing"):
        kit.max_capacitance(LIBERTY / "missing.lib", SMALL_FLOP, "QN")


@pytest.mark.parametrize("case, message", [
    ("no_cell.lib", rf"expected one cell \({SMALL_FLOP}\), found 0"),
    ("no_pin.lib", r"expected one pin \(QN\), found 0"),
    ("two_max_capacitance.lib", "expected one max_capacitance, found 2"),
    ("zero_max_capacitance.lib", "max_capacitance 0.0 is not finite and positive"),
    ("negative_max_capacitance.lib", "max_capacitance -46.08 is not finite and positive"),
    ("word_max_capacitance.lib", "max_capacitance 'large' is not a number"),
    ("two_points_max_capacitance.lib", "max_capacitance '46.0.8' is not a number"),
    ("infinite_max_capacitance.lib", "max_capacitance inf is not finite and positive"),
    ("unclosed_pin.lib", r"library \(own_cases\) is never closed"),
    ("nested_pin_only.lib", r"pin \(QN\)"),
])
def test_garbled_liberty_raises(case, message):
    with pytest.raises(kit.KitError, match=message):
        kit.max_capacitance(LIBERTY / case, SMALL_FLOP, "QN")


def test_pin_group_inside_another_pins_timing_is_not_the_pin():
    assert kit.max_capacitance(LIBERTY / "nested_pin.lib", SMALL_FLOP, "QN") == 46.08


# CHARACTERISATION

@pytest.fixture(scope="module")
def table(setting):
    return cells.characterise(kit.DRIVERS, kit.RECEIVERS, setting, workers=4)


def nothing_run(chosen):
    return not spice.runs_dir().exists() and not cells.table_path(chosen).exists()


@pytest.mark.parametrize("cell", [SMALL_FLOP, LARGE_FLOP, CLOCK_GATE])
@pytest.mark.parametrize("level", [0, 1])
def test_every_transient_holding_resistance_is_positive(table, cell, level):
    print(f"{cell} held {level}: {table.holding_ohms(cell, level):.1f} ohm")
    assert table.holding_ohms(cell, level) > 0


def test_dc_determination_is_made_at_the_dc_level_only(table):
    assert set(table.holding_dc) == {(cell, level) for cell, level in cells.DC_LEVEL.items()}


@pytest.mark.parametrize("cell", [SMALL_FLOP, LARGE_FLOP, CLOCK_GATE])
def test_dc_determination_agrees_with_the_transient_one(table, cell):
    level = cells.DC_LEVEL[cell]
    transient, dc = table.holding[(cell, level)], table.holding_dc[(cell, level)]
    print(f"{cell} held {level}: transient {transient:.1f} ohm, DC {dc:.1f} ohm")
    assert abs(dc - transient) <= 0.10 * transient


def test_table_holds_the_value_of_each_cells_own_run(table, setting):
    # A second run of two cells that are not first in the table, so that a
    # result stored under another cell or level is caught.
    for level in (0, 1):
        assert table.holding_ohms(CLOCK_GATE, level) == spice.holding_resistance(CLOCK_GATE, level, setting)
    assert table.pins[SCAN_FLOP] == receivers.pin_capacitance(SCAN_FLOP, setting)


def test_table_file_holds_the_same_numbers(table, setting):
    path = cells.table_path(setting)
    assert path.is_relative_to(kit.build_dir())
    data = json.loads(path.read_text())
    assert data["corner"] == "tt"
    assert {(cell, level): ohms for cell, level, ohms in data["holding_ohms"]} == table.holding
    assert {(cell, level): ohms for cell, level, ohms in data["holding_dc_ohms"]} == table.holding_dc
    assert {cell: receivers.PinCapacitance(rise, fall) for cell, rise, fall in data["pin_ff"]} == table.pins


@pytest.mark.parametrize("cell", [HIGH_LATCH, LOW_LATCH, SCAN_FLOP])
def test_every_receiver_pin_capacitance_is_positive_and_plausible(table, cell):
    rise, fall = table.pin_ff(cell, "rise"), table.pin_ff(cell, "fall")
    print(f"{cell} D: rise {rise:.4f} fF, fall {fall:.4f} fF")
    assert 0.2 <= rise <= 1.5
    assert 0.2 <= fall <= 1.5


def test_driver_without_a_dc_level_is_refused(fresh_setting, monkeypatch):
    monkeypatch.delitem(cells.DC_LEVEL, LARGE_FLOP)
    with pytest.raises(CellError, match=f"driver {LARGE_FLOP} has no level set for its DC determination"):
        cells.characterise([LARGE_FLOP], [HIGH_LATCH], fresh_setting)
    assert nothing_run(fresh_setting)


def test_receiver_given_as_a_driver_is_refused(fresh_setting):
    with pytest.raises(kit.KitError, match=f"{HIGH_LATCH} is not a driver"):
        cells.characterise([HIGH_LATCH], [], fresh_setting)
    assert nothing_run(fresh_setting)


def test_driver_given_as_a_receiver_is_refused(fresh_setting):
    with pytest.raises(kit.KitError, match=f"{SMALL_FLOP} is not a receiver"):
        cells.characterise([], [SMALL_FLOP], fresh_setting)
    assert nothing_run(fresh_setting)


@pytest.mark.parametrize("cell, level", [(LARGE_FLOP, 0), (SMALL_FLOP, 2)])
def test_holding_of_a_cell_or_level_not_in_the_table_raises(cell, level):
    with pytest.raises(CellError, match=f"no holding resistance of {cell} held at {level}"):
        MADE_UP.holding_ohms(cell, level)


def test_pin_of_a_cell_not_in_the_table_raises():
    with pytest.raises(CellError, match=f"no D-pin capacitance of {LOW_LATCH}"):
        MADE_UP.pin_ff(LOW_LATCH, "rise")


def test_average_pin_of_a_branch_receiver_not_in_the_table_raises():
    net = net_named(DEVELOPMENT, "m4_l150_vbd")
    table = dataclasses.replace(MADE_UP, pins={})
    with pytest.raises(CellError, match="no D-pin capacitance of DHLx1_ASAP7_75t_R"):
        cells.average_pin_ff(net, table)


def test_pin_of_an_edge_other_than_rise_or_fall_raises():
    with pytest.raises(CellError, match="edge 'average' is not one of"):
        MADE_UP.pin_ff(HIGH_LATCH, "average")


# CLOCK GATE AND FLIP-FLOP TIMELINES

@pytest.mark.parametrize("levels, offset_ps, clock, enable", [
    # rises with its clock at the measured edge
    ((0, 1), 0.0, [(0, 0), (400.0, 0), (425.0, 1)], 1),
    # high with its clock from the first edge, falls with it at the measured edge
    ((1, 0), 0.0, [(0, 0), (20.0, 0), (45.0, 1), (400.0, 1), (425.0, 0)], 1),
    # gated, so low while its clock rises at the measured edge
    ((0, 0), 0.0, [(0, 0), (400.0, 0), (425.0, 1)], 0),
    # a clock offset moves the measured edge only
    ((1, 0), 15.0, [(0, 0), (20.0, 0), (45.0, 1), (415.0, 1), (440.0, 0)], 1),
])
def test_clock_gate_waves(levels, offset_ps, clock, enable):
    found = spice.driver_waves(kit.DRIVERS[CLOCK_GATE], levels, PLAN, offset_ps, "gate")
    assert found == (clock, [(0, enable), (800.0, enable)])


def test_clock_gate_held_high_raises():
    with pytest.raises(spice.SpiceError, match=f"{CLOCK_GATE} can hold GCLK high only while its clock is high"):
        spice.driver_waves(kit.DRIVERS[CLOCK_GATE], (1, 1), PLAN, 0.0, "gate")


@pytest.mark.parametrize("cell, levels, data", [
    # QN is inverting, so D carries the complement of the output
    (LARGE_FLOP, (0, 1), [(0, 1), (200.0, 1), (210.0, 0)]),
    (SMALL_FLOP, (1, 0), [(0, 0), (200.0, 0), (210.0, 1)]),
    (LARGE_FLOP, (1, 1), [(0, 0), (200.0, 0), (210.0, 0)]),
])
def test_flip_flop_waves(cell, levels, data):
    clock, found = spice.driver_waves(kit.DRIVERS[cell], levels, PLAN, 10.0, "flop")
    assert clock == [(0, 0), (20.0, 0), (45.0, 1), (120.0, 1), (145.0, 0), (410.0, 0), (435.0, 1)]
    assert found == data


@pytest.mark.parametrize("cell, start, rises", [
    (CLOCK_GATE, 1, False),
    (CLOCK_GATE, 0, True),
    (SMALL_FLOP, 0, True),
    (SMALL_FLOP, 1, True),
    (LARGE_FLOP, 1, True),
])
def test_clock_rises_unless_a_gate_starts_high(cell, start, rises):
    assert spice.clock_rises(kit.DRIVERS[cell], start) is rises


@pytest.mark.parametrize("name, line, cell, points", [
    # a flip-flop's clock is held low from time 0
    ("m4_l125_icg", "aggressor", SCAN_FLOP, [(0, 0)]),
    # a closed latch: transparent until 300 ps, then closed by 325 ps
    ("m4_l125_icg", "victim", LOW_LATCH, [(0, 0), (300.0, 0), (325.0, 1)]),
    ("m4_l185_sdf", "aggressor", HIGH_LATCH, [(0, 1), (300.0, 1), (325.0, 0)]),
])
def test_receiver_clock(name, line, cell, points):
    circuit = nets.build(net_named(DEVELOPMENT, name), "full")
    entry = spice.receiver_entry(circuit, PLAN, "receiver", line, cell, spice.MAX_STEP_PS)
    assert entry["latch_clock"] == spice.pwl(spice.guarded(points, spice.MAX_STEP_PS, "latch"), "latch")


def test_scan_flop_receiver_ties_its_scan_pins_low():
    circuit = nets.build(net_named(DEVELOPMENT, "m4_l125_icg"), "full")
    entry = spice.receiver_entry(circuit, PLAN, "receiver", "aggressor", SCAN_FLOP, spice.MAX_STEP_PS)
    assert entry["nodes"].split() == ["0", "vdd", "latch_clock_aggressor", "0", "aggressor_25", "0", "q_aggressor"]


# NET RULES

@pytest.mark.parametrize("case", ["clock_gate_victim_glitch.toml", "clock_gate_victim_glitch_only.toml"])
def test_clock_gate_victim_with_glitch_scenarios_is_refused(case):
    with pytest.raises(nets.NetError, match="scenario glitch_high_fall holds the victim's GCLK high"):
        nets.read_net_set(CASES / "bad_nets" / case)


@pytest.mark.parametrize("path, name", [(DEVELOPMENT, "m4_l95_gv"), (PROOF, "m4_l105_gv")])
def test_clock_gate_victim_with_delay_only_is_read(path, name):
    net = net_named(path, name)
    found = {scenario.name: scenario.level("victim") for scenario in nets.scenarios(net)}
    assert found == {
        "delay_rise_quiet": (0, 1), "delay_rise_same": (0, 1), "delay_rise_opposite": (0, 1),
        "delay_fall_quiet": (1, 0), "delay_fall_same": (1, 0), "delay_fall_opposite": (1, 0),
    }


def test_quiet_clock_gate_line_holds_low_in_every_scenario():
    net = net_named(DEVELOPMENT, "m4_l185_sdf")
    quiet = dataclasses.replace(net.line("quiet"), driver=CLOCK_GATE)
    net = dataclasses.replace(net, lines=tuple(quiet if line.name == "quiet" else line for line in net.lines))
    found = nets.scenarios(net)
    assert {scenario.level("victim")[0] for scenario in found} == {0, 1}
    assert {scenario.name: scenario.level("quiet") for scenario in found} == {
        scenario.name: (0, 0) for scenario in found}


def test_quiet_delay_scenario_holds_a_clock_gate_aggressor_low():
    net = net_named(DEVELOPMENT, "m4_l125_icg")
    assert scenario_named(net, "delay_rise_quiet").level("aggressor") == (0, 0)
    assert scenario_named(net, "delay_fall_quiet").level("aggressor") == (0, 0)
    assert scenario_named(net, "delay_fall_same").level("aggressor") == (1, 0)
    assert scenario_named(net, "glitch_low_rise").level("aggressor") == (0, 1)


def test_quiet_delay_scenario_holds_a_flip_flop_aggressor_at_the_victims_start():
    net = net_named(DEVELOPMENT, "m4_l95_gv")
    assert scenario_named(net, "delay_fall_quiet").level("aggressor") == (1, 1)


@pytest.mark.parametrize("case", ["transparent_flop_line.toml", "transparent_flop_branch.toml"])
def test_transparent_latch_setting_with_a_flip_flop_receiver_is_refused(case):
    with pytest.raises(nets.NetError, match=f"the flip-flop {SCAN_FLOP} is never transparent"):
        nets.read_net_set(CASES / "bad_nets" / case)


# MEASUREMENT
# A clock with 50% crossings at 100 ps and 300 ps, in either order, and D
# falling through 50% at 500 ps.

def two_edge_clock(first_rising):
    clock_knots = np.array([0, 90, 110, 290, 310, 800]) * PS
    value_knots = np.array([0, 480, 520, 800]) * PS
    low, high = (0.0, VDD) if first_rising else (VDD, 0.0)
    time = np.union1d(clock_knots, value_knots)
    clock = np.interp(time, clock_knots, [low, low, high, high, low, low])
    return time, clock, np.interp(time, value_knots, [VDD, VDD, 0.0, 0.0])


@pytest.mark.parametrize("first_rising, rising_ps, falling_ps", [(True, 100, 300), (False, 300, 100)])
def test_clock_edge_picks_its_own_sense(first_rising, rising_ps, falling_ps):
    time, clock, _ = two_edge_clock(first_rising)
    assert measure.clock_edge(time, clock, VDD, 50 * PS) == pytest.approx(rising_ps * PS, abs=1e-6 * PS)
    assert measure.clock_edge(time, clock, VDD, 50 * PS, clock_rising=False) == pytest.approx(
        falling_ps * PS, abs=1e-6 * PS)


@pytest.mark.parametrize("first_rising, rising_ps, falling_ps", [(True, 400, 200), (False, 200, 400)])
def test_stage_delay_from_either_clock_edge(first_rising, rising_ps, falling_ps):
    time, clock, value = two_edge_clock(first_rising)
    from_rising = measure.stage_delay(time, clock, value, False, VDD, 50 * PS, "early")
    from_falling = measure.stage_delay(time, clock, value, False, VDD, 50 * PS, "early", clock_rising=False)
    assert from_rising == pytest.approx(rising_ps * PS, abs=1e-6 * PS)
    assert from_falling == pytest.approx(falling_ps * PS, abs=1e-6 * PS)
    # the two clock edges are 200 ps apart
    assert abs(from_rising - from_falling) == pytest.approx(200 * PS, abs=1e-6 * PS)


def test_no_falling_clock_edge_after_raises():
    time, clock, _ = two_edge_clock(True)
    with pytest.raises(measure.MeasureError, match="no falling clock edge after"):
        measure.clock_edge(time, clock, VDD, 350 * PS, clock_rising=False)


# BRANCH PIN CAPACITANCE BY EDGE

@pytest.mark.parametrize("levels, edge", [((0, 1), "rise"), ((1, 0), "fall"), ((1, 1), "fall"), ((0, 0), "rise")])
def test_excursion(levels, edge):
    assert proof.excursion(levels) == edge


VICTIM_BRANCH_EDGES = {
    "glitch_high_fall": "fall", "glitch_low_rise": "rise",
    "delay_rise_quiet": "rise", "delay_rise_same": "rise", "delay_rise_opposite": "rise",
    "delay_fall_quiet": "fall", "delay_fall_same": "fall", "delay_fall_opposite": "fall",
}
# A branch of an aggressor takes the edge of its own line.
AGGRESSOR_BRANCH_EDGES = {
    "glitch_high_fall": "fall", "glitch_low_rise": "rise",
    "delay_rise_quiet": "rise", "delay_rise_same": "rise", "delay_rise_opposite": "fall",
    "delay_fall_quiet": "fall", "delay_fall_same": "fall", "delay_fall_opposite": "rise",
}


@pytest.mark.parametrize("name, edges", [("m4_l150_vbd", VICTIM_BRANCH_EDGES), ("m4_l80_ab", AGGRESSOR_BRANCH_EDGES)])
@pytest.mark.parametrize("table", [MADE_UP, SWAPPED], ids=["made_up", "swapped"])
def test_branch_pin_takes_the_edge_its_scenario_drives(name, edges, table):
    net = net_named(DEVELOPMENT, name)
    pins = table.pins[HIGH_LATCH]
    value = {"rise": pins.rise_ff, "fall": pins.fall_ff}
    found = {scenario.name: proof.branch_pin_ff(net, scenario, table) for scenario in nets.scenarios(net)}
    assert found == {scenario: {"side": value[edge]} for scenario, edge in edges.items()}


def test_made_up_and_swapped_tables_give_other_values():
    net = net_named(DEVELOPMENT, "m4_l150_vbd")
    scenario = scenario_named(net, "glitch_low_rise")
    assert proof.branch_pin_ff(net, scenario, MADE_UP) == {"side": 0.4}
    assert proof.branch_pin_ff(net, scenario, SWAPPED) == {"side": 0.6}


def test_average_pin_takes_the_mean_of_the_edges():
    net = net_named(DEVELOPMENT, "m4_l150_vbd")
    assert cells.average_pin_ff(net, MADE_UP) == {"side": pytest.approx(0.5, rel=1e-12)}


def test_written_spef_stub_takes_the_average_pin(tmp_path):
    net = net_named(DEVELOPMENT, "m4_l150_vbd")
    assert cli.write_spef_set([net], set(), tmp_path, MADE_UP) == ["m4_l150_vbd"]
    written = (tmp_path / "m4_l150_vbd.spef").read_text()
    average = spef.spef_text(nets.build(net, nets.PREDICTION, pin_ff={"side": 0.5}))
    rise = spef.spef_text(nets.build(net, nets.PREDICTION, pin_ff={"side": 0.4}))
    assert written == average != rise


# REPORT

def load(wire_ff, pins_ff):
    return {"net": "m4_l400", "line": "victim", "driver": SMALL_FLOP, "wire_ff": wire_ff, "pins_ff": pins_ff,
            "max_ff": 46.08}


@pytest.mark.parametrize("wire_ff, pins_ff, flag", [(45.59, 0.5, "over"), (46.08, 0.0, ""), (45.57, 0.5, "")])
def test_load_table_flags_a_load_over_max_capacitance(wire_ff, pins_ff, flag):
    # loads of 46.09, 46.08 and 46.07 fF against 46.08 fF
    row = row_of(report.load_table([load(wire_ff, pins_ff)]), "m4_l400", "victim")
    assert row[3:] == [f"{wire_ff:.2f}", f"{pins_ff:.2f}", f"{wire_ff + pins_ff:.2f}", "46.08", flag]


def test_driver_loads_of_the_longest_proof_net():
    # HAND CALCULATION
    # Each line of m4_l400 is an edge line of M4: ground 0.0384176 beside its
    # neighbour plus 0.0787823 on the open side, 0.1171999 fF/um, and coupling
    # 0.0929375 fF/um, so 400 um * 0.2101374 fF/um = 84.05496 fF of wire.
    net = net_named(PROOF, "m4_l400")
    loads = {load["line"]: load for load in cli.driver_loads([net], MADE_UP, kit.kit_liberty("tt"))}
    victim = loads["victim"]
    _, ground, coupling = nets.build(net, nets.FULL).totals("victim")
    assert victim["wire_ff"] == pytest.approx(ground + coupling, rel=1e-12)
    assert victim["wire_ff"] == pytest.approx(400 * (0.0384176 + 0.0787823 + 0.0929375), rel=1e-9)
    assert victim["pins_ff"] == pytest.approx(0.5, rel=1e-12)
    assert victim["max_ff"] == 46.08
    assert row_of(report.load_table([victim]), "m4_l400", "victim")[-1] == "over"


def proof_rows(first, second):
    return [{"net": name, "glitch_error_pct_vdd": error} for name, error in (first, second)]


@pytest.mark.parametrize("order", [1, -1])
def test_cell_worst_table_takes_the_larger_of_two_nets(order):
    # m4_l145_icg and m4_l205_sdf both use the clock gate, the large flop, the
    # scan flop and the low latch; only m4_l205_sdf uses the small flop and
    # the high latch.
    net_list = [net_named(PROOF, "m4_l145_icg"), net_named(PROOF, "m4_l205_sdf")]
    rows = proof_rows(("m4_l145_icg", 2.5), ("m4_l205_sdf", 1.0))[::order]
    text = report.cell_worst_table(rows, [("nets_proof", net_list)], {"glitch_error_pct_vdd": 3.0})
    for cell in (CLOCK_GATE, LARGE_FLOP, SCAN_FLOP, LOW_LATCH):
        assert row_of(text, cell)[1:] == ["m4_l145_icg, m4_l205_sdf", "2.5000", "1.7500"]
    for cell in (SMALL_FLOP, HIGH_LATCH):
        assert row_of(text, cell)[1:] == ["m4_l205_sdf", "1.0000", "1.0000"]


# SPEF AND VERILOG

def test_verilog_ties_the_scan_and_gate_pins_low(tmp_path):
    circuit = nets.build(net_named(PROOF, "m4_l145_icg"), "full")
    text = spef.write_verilog(circuit, tmp_path / "m4_l145_icg.v").read_text()
    gate = next(row for row in text.splitlines() if f"{CLOCK_GATE} driver_aggressor " in row)
    flop = next(row for row in text.splitlines() if f"{SCAN_FLOP} receiver_aggressor " in row)
    assert re.findall(r"\.(\w+)\(([^)]*)\)", gate) == [
        ("CLK", "clock"), ("ENA", "data_aggressor"), ("GCLK", "aggressor"), ("SE", "tie_low")]
    assert re.findall(r"\.(\w+)\(([^)]*)\)", flop) == [
        ("CLK", "latch_clock_aggressor"), ("D", "aggressor"), ("QN", "q_aggressor"), ("SE", "tie_low"), ("SI", "tie_low")]


@pytest.mark.parametrize("form", ["full", "reduced"])
def test_opensta_reads_the_clock_gate_net_without_warning(tmp_path, form):
    circuit = nets.build(net_named(PROOF, "m4_l145_icg"), form)
    verilog = spef.write_verilog(circuit, tmp_path / "m4_l145_icg.v")
    parasitics = spef.write_spef(circuit, tmp_path / "m4_l145_icg.spef")
    output = spef.read_with_sta(verilog, parasitics, "m4_l145_icg", [kit.kit_liberty("tt")])
    assert "internal net aggressor driven by driver_aggressor/GCLK" in output
    assert "internal net victim driven by driver_victim/QN" in output
