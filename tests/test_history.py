import math
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from test_capture_cli import stand_in_table
from test_capture_margins import named_net, shortest_net

from idle_aggressor import kit, proof
from idle_aggressor.model import immunity, nets
from idle_aggressor.outputs import capture_report
from idle_aggressor.simulation import capture, spice

CASES = Path(__file__).resolve().parent / "cases"
DEVELOPMENT_NETS = CASES / "nets_development.toml"
CAPTURE_NETS = CASES / "nets_capture.toml"
PROOF_NETS = CASES / "nets_proof.toml"
ALLOWANCE_NETS = CASES / "nets_allowance.toml"
SOURCE = re.compile(r"^(v\w+) \S+ 0 pwl\((.*)\)$", re.MULTILINE)
NODESET = re.compile(r"^\.nodeset (.*)$", re.MULTILINE)
TITLE = re.compile(r"^\* (.*)$", re.MULTILINE)


def pulse_window_ps(ramp_ps):
    # The launching pulse's fall and SETTLED_PS after it
    return spice.first_fall_ps(ramp_ps) - spice.FIRST_EDGE_PS + ramp_ps + spice.SETTLED_PS


def moved(plan, by_ps, launch_ps):
    return replace(plan, first_switch_ps=plan.first_switch_ps + by_ps,
                   measured_edge_ps=plan.measured_edge_ps + by_ps, latch_close_ps=plan.latch_close_ps + by_ps,
                   stop_ps=plan.stop_ps + by_ps, launch_ps=launch_ps)


def corners(text, source):
    # The corners of a PWL source, less the guard before each
    body = dict(SOURCE.findall(text))[source].split()
    levels = {"0": 0.0, "{vdd}": 1.0}
    points = [(float(time.removesuffix("p")), levels.get(value)) for time, value in zip(body[0::2], body[1::2])]
    return points[:1] + points[2::2]


def nodesets(text):
    return {node: float(volts) for node, volts in re.findall(r"v\((\S+)\)=(\S+)", NODESET.search(text).group(1))}


def launched_deck(net, scenario_name, setting, table, history_ps):
    scenario = proof.named_scenario(net, scenario_name)
    return spice.coupled_net_deck(nets.build(net, nets.REFERENCE), scenario, setting, table, history_ps=history_ps)


# TIMING

@pytest.mark.parametrize("history_ps", [0.0, 1000.0])
def test_launched_timing_moves_every_switching_time_by_the_window_and_history(made_up_table, history_ps):
    net = shortest_net()
    plain = spice.timing(net, made_up_table)
    # With the made-up table its settling window of 180 ps lies just past
    # the pulse's 175 ps.
    assert plain.settle_ps > pulse_window_ps(plain.ramp_ps)
    launched = spice.timing(net, made_up_table, history_ps=history_ps)
    assert launched == moved(plain, plain.settle_ps + history_ps, plain.first_switch_ps)


def test_plain_timing_has_no_launch(made_up_table):
    assert spice.timing(shortest_net(), made_up_table).launch_ps is None


def test_slow_clock_waits_for_the_launching_pulse_instead_of_the_settling_window(made_up_table):
    net = named_net(DEVELOPMENT_NETS, "m4_l60_slow")
    plain = spice.timing(net, made_up_table)
    window = pulse_window_ps(plain.ramp_ps)
    assert window > plain.settle_ps
    launched = spice.timing(net, made_up_table, history_ps=1000.0)
    assert launched == moved(plain, window + 1000.0, plain.first_switch_ps)


# LIMITS

def test_history_of_zero_passes(made_up_table):
    assert spice.timing(shortest_net(), made_up_table, history_ps=0.0).launch_ps is not None


@pytest.mark.parametrize("history_ps", [-0.001, math.nan, math.inf])
def test_history_that_is_not_a_time_of_zero_or_more_raises_naming_the_net(made_up_table, history_ps):
    with pytest.raises(spice.SpiceError, match=f"^net m4_l20: a launched victim's history of {history_ps!r} ps is "
                                               f"not a time of 0 or more$"):
        spice.timing(shortest_net(), made_up_table, history_ps=history_ps)


