import json
import math
import re
import shutil
from pathlib import Path

import pytest

from idle_aggressor import kit, proof, specification
from idle_aggressor.model import immunity, nets
from idle_aggressor.model.immunity import ImmunityError, Table
from idle_aggressor.simulation import capture, measure, spice
from idle_aggressor.specification import SpecificationError

CASES = Path(__file__).resolve().parent / "cases"
SHORT_NETS = CASES / "nets_two_short.toml"
DEVELOPMENT_NETS = CASES / "nets_development.toml"
VDD = 0.70
STEP_V = VDD / 1024
BOUND_V = 0.010
BAND_V = BOUND_V + STEP_V
# An allowance at zero leaves the band of the bound and one step.
ALLOWANCE = immunity.Allowance(0.0, 0.0)
LATCH = "DHLx1_ASAP7_75t_R"


def short_nets():
    return nets.read_net_set(SHORT_NETS)


def shortest_net():
    return min(short_nets(), key=lambda net: net.length_um)


def named_net(path, name):
    return next(net for net in nets.read_net_set(path) if net.name == name)


def glitch_entry(**changes):
    # An entry as glitch_entries makes it
    entry = {
        "set": str(SHORT_NETS), "net": "m4_l20", "scenario": "glitch_low_rise", "pin": spice.RECEIVER_PIN,
        "receiver": LATCH, "sense": "rise", "latch": "closed",
        "predicted_peak_v": 0.10, "predicted_width_s": 150e-12,
        "reference_peak_v": 0.05, "reference_width_s": 180e-12, "reference_peak_s": 289e-12,
        "shifts": [],
    }
    return dict(entry, **changes)


# MARGINS

# Every corner differs, and each share is the smaller one somewhere in the interval.
THRESHOLDS = {
    ("rise", 100.0, -0.5): 0.40, ("rise", 200.0, -0.5): 0.30,
    ("rise", 100.0, 0.0): 0.50, ("rise", 200.0, 0.0): 0.26,
    ("fall", 100.0, -0.5): 0.45, ("fall", 200.0, -0.5): 0.41,
    ("fall", 100.0, 0.0): 0.55, ("fall", 200.0, 0.0): 0.47,
}
TABLE = Table("tt", VDD, 20.0, {(LATCH, sense, width, share): (volts, STEP_V)
                                for (sense, width, share), volts in THRESHOLDS.items()})


@pytest.mark.parametrize("sense, width_ps, threshold_v, share", [
    # -0.5: 0.40 + 0.5 (0.30 - 0.40) = 0.35, 0: 0.50 + 0.5 (0.26 - 0.50) = 0.38
    ("rise", 150.0, 0.35, -0.5),
    # -0.5: 0.40 + 0.8 (0.30 - 0.40) = 0.32, 0: 0.50 + 0.8 (0.26 - 0.50) = 0.308
    ("rise", 180.0, 0.308, 0.0),
    # -0.5: 0.45 + 0.5 (0.41 - 0.45) = 0.43, 0: 0.55 + 0.5 (0.47 - 0.55) = 0.51
    ("fall", 150.0, 0.43, -0.5),
])
def test_margin_is_the_smallest_threshold_less_the_predicted_peak(sense, width_ps, threshold_v, share):
    (found,) = proof.margins([glitch_entry(sense=sense, predicted_width_s=width_ps * 1e-12)], TABLE, BOUND_V, ALLOWANCE)
    assert found["threshold_v"] == pytest.approx(threshold_v, abs=1e-12)
    assert found["share"] == share
    assert found["margin_v"] == pytest.approx(threshold_v - 0.10, abs=1e-12)


def test_reference_margin_is_taken_at_the_reference_width_and_peak():
    # 180 ps gives 0.308 V, less the reference peak of 0.05 V
    (found,) = proof.margins([glitch_entry()], TABLE, BOUND_V, ALLOWANCE)
    assert found["reference_threshold_v"] == pytest.approx(0.308, abs=1e-12)
    assert found["reference_margin_v"] == pytest.approx(0.258, abs=1e-12)


def test_margins_keep_the_entry():
    entry = glitch_entry()
    (found,) = proof.margins([entry], TABLE, BOUND_V, ALLOWANCE)
    assert {key: found[key] for key in entry} == entry


