import math

import pytest

from idle_aggressor.model import immunity
from idle_aggressor.model.immunity import ImmunityError, Table

VDD = 0.70
CELL = "DHLx1_ASAP7_75t_R"
STEP_V = VDD / 1024


def table(thresholds, vdd=VDD):
    # thresholds: {(width_ps, share): volts} of CELL's rising glitch
    return Table("tt", vdd, 20.0, {(CELL, "rise", width, share): (volts, STEP_V)
                                   for (width, share), volts in thresholds.items()})


# Every corner differs, and the smaller share changes in the last interval.
THREE_WIDTHS = table({
    (100.0, -0.5): 0.40, (200.0, -0.5): 0.30, (400.0, -0.5): 0.24,
    (100.0, 0.0): 0.50, (200.0, 0.0): 0.34, (400.0, 0.0): 0.22,
})

TWO_WIDTHS = {(100.0, -0.5): 0.40, (200.0, -0.5): 0.30, (100.0, 0.0): 0.50, (200.0, 0.0): 0.34}


# INTERPOLATION

@pytest.mark.parametrize("width, volts, share", [
    # -0.5: 0.40 + 0.3 (0.30 - 0.40) = 0.37, 0: 0.50 + 0.3 (0.34 - 0.50) = 0.452
    (130.0, 0.37, -0.5),
    # -0.5: 0.30 + 0.75 (0.24 - 0.30) = 0.255, 0: 0.34 + 0.75 (0.22 - 0.34) = 0.25
    (350.0, 0.25, 0.0),
    (200.0, 0.30, -0.5),
    (100.0, 0.40, -0.5),
    (400.0, 0.22, 0.0),
])
def test_smallest_on_three_widths(width, volts, share):
    found = THREE_WIDTHS.smallest(CELL, "rise", width)
    assert found.volts == pytest.approx(volts, abs=1e-12)
    assert found.share == share


@pytest.mark.parametrize("low_share, high_share", [(-0.5, 0.0), (0.0, -0.5)])
def test_smallest_takes_the_smaller_share_in_either_order(low_share, high_share):
    # low: 0.40 + 0.5 (0.30 - 0.40) = 0.35, high: 0.50 + 0.5 (0.34 - 0.50) = 0.42
    found = table({(100.0, low_share): 0.40, (200.0, low_share): 0.30,
                   (100.0, high_share): 0.50, (200.0, high_share): 0.34}).smallest(CELL, "rise", 150.0)
    assert found.volts == pytest.approx(0.35, abs=1e-12)
    assert found.share == low_share


def test_immune_entry_enters_as_vdd():
    # -0.5: (0.70 + 0.30) / 2 = 0.50, 0: (0.62 + 0.60) / 2 = 0.61
    found = table({(100.0, -0.5): None, (200.0, -0.5): 0.30,
                   (100.0, 0.0): 0.62, (200.0, 0.0): 0.60}).smallest(CELL, "rise", 150.0)
    assert found.volts == pytest.approx(0.50, abs=1e-12)
    assert found.share == -0.5


@pytest.mark.parametrize("width, named", [(100.0 - 1e-3, "99.999 ps"), (400.0 + 1e-3, "400.001 ps")])
def test_width_just_outside_the_table_raises(width, named):
    with pytest.raises(ImmunityError, match=f"a glitch {named} wide lies outside its widths 100 to 400 ps"):
        THREE_WIDTHS.smallest(CELL, "rise", width)


@pytest.mark.parametrize("cell, sense", [("DLLx1_ASAP7_75t_R", "rise"), (CELL, "fall")])
def test_unknown_cell_or_sense_raises(cell, sense):
    with pytest.raises(ImmunityError, match=f"holds no {sense} glitch of {cell}"):
        THREE_WIDTHS.smallest(cell, sense, 150.0)


# TABLE CHECKS

def grid_entries():
    return {(CELL, "rise", width, share): (volts, STEP_V) for (width, share), volts in TWO_WIDTHS.items()}