@pytest.mark.parametrize("history_ps", [True, "1000"])
def test_history_that_is_not_a_number_raises_naming_the_net(made_up_table, history_ps):
    with pytest.raises(spice.SpiceError, match="^net m4_l20: a launched victim's history"):
        spice.timing(shortest_net(), made_up_table, history_ps=history_ps)


def test_history_under_the_ic_start_raises_naming_the_net(made_up_table):
    with pytest.raises(spice.SpiceError, match="^net m4_l20: a victim launched before the switching needs the "
                                               "settle start$"):
        spice.timing(shortest_net(), made_up_table, start=spice.IC, history_ps=0.0)


# Hand-made timing whose launching pulse ends at 765 ps and whose clock
# gate's enable falls at 715 ps, its ramp done at 725 ps
LAUNCH_PLAN = spice.Timing(ramp_ps=25.0, settle_ps=620.0, data_change_ps=120.0, latch_close_ps=1215.0,
                           measured_edge_ps=1260.0, stop_ps=1880.0, first_switch_ps=1260.0, launch_ps=640.0)


@pytest.mark.parametrize("cell, last_ps, message", [
    ("DFFHQNx1_ASAP7_75t_R", 765.0, "the launching pulse ends at 765 ps, not before the victim's edge at 765 ps"),
    ("ICGx2_ASAP7_75t_R", 725.0, "the enable falls at 715 ps, too late for the victim's edge at 725 ps"),
])
def test_victim_edge_just_after_the_launch_passes_and_at_it_raises(cell, last_ps, message):
    driver = kit.driver(cell)
    clock, _ = spice.launched_waves(driver, 0, replace(LAUNCH_PLAN, measured_edge_ps=last_ps + 0.001), 0.0, "net")
    assert clock[-2] == (last_ps + 0.001, 0)
    with pytest.raises(spice.SpiceError, match=f"^net: {message}$"):
        spice.launched_waves(driver, 0, replace(LAUNCH_PLAN, measured_edge_ps=last_ps), 0.0, "net")


# DECK

# The victim's DFFHQNx1 inverts, so the held level's data is its complement.
@pytest.mark.parametrize("scenario_name, held, data_held", [("glitch_high_fall", 1, 0), ("glitch_low_rise", 0, 1)])
def test_flip_flop_victim_stores_the_other_level_then_is_launched_to_the_held_one(setting, made_up_table,
                                                                                  scenario_name, held, data_held):
    net = named_net(CAPTURE_NETS, "m4_l97_open_x3_sdf")
    plain = spice.timing(net, made_up_table)
    text, _, _, plan = launched_deck(net, scenario_name, setting, made_up_table, 1000.0)

    ramp, fall, launch = plain.ramp_ps, spice.first_fall_ps(plain.ramp_ps), plain.first_switch_ps
    launch_fall = launch + fall - spice.FIRST_EDGE_PS
    edge = plain.measured_edge_ps + plain.settle_ps + 1000.0
    assert plan.launch_ps == launch
    assert corners(text, "vclock_victim") == [
        (0, 0), (spice.FIRST_EDGE_PS, 0), (spice.FIRST_EDGE_PS + ramp, 1), (fall, 1), (fall + ramp, 0),
        (launch, 0), (launch + ramp, 1), (launch_fall, 1), (launch_fall + ramp, 0), (edge, 0), (edge + ramp, 1)]
    assert corners(text, "vdata_victim") == [(0, 1 - data_held), (fall, 1 - data_held),
                                             (fall + spice.DATA_RAMP_PS, data_held)]
    assert nodesets(text)["victim_0"] == (1 - held) * setting.vdd


@pytest.mark.parametrize("scenario_name", ["glitch_high_fall", "glitch_low_rise"])
def test_aggressors_keep_their_plain_waves_moved_with_the_switching(setting, made_up_table, scenario_name):
    net = named_net(CAPTURE_NETS, "m4_l97_open_x3_sdf")
    scenario = proof.named_scenario(net, scenario_name)
    plain = spice.timing(net, made_up_table)
    text = launched_deck(net, scenario_name, setting, made_up_table, 1000.0)[0]

    by_ps = plain.settle_ps + 1000.0
    for name in ("first", "second"):
        clock, data = spice.driver_waves(kit.driver(net.line(name).driver), scenario.level(name), plain, 0.0, name)
        assert corners(text, f"vclock_{name}") == clock[:-2] + [(time + by_ps, level) for time, level in clock[-2:]]
        assert corners(text, f"vdata_{name}") == data
        assert nodesets(text)[f"{name}_0"] == scenario.level(name)[0] * setting.vdd


