import math
import re

import pytest

from idle_aggressor.model import immunity
from idle_aggressor.simulation import capture, measure, spice
from idle_aggressor.simulation.capture import STEPS, CaptureError, Failed, Point

VDD = 0.70
STEP_V = VDD / 2 ** STEPS
LATCH = "DHLx1_ASAP7_75t_R"
FLIP_FLOP = "SDFHx2_ASAP7_75t_R"

EARLY = Point(LATCH, "rise", 100.0, -0.5)
LATE = Point(LATCH, "rise", 100.0, 0.0)
EARLY_WIDE = Point(LATCH, "rise", 200.0, -0.5)
LATE_WIDE = Point(LATCH, "rise", 200.0, 0.0)


def stand_in(thresholds):
    # A receiver that captures every glitch at least its point's threshold
    # high; a point with no threshold never captures.
    def outcomes(requests):
        return [thresholds[point] is not None and height >= thresholds[point] for point, height in requests]
    return outcomes


def counted(outcomes, rounds):
    def counting(requests):
        rounds.append(list(requests))
        return outcomes(requests)
    return counting


# SEARCH

def test_step_is_at_most_one_millivolt():
    assert STEP_V <= 1e-3


@pytest.mark.parametrize("threshold_v", [1e-4, 0.1234, 0.404, VDD - 1e-4])
def test_search_finds_the_threshold_within_one_step(threshold_v):
    (found,) = capture.run_searches([EARLY], stand_in({EARLY: threshold_v}), VDD)
    assert found.step_v == pytest.approx(STEP_V, rel=1e-12)
    assert found.volts - found.step_v < threshold_v <= found.volts


def test_glitch_of_zero_height_that_captures_raises():
    with pytest.raises(CaptureError, match=re.escape(f"{EARLY.text()}: the stored value changed with no glitch")):
        capture.run_searches([EARLY], stand_in({EARLY: 0.0}), VDD)


def test_width_that_no_offset_captures_raises():
    thresholds = {EARLY: None, LATE: None, EARLY_WIDE: 0.3, LATE_WIDE: 0.4}
    with pytest.raises(CaptureError, match=f"full-swing glitch for {LATCH} rise at 100 ps$"):
        capture.run_searches(list(thresholds), stand_in(thresholds), VDD)


def test_offset_that_never_captures_is_immune():
    thresholds = {EARLY: 0.3, LATE: None}
    early, late = capture.run_searches(list(thresholds), stand_in(thresholds), VDD)
    assert late.immune and late.volts is None
    assert not early.immune


@pytest.mark.parametrize("drift, outcome", [(-2, "captured below it"), (2, "left the value above it")])
def test_threshold_that_drifts_before_the_second_runs_raises(drift, outcome):
    # The threshold moves by two steps in the round after the bisection.
    rounds = []
    steady = stand_in({EARLY: 0.404})
    drifted = stand_in({EARLY: 0.404 + drift * STEP_V})

    def outcomes(requests):
        rounds.append(requests)
        return (drifted if len(rounds) == STEPS + 2 else steady)(requests)

    with pytest.raises(CaptureError, match=re.escape(EARLY.text()) + ".*" + outcome):
        capture.run_searches([EARLY], outcomes, VDD)


def test_rounds_run_every_point_together():
    thresholds = {EARLY: 0.3, LATE: 0.5, EARLY_WIDE: 0.2, LATE_WIDE: None}
    rounds = []
    capture.run_searches(list(thresholds), counted(stand_in(thresholds), rounds), VDD)
    assert len(rounds) == 1 + STEPS + 1
    assert [len(requests) for requests in rounds] == [8] + [3] * STEPS + [6]


# TABLE FROM SEARCHES

@pytest.mark.parametrize("early_v, late_v", [(0.30, 0.45), (0.45, 0.30)])
def test_table_takes_the_smaller_offset_in_either_order(early_v, late_v):
    thresholds = {EARLY: early_v, LATE: late_v, EARLY_WIDE: early_v - 0.1, LATE_WIDE: late_v - 0.1}
    found = capture.run_searches(list(thresholds), stand_in(thresholds), VDD)
    smallest = capture.table_from(found, "tt", VDD).smallest(LATCH, "rise", 150.0)
    # halfway between the two widths, 0.05 V below the 100 ps threshold
    assert smallest.share == (EARLY.share if early_v < late_v else LATE.share)
    assert min(early_v, late_v) - 0.05 <= smallest.volts < min(early_v, late_v) - 0.05 + STEP_V


def test_table_step_with_an_immune_offset_is_the_bisection_step():
    # The verdict band adds the table's step, which an immune offset's
    # full-swing bracket would widen to VDD.
    thresholds = {EARLY: 0.3, LATE: None, EARLY_WIDE: 0.2, LATE_WIDE: 0.4}
    found = capture.run_searches(list(thresholds), stand_in(thresholds), VDD)
    assert capture.table_from(found, "tt", VDD).step_v() == pytest.approx(STEP_V, rel=1e-12)