@pytest.mark.parametrize("margin_v, expected", [
    (-BAND_V - 1e-6, immunity.CAPTURED),
    (-BAND_V + 1e-6, immunity.UNDECIDED),
    (BAND_V - 1e-6, immunity.UNDECIDED),
    (BAND_V + 1e-6, immunity.NOT_CAPTURED),
])
def test_verdict_just_past_each_edge_of_the_band(margin_v, expected):
    # The threshold at 150 ps is 0.35 V.
    (found,) = proof.margins([glitch_entry(predicted_peak_v=0.35 - margin_v)], TABLE, BOUND_V, ALLOWANCE)
    assert found["verdict"] == expected


@pytest.mark.parametrize("margin_v, expected", [
    (0.027 + BAND_V - 1e-6, immunity.UNDECIDED),
    (0.027 + BAND_V + 1e-6, immunity.NOT_CAPTURED),
])
def test_verdict_band_reaches_past_the_allowance(margin_v, expected):
    allowance = immunity.Allowance(0.020, 0.027)
    (found,) = proof.margins([glitch_entry(predicted_peak_v=0.35 - margin_v)], TABLE, BOUND_V, allowance)
    assert found["verdict"] == expected


@pytest.mark.parametrize("predicted_peak_v, reference_peak_v, expected", [
    (0.35 - 1e-6, 0.35 + 1e-6, True),
    (0.35 + 1e-6, 0.35 - 1e-6, True),
    (0.30, 0.20, False),
    (0.40, 0.45, False),
])
def test_sign_change_when_the_reference_margin_has_the_other_sign(predicted_peak_v, reference_peak_v, expected):
    # Both glitches 150 ps wide, under a threshold of 0.35 V
    entry = glitch_entry(predicted_peak_v=predicted_peak_v, reference_peak_v=reference_peak_v,
                         reference_width_s=150e-12)
    (found,) = proof.margins([entry], TABLE, BOUND_V, ALLOWANCE)
    assert found["sign_change"] is expected


@pytest.mark.parametrize("latch, expected", [("transparent", True), ("closed", False)])
def test_transparent_follows_the_net_latch(latch, expected):
    (found,) = proof.margins([glitch_entry(latch=latch)], TABLE, BOUND_V, ALLOWANCE)
    assert found["transparent"] is expected


@pytest.mark.parametrize("changes, named", [
    ({"predicted_width_s": 99.999e-12}, "99.999 ps"),
    ({"predicted_width_s": 200.001e-12}, "200.001 ps"),
    ({"reference_width_s": 200.001e-12}, "200.001 ps"),
])
def test_width_outside_the_table_raises_naming_net_scenario_and_pin(changes, named):
    outside = glitch_entry(net="m4_l25", scenario="glitch_high_fall", pin="side", **changes)
    with pytest.raises(ImmunityError, match=f"^net m4_l25, glitch_high_fall, pin side: .*a glitch {named} wide "
                                            f"lies outside its widths 100 to 200 ps"):
        proof.margins([glitch_entry(), outside], TABLE, BOUND_V, ALLOWANCE)


# DIRECT CHOICE

OTHER_SET = str(CASES / "nets_proof.toml")
OWN_SET = str(CASES / "nets_capture.toml")


def margin_row(net, margin_v, verdict=immunity.NOT_CAPTURED, set_path=OTHER_SET):
    return {"set": set_path, "net": net, "scenario": "glitch_low_rise", "pin": spice.RECEIVER_PIN,
            "margin_v": margin_v, "verdict": verdict}


def reasons_by_net(choice):
    nets_chosen = [row["net"] for row, _ in choice]
    assert len(nets_chosen) == len(set(nets_chosen))
    return {row["net"]: reasons for row, reasons in choice}


def test_every_undecided_row_is_chosen():
    rows = [
        margin_row("m4_l100", -0.3, immunity.CAPTURED),
        margin_row("m4_l200", 0.002, immunity.UNDECIDED),
        margin_row("m4_l300", 0.1),
        margin_row("m4_l400", -0.004, immunity.UNDECIDED),
        margin_row("m4_l500", 0.4),
    ]
    assert reasons_by_net(proof.direct_choice(rows, set())) == {
        "m4_l100": ["smallest margin"],
        "m4_l200": ["undecided"],
        "m4_l400": ["undecided"],
        "m4_l500": ["largest margin"],
    }


