import math
from dataclasses import replace
from pathlib import Path

import pytest

from idle_aggressor import proof
from idle_aggressor.model import immunity, nets
from idle_aggressor.model.immunity import Allowance, ImmunityError
from idle_aggressor.simulation import capture

CASES = Path(__file__).resolve().parent / "cases"
ALLOWANCE_NETS = CASES / "nets_allowance.toml"
CAPTURE_NETS = CASES / "nets_capture.toml"
STEP_V = 0.7 / 1024
BOUND_V = 0.010
BAND_V = BOUND_V + STEP_V


def allowance_nets():
    return nets.read_net_set(ALLOWANCE_NETS)


def probe(length_um, stored, margin_v=0.0):
    edges = ({"share": 0.0, "captured": False}, {"share": 0.3, "captured": stored})
    return proof.Probe(length_um, 0.4, 130e-12, 700e-12, 0.45, margin_v, edges, 2.0)


def boundary_search(boundary_um, shortest_um=40, longest_um=300):
    # A stand-in whose glitch is stored from boundary_um on, run to its end
    search = proof.length_search("stand-in", shortest_um, longest_um)
    asked = next(search)
    rounds = 0
    while True:
        rounds += 1
        try:
            asked = search.send(tuple(probe(length, length >= boundary_um) for length in asked))
        except StopIteration as stop:
            return stop.value, rounds


# LENGTH SEARCH

@pytest.mark.parametrize("boundary_um", [41, 97, 170, 300])
def test_search_ends_on_the_two_lengths_about_the_boundary(boundary_um):
    (kept, stored), rounds = boundary_search(boundary_um)
    assert (kept.length_um, stored.length_um) == (boundary_um - 1, boundary_um)
    assert not kept.stored and stored.stored
    # The ends, then at most nine halvings of 260 um
    assert rounds <= 1 + math.ceil(math.log2(260))


def test_search_whose_shortest_length_is_stored_raises():
    with pytest.raises(capture.CaptureError, match="the glitch at the shortest length, 40 um, is stored"):
        boundary_search(40)


def test_search_whose_longest_length_is_kept_raises():
    with pytest.raises(capture.CaptureError, match="the glitch at the longest length, 300 um, is kept at every edge"):
        boundary_search(301)


def test_probe_is_stored_when_any_edge_stores():
    assert probe(97, True).stored
    assert not probe(96, False).stored


# ALLOWANCE

@pytest.mark.parametrize("stored_v, kept_v", [((0.012, -0.004), (0.030, 0.015)), ((-0.004, 0.012), (0.015, 0.030))])
def test_allowance_takes_the_least_stored_and_greatest_kept_margin_in_either_order(stored_v, kept_v):
    assert immunity.allowance(stored_v, kept_v) == Allowance(-0.004, 0.030)


@pytest.mark.parametrize("stored_v, kept_v", [((), ()), ((0.01,), (0.02, 0.03))])
def test_allowance_without_one_pair_a_search_raises(stored_v, kept_v):
    with pytest.raises(ImmunityError, match="one stored and one kept margin a search"):
        immunity.allowance(stored_v, kept_v)


@pytest.mark.parametrize("least_v, greatest_v, message", [
    (math.nan, 0.02, "least margin nan V is not a number"),
    (0.01, math.inf, "greatest margin inf V is not a number"),
    (0.021, 0.020, "least margin 21.00 mV lies above its greatest 20.00 mV"),
])
def test_garbled_allowance_raises(least_v, greatest_v, message):
    with pytest.raises(ImmunityError, match=message):
        Allowance(least_v, greatest_v)


# VERDICT WITH THE ALLOWANCE