@pytest.mark.parametrize("history_ps, title", [
    (None, "idle-aggressor net m4_l97_open_x3_sdf, reference form, glitch_high_fall at tt"),
    (0.0, "idle-aggressor net m4_l97_open_x3_sdf, reference form, glitch_high_fall at tt, victim launched 620 ps "
          "before"),
    (1000.0, "idle-aggressor net m4_l97_open_x3_sdf, reference form, glitch_high_fall at tt, victim launched 1620 ps "
             "before"),
])
def test_title_says_how_long_before_the_switching_the_victim_was_launched(setting, made_up_table, history_ps, title):
    net = named_net(CAPTURE_NETS, "m4_l97_open_x3_sdf")
    text = launched_deck(net, "glitch_high_fall", setting, made_up_table, history_ps)[0]
    assert TITLE.search(text).group(1) == title


# CLOCK GATE

def gate_net():
    return replace(named_net(PROOF_NETS, "m4_l105_gv"), scenarios=("glitch",))


def test_clock_gate_victim_passes_its_first_rise_and_falls_at_the_launch(setting, made_up_table):
    net = gate_net()
    assert kit.driver(net.line(net.victim).driver).gate
    plain = spice.timing(net, made_up_table)
    text, _, _, _ = launched_deck(net, "glitch_low_rise", setting, made_up_table, 0.0)

    ramp, launch = plain.ramp_ps, plain.first_switch_ps
    edge = plain.measured_edge_ps + plain.settle_ps
    disable = launch + ramp + spice.SETTLED_PS
    assert corners(text, "vclock_victim") == [
        (0, 0), (spice.FIRST_EDGE_PS, 0), (spice.FIRST_EDGE_PS + ramp, 1), (launch, 1), (launch + ramp, 0),
        (edge, 0), (edge + ramp, 1)]
    assert corners(text, "vdata_victim") == [(0, 1), (disable, 1), (disable + spice.DATA_RAMP_PS, 0)]
    assert nodesets(text)["victim_0"] == setting.vdd


def test_clock_gate_launched_to_hold_high_raises(made_up_table):
    plan = spice.timing(gate_net(), made_up_table, history_ps=0.0)
    with pytest.raises(spice.SpiceError, match="^net: ICGx2_ASAP7_75t_R can hold GCLK high only while its clock is "
                                               "high"):
        spice.launched_waves(kit.driver("ICGx2_ASAP7_75t_R"), 1, plan, 0.0, "net")


# VICTIMS THAT CANNOT BE LAUNCHED

def test_reduced_victim_cannot_be_launched(setting, made_up_table):
    net = shortest_net()
    circuit = nets.build(net, nets.REFERENCE)
    circuit.reduced[net.victim] = 3
    scenario = proof.named_scenario(net, "glitch_low_rise")
    with pytest.raises(spice.SpiceError, match="^net m4_l20, glitch_low_rise, line victim: a launched victim must be "
                                               "driven and hold its level$"):
        spice.coupled_net_deck(circuit, scenario, setting, made_up_table, history_ps=0.0)


def test_victim_that_switches_cannot_be_launched(setting, made_up_table):
    net = named_net(DEVELOPMENT_NETS, "m4_l60_slow")
    with pytest.raises(spice.SpiceError, match="^net m4_l60_slow, delay_rise_quiet, line victim: a launched victim "
                                               "must be driven and hold its level$"):
        launched_deck(net, "delay_rise_quiet", setting, made_up_table, 0.0)


# DIRECT RUNS WITH STAND-INS

SHARES = (0.0, 0.3)