@pytest.mark.parametrize("first_v, second_v", [(0.1, 0.3), (0.3, 0.1)])
def test_smallest_and_largest_margin_in_either_order(first_v, second_v):
    rows = [margin_row("m4_l100", first_v), margin_row("m4_l200", 0.2), margin_row("m4_l300", second_v)]
    found = reasons_by_net(proof.direct_choice(rows, set()))
    smallest, largest = ("m4_l100", "m4_l300") if first_v < second_v else ("m4_l300", "m4_l100")
    assert found == {smallest: ["smallest margin"], largest: ["largest margin"]}


def test_undecided_smallest_row_appears_once_with_both_reasons():
    rows = [margin_row("m4_l100", 0.3), margin_row("m4_l200", -0.005, immunity.UNDECIDED)]
    assert reasons_by_net(proof.direct_choice(rows, set())) == {
        "m4_l100": ["largest margin"],
        "m4_l200": ["undecided", "smallest margin"],
    }


def test_lone_other_row_is_both_smallest_and_largest():
    choice = proof.direct_choice([margin_row("m4_l100", 0.3)], set())
    assert reasons_by_net(choice) == {"m4_l100": ["smallest margin", "largest margin"]}


def test_own_rows_are_chosen_and_never_smallest_or_largest():
    rows = [
        margin_row("m4_l100", -0.5, immunity.CAPTURED, OWN_SET),
        margin_row("m4_l200", 0.1),
        margin_row("m4_l300", 0.9, set_path=OWN_SET),
        margin_row("m4_l400", 0.3),
        margin_row("m4_l500", 0.001, immunity.UNDECIDED, OWN_SET),
    ]
    assert reasons_by_net(proof.direct_choice(rows, {OWN_SET})) == {
        "m4_l100": ["own capture net"],
        "m4_l200": ["smallest margin"],
        "m4_l300": ["own capture net"],
        "m4_l400": ["largest margin"],
        "m4_l500": ["undecided", "own capture net"],
    }


def test_own_rows_alone_give_no_smallest_or_largest():
    rows = [margin_row("m4_l100", -0.5, immunity.CAPTURED, OWN_SET), margin_row("m4_l300", 0.9, set_path=OWN_SET)]
    assert reasons_by_net(proof.direct_choice(rows, {OWN_SET})) == {
        "m4_l100": ["own capture net"],
        "m4_l300": ["own capture net"],
    }


# AGREEMENT AND EDGE

@pytest.mark.parametrize("verdict, captured, expected", [
    (immunity.CAPTURED, True, True),
    (immunity.CAPTURED, False, False),
    (immunity.NOT_CAPTURED, True, False),
    (immunity.NOT_CAPTURED, False, True),
    (immunity.UNDECIDED, True, True),
    (immunity.UNDECIDED, False, True),
])
def test_agrees(verdict, captured, expected):
    assert proof.agrees(verdict, captured) is expected


@pytest.mark.parametrize("share, edge_ps", [(0.0, 1000.0), (0.3, 1060.0), (0.5, 1100.0)])
def test_direct_edge_comes_share_widths_after_the_reference_peak(share, edge_ps):
    row = {"reference_peak_s": 1000e-12, "reference_width_s": 200e-12}
    assert proof.direct_edge(row, share) == pytest.approx(edge_ps, abs=1e-9)


def test_direct_edges_run_from_the_peak_to_half_a_width_in_twentieths():
    assert proof.DIRECT_SHARES == pytest.approx([0.05 * step for step in range(11)], abs=1e-12)


def stand_in_direct_run(stored, failing=()):
    # A direct run that stores the glitch at the given edges only
    def run(net, row, share, chosen, table, ramp_ps, max_step_ps, history_ps=None):
        if share in failing:
            raise spice.SpiceError(f"stand-in failure at {share:g}")
        return proof.Stored(share in stored, history_ps, share, 1000.0 + share, 0.0, 0.7 if share in stored else 0.0,
                            1.0, f"edge{share:g}")
    return run


def chosen_row(verdict):
    return (dict(glitch_entry(), verdict=verdict, margin_v=0.03), ["own capture net"])