def entries_with(key, value):
    entries = grid_entries()
    entries[key] = value
    return entries


def entries_without(key):
    entries = grid_entries()
    del entries[key]
    return entries


@pytest.mark.parametrize("entries, message", [
    (entries_without((CELL, "rise", 200.0, 0.0)), "no entry at 200 ps and offset \\+0"),
    (entries_with((CELL, "rise", 200.0, 0.0), (0.0, STEP_V)), "threshold 0.0 V is not positive"),
    (entries_with((CELL, "rise", 200.0, 0.0), (-0.1, STEP_V)), "threshold -0.1 V is not positive"),
    (entries_with((CELL, "rise", 200.0, 0.0), (math.nan, STEP_V)), "threshold nan V is not positive"),
    (entries_with((CELL, "rise", 200.0, 0.0), (0.34, 0.0)), "step 0.0 V is not positive"),
    (entries_with((CELL, "rise", 200.0, 0.0), (0.34, math.nan)), "step nan V is not positive"),
    (entries_with((CELL, "sideways", 200.0, 0.0), (0.34, STEP_V)), "sense must be one of"),
    (entries_with((CELL, "rise", 0.0, 0.0), (0.34, STEP_V)), "the width must be positive"),
    (entries_with((CELL, "rise", 200.0, math.nan), (0.34, STEP_V)), "the offset finite"),
    ({(CELL, "rise", 100.0, share): (0.4, STEP_V) for share in (-0.5, 0.0)}, "needs two widths or more"),
    ({}, "holds no entry"),
])
def test_bad_table_raises(entries, message):
    with pytest.raises(ImmunityError, match=message):
        Table("tt", VDD, 20.0, entries)


@pytest.mark.parametrize("vdd", [0.0, math.nan])
def test_table_without_a_vdd_raises(vdd):
    with pytest.raises(ImmunityError, match="is not positive"):
        table(TWO_WIDTHS, vdd)


# VERDICT

BOUND_V = 0.010
BAND_V = BOUND_V + STEP_V
ZERO = immunity.Allowance(0.0, 0.0)


@pytest.mark.parametrize("margin_v, expected", [
    (-BAND_V - 1e-6, immunity.CAPTURED),
    (-BAND_V + 1e-6, immunity.UNDECIDED),
    (BAND_V - 1e-6, immunity.UNDECIDED),
    (BAND_V + 1e-6, immunity.NOT_CAPTURED),
])
def test_verdict_just_past_each_edge_of_the_band(margin_v, expected):
    assert immunity.verdict(margin_v, BOUND_V, STEP_V, ZERO) == expected


@pytest.mark.parametrize("values, what", [
    ((math.nan, BOUND_V, STEP_V), "margin"),
    ((0.0, math.nan, STEP_V), "bound"),
    ((0.0, BOUND_V, math.nan), "step"),
])
def test_verdict_of_nan_raises(values, what):
    with pytest.raises(ImmunityError, match=f"the {what} nan V is not a number"):
        immunity.verdict(*values, ZERO)


def test_verdict_with_a_negative_bound_raises():
    # A band of -0.0093 V would call a margin of 0 captured.
    with pytest.raises(ImmunityError):
        immunity.verdict(0.0, -BOUND_V, STEP_V, ZERO)


# MARGIN

def test_margin_is_threshold_less_peak():
    # threshold 0.37 V at 130 ps, from the first interpolation case
    smallest, margin_v = immunity.margin(THREE_WIDTHS, CELL, "rise", 130.0, 0.25)
    assert smallest.volts == pytest.approx(0.37, abs=1e-12)
    assert margin_v == pytest.approx(0.12, abs=1e-12)


@pytest.mark.parametrize("peak_v", [-1e-6, math.nan])
def test_margin_of_a_peak_that_is_not_a_height_raises(peak_v):
    with pytest.raises(ImmunityError, match="is not a height"):
        immunity.margin(THREE_WIDTHS, CELL, "rise", 130.0, peak_v)