def stand_in_direct_run(stores, failing=(), asked=None):
    # A direct run that stores at the given (length, history, share) only
    def run(net, row, share, chosen, table, ramp_ps, max_step_ps, history_ps=None):
        key = (net.length_um, history_ps, share)
        if asked is not None:
            asked.append(key)
        if key in failing:
            raise spice.SpiceError("stand-in failure")
        stored = key in stores
        return proof.Stored(stored, history_ps, share, 1000.0 + share, 0.0, 0.7 if stored else 0.0, 1.0,
                            f"edge{share:g}")
    return run


def chosen_row():
    row = {"net": "m4_l20", "scenario": "glitch_low_rise", "pin": spice.RECEIVER_PIN, "verdict": immunity.UNDECIDED,
           "margin_v": 0.03}
    return (row, ["undecided"])


def direct_row(monkeypatch, stores, failing=()):
    monkeypatch.setattr(proof, "direct_run", stand_in_direct_run(stores, failing))
    (row,) = proof.direct_runs([chosen_row()], {"m4_l20": shortest_net()}, None, None, 25.0, workers=1,
                               shares=SHARES)
    return row


def test_edges_run_in_the_order_of_history_then_share(monkeypatch):
    row = direct_row(monkeypatch, set())
    assert [(edge["history_ps"], edge["share"]) for edge in row["edges"]] == [
        (history, share) for history in (None, 0.0, 1000.0) for share in SHARES]


@pytest.mark.parametrize("stores, captured", [
    (set(), False),
    ({(20.0, 1000.0, 0.3)}, True),
    ({(20.0, 0.0, 0.0)}, True),
])
def test_pin_is_captured_when_one_launched_history_stores_at_one_edge(monkeypatch, stores, captured):
    row = direct_row(monkeypatch, stores)
    assert row["captured"] is captured
    assert [(edge["history_ps"], edge["share"]) for edge in row["edges"] if edge["captured"]] == [
        key[1:] for key in stores]


def test_failure_in_a_launched_history_names_the_history(monkeypatch):
    row = direct_row(monkeypatch, set(), failing={(20.0, 1000.0, 0.3)})
    assert "captured" not in row
    assert row["failed"] == ("launched 1000 ps past its settling window, edge 0.3 widths after the peak: "
                             "stand-in failure")


def test_each_history_has_a_folder_of_its_own(setting):
    row, _ = chosen_row()
    folders = [proof.direct_folder(row, 0.3, setting, history_ps=history) for history in proof.HISTORIES_PS]
    assert [folder.parent.name for folder in folders] == ["dc", "launched0ps", "launched1000ps"]
    assert len(set(folders)) == 3


# ALLOWANCE PROBES WITH STAND-INS

def stand_in_simulate(jobs, chosen, table, workers):
    # A reference glitch 0.3 V high and 100 ps wide at every length
    records = [{"peak_v": 0.3, "width_s": 100e-12, "peak_s": 700e-12} for _ in jobs]
    return proof.Simulation(records, {})


def allowance_probes(monkeypatch, lengths, stores, failing=()):
    asked = []
    monkeypatch.setattr(proof, "simulate", stand_in_simulate)
    monkeypatch.setattr(proof, "direct_run", stand_in_direct_run(stores, failing, asked))
    monkeypatch.setattr(proof, "DIRECT_SHARES", SHARES)
    net = named_net(ALLOWANCE_NETS, "m4_open_x3_sdf")
    scenario = proof.named_scenario(net, "glitch_high_fall")
    probes = proof.probe_lengths([(net, scenario, length) for length in lengths], stand_in_table(0.4), None, None,
                                 25.0, workers=1)
    return {probe.length_um: probe for probe in probes}, asked


# 60 um is stored from the operating point, 70 um only by the 1000 ps
# history and 80 um by none.
ALLOWANCE_STORES = {(60.0, None, 0.3), (70.0, 1000.0, 0.0)}