@pytest.mark.parametrize("stored, captured", [((), False), ((0.3,), True), ((0.0, 0.5), True)])
def test_pin_is_captured_when_any_edge_stores(monkeypatch, stored, captured):
    monkeypatch.setattr(proof, "direct_run", stand_in_direct_run(stored))
    (row,) = proof.direct_runs([chosen_row(immunity.NOT_CAPTURED)], {"m4_l20": None}, None, None, 25.0, workers=1,
                               shares=(0.0, 0.3, 0.5), histories=(None,))
    assert row["captured"] is captured
    assert row["agrees"] is not captured
    assert [edge["captured"] for edge in row["edges"]] == [share in stored for share in (0.0, 0.3, 0.5)]
    assert row["cpu_s"] == pytest.approx(3.0)


def test_pin_with_one_failed_edge_has_no_outcome(monkeypatch):
    monkeypatch.setattr(proof, "direct_run", stand_in_direct_run((0.0,), failing=(0.5,)))
    (row,) = proof.direct_runs([chosen_row(immunity.CAPTURED)], {"m4_l20": None}, None, None, 25.0, workers=1,
                               shares=(0.0, 0.3, 0.5), histories=(None,))
    assert "captured" not in row and "agrees" not in row
    assert "edge 0.5 widths after the peak: stand-in failure at 0.5" in row["failed"]


# GLITCH FILE

def written(tmp_path, corner="tt", entries=None):
    path = tmp_path / "glitches.json"
    if entries is None:
        entries = [glitch_entry(shifts=[("aggressor", -12.5)]), glitch_entry(net="m4_l25", scenario="glitch_high_fall", sense="fall")]
    proof.write_glitches(entries, [(SHORT_NETS, short_nets())], path, corner)
    return path


def test_glitch_file_round_trip(tmp_path):
    by_name = {net.name: net for net in short_nets()}
    expected = [
        glitch_entry(shifts=[("aggressor", -12.5)], definition=proof.definition(by_name["m4_l20"])),
        glitch_entry(net="m4_l25", scenario="glitch_high_fall", sense="fall", definition=proof.definition(by_name["m4_l25"])),
    ]
    assert proof.read_glitches(written(tmp_path), "tt") == expected


def test_missing_glitch_file_raises(tmp_path):
    with pytest.raises(measure.MeasureError, match="does not exist"):
        proof.read_glitches(tmp_path / "glitches.json", "tt")


def test_glitch_file_of_another_corner_raises(tmp_path):
    with pytest.raises(measure.MeasureError, match="holds corner nokit, not tt"):
        proof.read_glitches(written(tmp_path, corner="nokit"), "tt")


def test_glitch_file_that_is_not_json_raises(tmp_path):
    path = tmp_path / "glitches.json"
    path.write_text("entries = []\n")
    with pytest.raises(measure.MeasureError, match="not a glitch file"):
        proof.read_glitches(path, "tt")


def first_entry(change):
    def changing(data):
        change(data["entries"][0])
    return changing


@pytest.mark.parametrize("change, message", [
    pytest.param(lambda data: data.pop("corner"), "not a glitch file", id="no corner"),
    pytest.param(lambda data: data.update(entries=[]), "holds no entry", id="no entry"),
    pytest.param(first_entry(lambda entry: entry.pop("receiver")), "entry 1: needs exactly the keys",
                 id="missing key"),
    pytest.param(first_entry(lambda entry: entry.update(verdict=immunity.CAPTURED)), "entry 1: needs exactly the keys",
                 id="extra key"),
    pytest.param(first_entry(lambda entry: entry.update(predicted_peak_v=math.nan)),
                 "predicted_peak_v nan is not a number", id="figure nan"),
    pytest.param(first_entry(lambda entry: entry.update(reference_width_s="56 ps")),
                 "reference_width_s '56 ps' is not a number", id="figure a string"),
    pytest.param(first_entry(lambda entry: entry.update(reference_peak_s=True)),
                 "reference_peak_s True is not a number", id="figure a boolean"),
    pytest.param(first_entry(lambda entry: entry.update(definition="0" * 16)),
                 "net m4_l20 is not in .* as the file's run defined it", id="other definition"),
    pytest.param(first_entry(lambda entry: entry.update(net="m4_l99")), "net m4_l99 is not in", id="unknown net"),
    pytest.param(first_entry(lambda entry: entry.update(shifts=[["aggressor", "early"]])), "entry 1",
                 id="shift a string"),
    pytest.param(first_entry(lambda entry: entry.update(shifts="aggressor")), "entry 1: shifts", id="shifts a string"),
    pytest.param(first_entry(lambda entry: entry.update(shifts=[["victim2", 5.0]])), "entry 1: shifts",
                 id="shift of no line"),
    pytest.param(first_entry(lambda entry: entry.update(sense="fall")), "entry 1: receiver, sense and latch",
                 id="other sense"),
    pytest.param(first_entry(lambda entry: entry.update(latch="transparent")), "entry 1: receiver, sense and latch",
                 id="other latch"),
    pytest.param(first_entry(lambda entry: entry.update(receiver="DLLx1_ASAP7_75t_R")),
                 "entry 1: receiver, sense and latch", id="other receiver"),
    pytest.param(first_entry(lambda entry: entry.update(scenario="delay_rise_quiet")),
                 "is not a glitch scenario", id="delay scenario"),
    pytest.param(first_entry(lambda entry: entry.update(pin="side")),
                 "entry 1: net m4_l20: side is not a D pin of its victim", id="unknown pin"),
])
def test_garbled_glitch_file_raises(tmp_path, change, message):
    path = written(tmp_path)
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    with pytest.raises(measure.MeasureError, match=message):
        proof.read_glitches(path, "tt")