@pytest.mark.parametrize("allowance, low_v, high_v", [
    # A stored margin below zero widens the captured side, a kept one above
    # zero the other side.
    (Allowance(-0.005, 0.027), -0.005 - BAND_V, 0.027 + BAND_V),
    # Margins on one side of zero leave the other edge at the band about zero.
    (Allowance(0.004, 0.027), -BAND_V, 0.027 + BAND_V),
    (Allowance(-0.010, -0.002), -0.010 - BAND_V, BAND_V),
])
def test_verdict_just_past_each_edge_of_the_widened_band(allowance, low_v, high_v):
    assert immunity.band(BOUND_V, STEP_V, allowance) == pytest.approx((low_v, high_v), abs=1e-15)
    assert immunity.verdict(low_v - 1e-6, BOUND_V, STEP_V, allowance) == immunity.CAPTURED
    assert immunity.verdict(low_v + 1e-6, BOUND_V, STEP_V, allowance) == immunity.UNDECIDED
    assert immunity.verdict(high_v - 1e-6, BOUND_V, STEP_V, allowance) == immunity.UNDECIDED
    assert immunity.verdict(high_v + 1e-6, BOUND_V, STEP_V, allowance) == immunity.NOT_CAPTURED


def test_issue_case_margin_lies_inside_the_widened_band():
    # The 97 um net's margin of 25.1 mV lay past a band of 21.68 mV, and its
    # flip-flop stored the glitch.
    assert immunity.verdict(0.0251, 0.021, 0.000684, Allowance(0.0, 0.0)) == immunity.NOT_CAPTURED
    assert immunity.verdict(0.0251, 0.021, 0.000684, Allowance(0.0233, 0.0269)) == immunity.UNDECIDED


# ALLOWANCE SET

def test_allowance_set_has_one_search_a_receiver_and_sense():
    searches = proof.allowance_searches(allowance_nets())
    found = sorted((net.line(net.victim).receiver, proof.glitch_sense(net, scenario)) for net, scenario in searches)
    assert found == sorted((cell, sense) for cell in ("DHLx1_ASAP7_75t_R", "DLLx1_ASAP7_75t_R", "SDFHx2_ASAP7_75t_R")
                           for sense in immunity.SENSES)


def test_allowance_set_without_a_receiver_raises():
    net_list = [net for net in allowance_nets() if net.name != "m4_open_x3_dll"]
    with pytest.raises(capture.CaptureError, match="has no glitch of DLLx1_ASAP7_75t_R rise, DLLx1_ASAP7_75t_R fall"):
        proof.allowance_searches(net_list)


@pytest.mark.parametrize("length_um, fails", [(41.0, False), (40.0, True), (97.5, True)])
def test_allowance_net_length_just_past_its_limits(length_um, fails):
    net_list = allowance_nets()
    net_list[0] = replace(net_list[0], length_um=length_um)
    if fails:
        with pytest.raises(capture.CaptureError, match="must be whole and longer than 40 um"):
            proof.allowance_searches(net_list)
    else:
        proof.allowance_searches(net_list)


def test_allowance_net_with_a_window_raises():
    net_list = allowance_nets()
    first = net_list[0]
    lines = tuple(replace(line, window_ps=(-10.0, 10.0)) if line.name == "first" else line for line in first.lines)
    net_list[0] = replace(first, lines=lines)
    with pytest.raises(capture.CaptureError, match="has a branch or a window"):
        proof.allowance_searches(net_list)


def test_allowance_net_at_a_length_keeps_everything_but_its_name_and_length():
    net = allowance_nets()[2]
    found = proof.at_length(net, 97)
    assert (found.name, found.length_um) == ("m4_open_x3_sdf_l97", 97.0)
    assert replace(found, name=net.name, length_um=net.length_um) == net


# MEASUREMENT WITH STAND-IN RUNS

# The shortest stored length of each search, and its margins fall by 2 mV an
# um with a kept margin greatest on the flip-flop's falling glitch.
BOUNDARIES_UM = {
    ("m4_open_x3_dhl", "glitch_high_fall"): 130, ("m4_open_x3_dhl", "glitch_low_rise"): 150,
    ("m4_open_x3_dll", "glitch_high_fall"): 125, ("m4_open_x3_dll", "glitch_low_rise"): 160,
    ("m4_open_x3_sdf", "glitch_high_fall"): 97, ("m4_open_x3_sdf", "glitch_low_rise"): 180,
}
OFFSETS_V = {key: 0.002 * number for number, key in enumerate(sorted(BOUNDARIES_UM))}