# BAD RUNS

def test_missing_run_raises():
    outcomes = stand_in({EARLY: 0.3, LATE: 0.4})
    with pytest.raises(CaptureError, match="4 glitch runs were asked for and 3 came back"):
        capture.run_searches([EARLY, LATE], lambda requests: outcomes(requests)[:-1], VDD)


@pytest.mark.parametrize("garbled, reason", [
    ("captured", "the run gave 'captured', not an outcome"),
    (None, "the run gave None, not an outcome"),
    (1, "the run gave 1, not an outcome"),
    (Failed("ngspice exited with 1"), "ngspice exited with 1"),
])
def test_garbled_run_raises_naming_its_point(garbled, reason):
    outcomes = stand_in({EARLY: 0.3, LATE: 0.4})

    def garbling(requests):
        results = outcomes(requests)
        return [garbled if point == LATE and height == 0.0 else result
                for (point, height), result in zip(requests, results)]

    with pytest.raises(CaptureError, match="1 of 2 threshold points failed:\n" + re.escape(f"{LATE.text()}: {reason}")):
        capture.run_searches([EARLY, LATE], garbling, VDD)


# OUTPUT LEVELS

def levels(before, end):
    return {"level_before": before * VDD, "level_end": end * VDD}


@pytest.mark.parametrize("measures", [
    {"level_end": 0.0},
    {"level_before": 0.0},
    {"level_before": 0.0, "level_end": math.nan},
])
def test_missing_measurement_raises(measures):
    with pytest.raises(spice.SpiceError, match="is missing or not a number"):
        capture.changed(measures, EARLY, VDD, "run")


@pytest.mark.parametrize("end", [0.5, measure.SETTLED_SHARE + 1e-6, 1 - measure.SETTLED_SHARE - 1e-6])
def test_output_between_the_rails_at_the_end_raises(end):
    with pytest.raises(spice.SpiceError, match="settled at neither rail"):
        capture.changed(levels(0.0, end), EARLY, VDD, "run")


@pytest.mark.parametrize("end, expected", [(measure.SETTLED_SHARE - 1e-6, False),
                                           (1 - measure.SETTLED_SHARE + 1e-6, True)])
def test_output_just_inside_a_rail_at_the_end_is_read(end, expected):
    assert capture.changed(levels(0.0, end), EARLY, VDD, "run") is expected


@pytest.mark.parametrize("before", [measure.START_SHARE + 1e-6, 1.0])
def test_output_off_the_held_rail_before_the_glitch_raises(before):
    with pytest.raises(spice.SpiceError, match="not at the held level's rail 0 V"):
        capture.changed(levels(before, 0.0), EARLY, VDD, "run")


@pytest.mark.parametrize("sense, rail", [("rise", 1), ("fall", 0)])
def test_inverting_flip_flop_stores_the_complement(sense, rail):
    point = Point(FLIP_FLOP, sense, 100.0, -0.5)
    assert capture.changed(levels(rail, rail), point, VDD, "run") is False
    assert capture.changed(levels(rail, 1 - rail), point, VDD, "run") is True
    with pytest.raises(spice.SpiceError, match="not at the held level's rail"):
        capture.changed(levels(1 - rail, 1 - rail), point, VDD, "run")


# DECK

PROBED = Point(LATCH, "rise", 300.0, -0.12)


def pin_points(text, vdd):
    (line,) = [row for row in text.splitlines() if row.startswith("vpin ")]
    words = re.search(r"pwl\((.*)\)", line).group(1).split()
    found = []
    for time, level in zip(words[::2], words[1::2]):
        share = re.fullmatch(r"\{(.*)\*vdd\}", level)
        volts = 0.0 if level == "0" else vdd if level == "{vdd}" else float(share.group(1)) * vdd
        found.append((float(time.removesuffix("p")), volts))
    return found


def test_deck_starts_with_a_title_line(setting):
    assert capture.glitch_deck(PROBED, 0.404, setting).startswith("* idle-aggressor capture of ")


@pytest.mark.parametrize("sense, peak_v", [("rise", 0.404), ("fall", VDD - 0.404)])
def test_deck_peaks_at_the_edge_less_the_offset(setting, sense, peak_v):
    # edge 300 + (300 + 36) = 636 ps, peak 636 - 36 = 600 ps
    point = Point(LATCH, sense, 300.0, -0.12)
    found = pin_points(capture.glitch_deck(point, 0.404, setting), setting.vdd)
    peak = max(found, key=lambda pair: abs(pair[1] - found[0][1]))
    assert peak[0] == 600.0
    assert peak[1] == pytest.approx(peak_v, abs=1e-9)
    assert (300.0, found[0][1]) in found and (900.0, found[0][1]) in found