def test_net_changed_since_the_file_was_written_raises(tmp_path):
    net_set = tmp_path / SHORT_NETS.name
    shutil.copy(SHORT_NETS, net_set)
    path = written(tmp_path, entries=[glitch_entry(set=str(net_set))])
    net_set.write_text(net_set.read_text().replace("length_um = 20\n", "length_um = 21\n"))
    with pytest.raises(measure.MeasureError, match="entry 1: net m4_l20 is not in .* as the file's run defined it"):
        proof.read_glitches(path, "tt")


# CAPTURE MISSES

CAPTURE_MISS = ("missed_capture:m4_l20/glitch_low_rise/receiver  "
                "verdict not captured, direct run captured, measured by make proof\n")


def pending(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_capture_miss_is_read_and_other_kinds_ignored(tmp_path):
    path = pending(tmp_path, "# capture misses\n"
                             "release1:proof_set  not built yet: the proof set\n"
                             "missed_net:m4_l400  glitch_error_pct_vdd 3.41 over 3, measured by make proof\n"
                             + CAPTURE_MISS)
    assert specification.read_capture_misses(path) == {
        "m4_l20/glitch_low_rise/receiver": "verdict not captured, direct run captured, measured by make proof"}


@pytest.mark.parametrize("text, message", [
    ("missed_capture:m4_l20/glitch_low_rise/receiver  verdict not captured, direct run captured\n",
     "a capture miss reads"),
    ("missed_capture:m4_l20/glitch_low_rise  verdict not captured, measured by make proof\n", "a capture miss reads"),
    ("missed_capture:m4_l20/glitch_low_rise/receiver/q  verdict not captured, measured by make proof\n",
     "a capture miss reads"),
    (CAPTURE_MISS + CAPTURE_MISS, "m4_l20/glitch_low_rise/receiver is listed twice"),
])
def test_garbled_capture_miss_raises(tmp_path, text, message):
    with pytest.raises(SpecificationError, match=message):
        specification.read_capture_misses(pending(tmp_path, text))


def test_missing_pending_list_raises(tmp_path):
    with pytest.raises(SpecificationError, match="does not exist"):
        specification.read_capture_misses(tmp_path / "pending")


# CAPTURE CLOCK

# A capture ramp apart from the nets' own clock ramp of 25 ps, so that a swap shows.
RAMP_PS = 30.0
PLAN = spice.Timing(ramp_ps=25.0, settle_ps=180.0, data_change_ps=120.0, latch_close_ps=155.0,
                    measured_edge_ps=200.0, stop_ps=380.0, first_switch_ps=200.0)
# A latch holds its level once the earliest line switches, a flip-flop once
# its clocking pulse has fallen.
LATCH_HOLDS_PS = PLAN.first_switch_ps
FLIP_FLOP_HOLDS_PS = PLAN.latch_close_ps + 2 * RAMP_PS + spice.CAPTURE_PULSE_PS
SOURCE = re.compile(r"^(v\w+) \S+ 0 pwl\((.*)\)$", re.MULTILINE)
STORED = re.compile(r"^\.meas tran (stored_\w+) find v\((\S+)\) at=(\S+)p$", re.MULTILINE)
TRANSIENT = re.compile(r"^\.tran \S+p (\S+)p ", re.MULTILINE)


def clock_corners(text, name):
    # The corners of a receiver's clock, less the guard before each
    body = dict(SOURCE.findall(text))[f"vlatch_{name}"].split()
    levels = {"0": 0.0, "{vdd}": 1.0}
    points = [(float(time.removesuffix("p")), levels.get(value)) for time, value in zip(body[0::2], body[1::2])]
    return points[:1] + points[2::2]


def capture_deck(net, setting, table, edge_ps, name="victim"):
    scenario = next(item for item in nets.scenarios(net) if item.name == "glitch_low_rise")
    return spice.coupled_net_deck(nets.build(net, nets.REFERENCE), scenario, setting, table,
                                  captures={name: spice.CaptureEdge(edge_ps, RAMP_PS)})


@pytest.mark.parametrize("cell, holds_ps", [
    ("DHLx1_ASAP7_75t_R", LATCH_HOLDS_PS),
    ("DLLx1_ASAP7_75t_R", LATCH_HOLDS_PS),
    ("SDFHx2_ASAP7_75t_R", FLIP_FLOP_HOLDS_PS),
])
def test_capture_edge_just_after_the_receiver_holds_passes(cell, holds_ps):
    points, _ = spice.capture_clock(kit.receiver(cell), PLAN,
                                    spice.CaptureEdge(holds_ps + RAMP_PS / 2 + 0.01, RAMP_PS), "net")
    assert points[-2][0] == pytest.approx(holds_ps + 0.01)


@pytest.mark.parametrize("cell, holds_ps", [
    ("DHLx1_ASAP7_75t_R", LATCH_HOLDS_PS),
    ("DLLx1_ASAP7_75t_R", LATCH_HOLDS_PS),
    ("SDFHx2_ASAP7_75t_R", FLIP_FLOP_HOLDS_PS),
])
def test_capture_edge_starting_as_the_receiver_holds_raises(cell, holds_ps):
    edge = spice.CaptureEdge(holds_ps + RAMP_PS / 2, RAMP_PS)
    with pytest.raises(spice.SpiceError, match=f"starts before the receiver holds its level at {holds_ps:g} ps"):
        spice.capture_clock(kit.receiver(cell), PLAN, edge, "net")


@pytest.mark.parametrize("path, name, cell, transparent", [
    (SHORT_NETS, "m4_l20", "DHLx1_ASAP7_75t_R", 1.0),
    (DEVELOPMENT_NETS, "m4_l125_icg", "DLLx1_ASAP7_75t_R", 0.0),
])
def test_latch_stays_transparent_until_the_capture_edge_closes_it(setting, made_up_table, path, name, cell,
                                                                  transparent):
    net = named_net(path, name)
    assert net.line(net.victim).receiver == cell
    plan = spice.timing(net, made_up_table)
    edge_ps = plan.first_switch_ps + 100.0
    text, measures, _, _ = capture_deck(net, setting, made_up_table, edge_ps)
    start, end = edge_ps - RAMP_PS / 2, edge_ps + RAMP_PS / 2
    assert clock_corners(text, "victim") == [(0.0, transparent), (start, transparent), (end, 1 - transparent)]
    stop = max(plan.stop_ps, end + spice.CAPTURE_SETTLE_PS)
    assert STORED.findall(text) == [("stored_victim_before", "q_victim", f"{plan.first_switch_ps}"),
                                    ("stored_victim_end", "q_victim", f"{stop}")]
    assert {"stored_victim_before", "stored_victim_end"} <= set(measures)


def test_run_stops_the_settling_time_after_a_late_capture_edge(setting, made_up_table):
    net = shortest_net()
    plan = spice.timing(net, made_up_table)
    edge_ps = plan.stop_ps
    text = capture_deck(net, setting, made_up_table, edge_ps)[0]
    stop = edge_ps + RAMP_PS / 2 + spice.CAPTURE_SETTLE_PS
    assert float(TRANSIENT.search(text).group(1)) == pytest.approx(stop + spice.MAX_STEP_PS)
    assert re.search(rf"^\.meas tran level_aggressor_end find v\(\S+\) at={stop}p$", text, re.MULTILINE)


def test_flip_flop_clocks_the_held_level_in_then_rises_at_the_capture_edge(setting, made_up_table):
    net = named_net(DEVELOPMENT_NETS, "m4_l185_sdf")
    assert net.line(net.victim).receiver == "SDFHx2_ASAP7_75t_R"
    plan = spice.timing(net, made_up_table)
    rise = plan.latch_close_ps
    fall = rise + RAMP_PS + spice.CAPTURE_PULSE_PS
    edge_ps = fall + RAMP_PS + 100.0
    start, end = edge_ps - RAMP_PS / 2, edge_ps + RAMP_PS / 2
    # An early capture edge leaves the run's own stop.
    assert end + spice.CAPTURE_SETTLE_PS < plan.stop_ps
    text = capture_deck(net, setting, made_up_table, edge_ps)[0]
    assert clock_corners(text, "victim") == [(0.0, 0.0), (rise, 0.0), (rise + RAMP_PS, 1.0), (fall, 1.0),
                                             (fall + RAMP_PS, 0.0), (start, 0.0), (end, 1.0)]
    assert STORED.findall(text) == [("stored_victim_before", "q_victim", f"{start}"),
                                    ("stored_victim_end", "q_victim", f"{plan.stop_ps}")]


def test_capture_deck_whose_edge_starts_before_the_first_switch_raises(setting, made_up_table):
    net = shortest_net()
    plan = spice.timing(net, made_up_table)
    with pytest.raises(spice.SpiceError, match=f"net m4_l20, receiver victim: a capture edge at "
                                               f"{plan.first_switch_ps + RAMP_PS / 2:g} ps starts before"):
        capture_deck(net, setting, made_up_table, plan.first_switch_ps + RAMP_PS / 2)


def test_capture_on_a_pin_that_is_not_a_receiver_raises(setting, made_up_table):
    net = shortest_net()
    edge_ps = spice.timing(net, made_up_table).first_switch_ps + 100.0
    with pytest.raises(spice.SpiceError, match="net m4_l20: capture edges name side, which are not its receivers"):
        capture_deck(net, setting, made_up_table, edge_ps, name="side")


# DIRECT RUN

def test_tiny_glitch_of_the_shortest_net_is_not_captured(setting, cell_table):
    net = shortest_net()
    scenario = next(item for item in nets.scenarios(net) if item.name == "glitch_low_rise")
    jobs = [proof.Job(net, form, scenario) for form in (nets.PREDICTION, nets.REFERENCE)]
    simulation = proof.simulate(jobs, setting, cell_table, workers=2)
    assert not simulation.failed

    rows = proof.compare(simulation.records, setting.vdd)
    (entry,) = proof.glitch_entries(simulation.records, rows, [(SHORT_NETS, [net])])
    assert (entry["pin"], entry["receiver"], entry["sense"]) == (spice.RECEIVER_PIN, LATCH, "rise")

    # The capturing edge closes the latch at the reference glitch's peak.
    found = proof.direct_run(net, entry, 0.0, setting, cell_table, capture.CLOCK_RAMP_PS)
    assert found.edge_ps == pytest.approx(entry["reference_peak_s"] * 1e12)
    assert found.captured is False
    assert found.before_v == pytest.approx(0.0, abs=0.01 * setting.vdd)
    assert found.end_v == pytest.approx(0.0, abs=0.01 * setting.vdd)


def test_flip_flop_holds_the_clocked_level_before_the_glitch(setting, cell_table):
    # A clocking pulse 45 ps wide at half height left SDFHx2's QN where the
    # operating point put it, at the other rail.
    net = proof.at_length(named_net(CASES / "nets_allowance.toml", "m4_open_x3_sdf"), 40)
    scenario = proof.named_scenario(net, "glitch_high_fall")
    simulation = proof.simulate([proof.Job(net, nets.REFERENCE, scenario)], setting, cell_table, workers=1)
    assert not simulation.failed
    (record,) = simulation.records
    row = {"net": net.name, "scenario": scenario.name, "pin": spice.RECEIVER_PIN, "shifts": [],
           "reference_peak_s": record["peak_s"], "reference_width_s": record["width_s"]}
    found = proof.direct_run(net, row, 0.3, setting, cell_table, capture.CLOCK_RAMP_PS)
    # D held high stores QN low.
    assert found.before_v == pytest.approx(0.0, abs=0.01 * setting.vdd)
    assert found.captured is False