@pytest.mark.parametrize("lengths", [(70, 60, 80), (80, 60, 70)])
def test_launched_histories_run_only_at_lengths_the_operating_point_keeps(monkeypatch, lengths):
    probes, asked = allowance_probes(monkeypatch, lengths, ALLOWANCE_STORES)
    every = [(history, share) for history in proof.HISTORIES_PS for share in SHARES]
    assert [(edge["history_ps"], edge["share"]) for edge in probes[60].edges] == every[:len(SHARES)]
    assert [(edge["history_ps"], edge["share"]) for edge in probes[70].edges] == every
    assert [(edge["history_ps"], edge["share"]) for edge in probes[80].edges] == every
    assert {history for length, history, _ in asked if length == 60.0} == {None}
    assert (probes[60].stored, probes[70].stored, probes[80].stored) == (True, True, False)
    assert (probes[60].cpu_seconds, probes[70].cpu_seconds) == (len(SHARES), len(every))


def test_failed_launched_allowance_run_raises_naming_length_and_history(monkeypatch):
    with pytest.raises(capture.CaptureError, match="^allowance direct runs failed: m4_open_x3_sdf_l80 "
                                                   "glitch_high_fall: launched 0 ps past its settling window, edge "
                                                   "0.3 widths after the peak: stand-in failure$"):
        allowance_probes(monkeypatch, (60, 80), ALLOWANCE_STORES, failing={(80.0, 0.0, 0.3)})


# REPORT

def edge(history_ps, share, captured):
    return {"history_ps": history_ps, "share": share, "captured": captured}


@pytest.mark.parametrize("order", [(1000.0, None, 0.0), (0.0, 1000.0, None)])
def test_histories_of_put_the_operating_point_first_then_ascend(order):
    assert capture_report.histories_of([edge(history, 0.3, False) for history in order]) == [None, 0.0, 1000.0]


def test_histories_of_launched_runs_alone_have_no_operating_point():
    assert capture_report.histories_of([edge(1000.0, 0.3, False), edge(0.0, 0.3, False)]) == [0.0, 1000.0]


def test_histories_of_an_edge_without_a_history_raises():
    with pytest.raises(KeyError, match="history_ps"):
        capture_report.histories_of([{"share": 0.3, "captured": False}])


def test_stored_edges_give_a_cell_a_history():
    edges = [edge(None, 0.0, False), edge(None, 0.3, False), edge(0.0, 0.3, True), edge(0.0, 0.45, True),
             edge(0.0, 0.5, False)]
    assert capture_report.stored_edges(edges, [None, 0.0, 1000.0]) == ["none", "0.3, 0.45", "not run"]


def test_history_table_counts_pins_and_edges_of_each_history():
    # None stores nothing, 0 ps three edges on two pins, 1000 ps one edge
    # on one pin. The failed row counts for none.
    direct = [
        {"edges": [edge(None, 0.3, False), edge(0.0, 0.3, True), edge(0.0, 0.5, True), edge(1000.0, 0.3, True)]},
        {"edges": [edge(None, 0.3, False), edge(0.0, 0.3, True), edge(1000.0, 0.3, False)]},
        {"failed": "stand-in failure"},
    ]
    lines = capture_report.history_table(direct, [None, 0.0, 1000.0]).splitlines()
    assert lines[2:] == ["| From the operating point | 0 | 0 |", "| Launched, 0 ps past settling | 2 | 3 |",
                         "| Launched, 1000 ps past settling | 1 | 1 |"]


# SIMULATION

def volts_at(waves, vector, time_ps):
    return np.interp(time_ps * 1e-12, waves["time"], waves[vector])


def test_launched_victim_pin_leaves_the_other_rail_for_the_held_level_before_the_switching(setting, cell_table,
                                                                                          tmp_path):
    net = shortest_net()
    for scenario_name in ("glitch_high_fall", "glitch_low_rise"):
        text, _, vectors, plan = launched_deck(net, scenario_name, setting, cell_table, 0.0)
        held = proof.named_scenario(net, scenario_name).level(net.victim)[0]
        pin = f"v({nets.build(net, nets.REFERENCE).receiver_node(net.victim)})"
        waves = spice.run_deck(tmp_path / scenario_name, text, (), vectors).waveforms
        before = volts_at(waves, pin, plan.launch_ps - 1.0)
        assert before == pytest.approx((1 - held) * setting.vdd, abs=0.1 * setting.vdd)
        assert volts_at(waves, pin, plan.first_switch_ps) == pytest.approx(held * setting.vdd, abs=0.1 * setting.vdd)