def stand_in_probes(asked, outcome=None):
    def probes(requests, thresholds, chosen, table, ramp_ps, workers, max_step_ps=2.0):
        found = []
        for net, scenario, length in requests:
            asked.append((net.name, scenario.name, length, max_step_ps))
            boundary = BOUNDARIES_UM[(net.name, scenario.name)]
            stored = length >= boundary if outcome is None else outcome(length, boundary)
            found.append(probe(length, stored, OFFSETS_V[(net.name, scenario.name)] + 0.002 * (boundary - length)))
        return found
    return probes


def test_measure_allowance_runs_every_search_in_shared_rounds(monkeypatch):
    asked = []
    monkeypatch.setattr(proof, "probe_lengths", stand_in_probes(asked))
    boundaries = proof.measure_allowance(allowance_nets(), None, None, None, 25.0)
    assert {(b.net, b.scenario): (b.kept.length_um, b.stored.length_um) for b in boundaries} == {
        key: (length - 1, length) for key, length in BOUNDARIES_UM.items()}
    assert {(b.receiver, b.sense) for b in boundaries if b.net == "m4_open_x3_sdf"} == {
        ("SDFHx2_ASAP7_75t_R", "fall"), ("SDFHx2_ASAP7_75t_R", "rise")}
    for key in BOUNDARIES_UM:
        assert len([length for name, scenario, length, _ in asked if (name, scenario) == key]) <= 2 + 9
    allowance = proof.allowance_of(boundaries)
    # Each stored margin is its offset, each kept one 2 mV above it.
    assert (allowance.least_v, allowance.greatest_v) == pytest.approx((0.0, 0.010 + 0.002), abs=1e-12)


@pytest.mark.parametrize("first_v, second_v", [(0.030, 0.020), (0.020, 0.030)])
def test_check_runs_again_the_search_with_the_greatest_kept_margin_in_either_order(monkeypatch, first_v, second_v):
    asked = []
    monkeypatch.setattr(proof, "probe_lengths", stand_in_probes(asked))
    boundaries = [
        proof.Boundary("m4_open_x3_dhl", "glitch_low_rise", "DHLx1_ASAP7_75t_R", "rise",
                       probe(149, False, first_v), probe(150, True, first_v - 0.002)),
        proof.Boundary("m4_open_x3_sdf", "glitch_high_fall", "SDFHx2_ASAP7_75t_R", "fall",
                       probe(96, False, second_v), probe(97, True, second_v - 0.002)),
    ]
    checked, again, step_ps = proof.allowance_check(boundaries, allowance_nets(), None, None, None, 25.0)
    expected = "m4_open_x3_dhl" if first_v > second_v else "m4_open_x3_sdf"
    assert checked.net == expected
    assert [(name, length, step) for name, _, length, step in asked] == [
        (expected, checked.kept.length_um, 1.0), (expected, checked.stored.length_um, 1.0)]
    assert [probe.stored for probe in again] == [False, True] and step_ps == 1.0


def test_check_whose_finer_step_stores_the_kept_length_raises(monkeypatch):
    monkeypatch.setattr(proof, "probe_lengths", stand_in_probes([], lambda length, boundary: True))
    boundaries = [proof.Boundary("m4_open_x3_sdf", "glitch_high_fall", "SDFHx2_ASAP7_75t_R", "fall",
                                 probe(96, False, 0.027), probe(97, True, 0.025))]
    with pytest.raises(capture.CaptureError, match="at 96 um: the glitch is kept at a 2 ps step and stored at 1 ps"):
        proof.allowance_check(boundaries, allowance_nets(), None, None, None, 25.0)


def test_capture_set_holds_the_flip_flop_net_just_past_the_old_band():
    net = next(net for net in nets.read_net_set(CAPTURE_NETS) if net.name == "m4_l97_open_x3_sdf")
    sdf = next(net for net in allowance_nets() if net.name == "m4_open_x3_sdf")
    assert proof.at_length(sdf, 97) == replace(net, name="m4_open_x3_sdf_l97", source=sdf.source)