@pytest.mark.parametrize("height_v", [-1e-6, math.nan])
def test_deck_of_a_height_that_is_not_one_raises(setting, height_v):
    with pytest.raises(CaptureError, match=re.escape(f"{PROBED.text()}: glitch height")):
        capture.glitch_deck(PROBED, height_v, setting)


# NGSPICE

def test_latch_threshold_lies_above_its_switching_point(setting):
    # A probe found 404.0 mV here; the latch switches at about 347 mV in DC.
    (found,) = capture.run_searches([PROBED], capture.glitch_outcomes(setting, workers=1), setting.vdd)
    print(f"{PROBED.text()}: threshold {found.volts * 1e3:.3f} mV, step {found.step_v * 1e3:.3f} mV")
    assert 0.347 < found.volts < 0.460


@pytest.mark.parametrize("height_v, expected", [(0.30, False), (0.50, True)])
def test_latch_captures_above_its_threshold_only(setting, height_v, expected):
    assert capture.captured(PROBED, height_v, setting) is expected


# SETTING CHECKS

def small_table(steps_by_kind):
    # Two widths and two offsets a receiver and sense, the later offset the
    # smaller, each threshold a whole number of bisection steps as a search
    # finds it
    entries = {}
    for (cell, sense), steps in steps_by_kind.items():
        for width in (100.0, 200.0):
            entries[(cell, sense, width, -0.5)] = ((steps + 70) * STEP_V, STEP_V)
            entries[(cell, sense, width, 0.0)] = (steps * STEP_V, STEP_V)
    return immunity.Table("tt", VDD, 20.0, entries)


def checked_with(monkeypatch, table, shift_v):
    # Every search with a setting changed finds its table threshold moved by
    # shift_v. The stand-in's threshold lies half a step below, so the search
    # ends on the step above it whatever the rounding.
    def outcomes_for(chosen, workers=None, max_step_ps=capture.MAX_STEP_PS, abstol_a=None, heading=""):
        thresholds = {}

        def outcomes(requests):
            for point, _ in requests:
                volts, _ = table.entries[(point.cell, point.sense, point.width_ps, point.share)]
                thresholds.setdefault(point, volts + shift_v - STEP_V / 2)
            return stand_in(thresholds)(requests)
        return outcomes

    monkeypatch.setattr(capture, "glitch_outcomes", outcomes_for)
    return capture.setting_check(table, spice.Setting("tt", VDD, None, None))


def test_setting_check_takes_each_width_at_its_smallest_offset():
    table = small_table({(LATCH, "rise"): 585, (LATCH, "fall"): 614, (FLIP_FLOP, "rise"): 658})
    points = capture.check_points(table)
    assert [(point.cell, point.sense, point.width_ps, point.share) for point in points["time step"]] == [
        (LATCH, "fall", 100.0, 0.0), (LATCH, "fall", 200.0, 0.0), (LATCH, "rise", 100.0, 0.0), (LATCH, "rise", 200.0, 0.0)]
    assert [(point.cell, point.sense, point.width_ps) for point in points["current tolerance"]] == [
        (LATCH, "fall", 200.0), (LATCH, "rise", 200.0), (FLIP_FLOP, "rise", 200.0)]


def test_setting_check_needs_the_time_step_receiver():
    with pytest.raises(CaptureError, match="holds no DHLx1_ASAP7_75t_R for the time step check"):
        capture.check_points(small_table({(FLIP_FLOP, "rise"): 658}))


@pytest.mark.parametrize("shift_steps", [-1.0, 0.0, 1.0])
def test_setting_check_passes_within_one_step(monkeypatch, shift_steps):
    table = small_table({(LATCH, "rise"): 585})
    rows = checked_with(monkeypatch, table, shift_steps * STEP_V)
    assert len(rows) == 3
    assert all(abs(row["fine_v"] - row["coarse_v"]) <= row["step_v"] * (1 + 1e-9) for row in rows)


@pytest.mark.parametrize("shift_steps", [-2.0, 2.0])
def test_setting_check_fails_past_one_step(monkeypatch, shift_steps):
    table = small_table({(LATCH, "rise"): 585})
    with pytest.raises(CaptureError, match="more than one bisection step apart"):
        checked_with(monkeypatch, table, shift_steps * STEP_V)


def test_setting_check_fails_where_the_changed_setting_finds_no_capture(monkeypatch):
    table = small_table({(LATCH, "rise"): 585})
    with pytest.raises(CaptureError, match="no offset captures even a full-swing glitch"):
        checked_with(monkeypatch, table, VDD)


@pytest.mark.parametrize("before, end", [("0.0", 0.0), (0.0, None), (True, 0.0), (0.0, math.inf)])
def test_stored_value_that_is_not_a_number_raises(before, end):
    with pytest.raises(spice.SpiceError, match="not a number"):
        capture.stored_change(before, end, 0, VDD, "run")
