from pathlib import Path

import numpy as np
import pytest

from idle_aggressor.simulation import peer
from idle_aggressor.simulation.peer import PeerError, Point

CHARLIB = Path(__file__).resolve().parent / "cases" / "charlib"
CASE = CHARLIB / "two_cells.lib"
FLOP = "DFFHQNx1_ASAP7_75t_R"
INVERTER = "INVx1_ASAP7_75t_R"
SLEWS_PS = (5.0, 40.0)
LOADS_FF = (0.72, 2.88, 11.52)


def edited(tmp_path, old, new):
    text = CASE.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new))
    return path


def grid(values):
    keys = [(slew, load) for slew in SLEWS_PS for load in LOADS_FF]
    return dict(zip(keys, values))


# READING

def test_reads_every_table_of_both_cells():
    tables = peer.read_liberty(CASE)

    found = {(table.cell, table.pin, table.related_pin, table.timing_type, table.name) for table in tables}
    assert len(tables) == len(found) == 12
    assert ("DFFHQNX1_ASAP7_75T_R", "QN", "QN", "rising_edge", "cell_fall") in found
    assert ("DFFHQNX1_ASAP7_75T_R", "D", "CLK", "setup_rising", "rise_constraint") in found
    assert ("INVX1_ASAP7_75T_R", "Y", "A", "", "fall_transition") in found
    for table in tables:
        assert table.values.shape == (2, 3)
        assert not table.values.flags.writeable


def test_delay_table_is_scaled_to_ps_and_ff():
    tables = peer.read_liberty(CASE)

    table = peer.find_table(tables, INVERTER, "Y", "A", "cell_rise")
    assert table.index_1 == SLEWS_PS
    assert table.index_2 == pytest.approx(LOADS_FF, rel=1e-12)
    # The row is the slew and the column the load, as read from the file.
    assert table.values[1, 1] == 19.5
    np.testing.assert_array_equal(table.values, [[8.125, 12.375, 28.625], [14.25, 19.5, 36.75]])

    rising = peer.find_table(tables, FLOP, "QN", "QN", "cell_rise", "rising_edge")
    falling = peer.find_table(tables, FLOP, "QN", "QN", "cell_fall", "rising_edge")
    assert rising.values[0, 2] == 71.625
    assert falling.values[0, 2] == 65.875


def test_constraint_table_keeps_its_index():
    tables = peer.read_liberty(CASE)

    table = peer.find_table(tables, FLOP, "D", "CLK", "fall_constraint", "setup_rising")
    assert table.index_1 == SLEWS_PS
    assert table.index_2 == (0.00072, 0.00288, 0.01152)
    np.testing.assert_array_equal(table.values, [[17.125, 18.25, 19.375], [24.5, 25.625, 26.75]])


def test_ns_case_reads_as_the_ps_case():
    in_ps = peer.read_liberty(CASE)
    in_ns = peer.read_liberty(CHARLIB / "two_cells_ns.lib")

    assert len(in_ns) == len(in_ps)
    for mine, other in zip(in_ps, in_ns):
        assert (other.cell, other.pin, other.related_pin, other.timing_type, other.name) == \
            (mine.cell, mine.pin, mine.related_pin, mine.timing_type, mine.name)
        np.testing.assert_allclose(other.values, mine.values, rtol=1e-12, atol=0)
        if mine.name in peer.CONSTRAINT_TABLES:
            assert other.index_1 == (0.005, 0.04)
        else:
            assert other.index_1 == pytest.approx(mine.index_1, rel=1e-12)
            assert other.index_2 == pytest.approx(mine.index_2, rel=1e-12)


@pytest.mark.parametrize("time_unit, capacitance_unit, time_factor, load_factor", [
    ('time_unit : "1ps";', 'capacitive_load_unit : "1fF";', 1.0, 1.0),
    ('time_unit : "1ns";', 'capacitive_load_unit : "1fF";', 1000.0, 1.0),
    ('time_unit : "1ps";', "capacitive_load_unit (1,ff);", 1.0, 1.0),
    ('time_unit : "1ps";', "capacitive_load_unit (1, pf);", 1.0, 1000.0),
])
def test_unit_spellings(tmp_path, time_unit, capacitance_unit, time_factor, load_factor):
    path = edited(tmp_path, 'capacitive_load_unit : "1pF";', capacitance_unit)
    path.write_text(path.read_text().replace('time_unit : "1ps";', time_unit))

    table = peer.find_table(peer.read_liberty(path), INVERTER, "Y", "A", "cell_fall")

    assert table.index_1 == tuple(slew * time_factor for slew in SLEWS_PS)
    assert table.index_2 == pytest.approx([load * load_factor / 1000 for load in LOADS_FF], rel=1e-12)
    assert table.values[1, 2] == 30.625 * time_factor


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.lib"
    with pytest.raises(PeerError, match="absent.lib: no such file"):
        peer.read_liberty(path)


@pytest.mark.parametrize("name, message", [
    ("garbled.lib", "not readable as Liberty"),
    ("no_library.lib", "no library group"),
    ("capacitance_unit_bare.lib", "capacitive_load_unit '1' is not one of"),
])
def test_case_file_fails(name, message):
    with pytest.raises(PeerError, match=f"{name}.*{message}"):
        peer.read_liberty(CHARLIB / name)


@pytest.mark.parametrize("old, new, message", [
    ('"8.125000, 12.375000, 28.625000", \\', '"8.125000, 12.375000", \\', "5 values for 2 x 3"),
    ('"8.125000, 12.375000, 28.625000", \\\n            "14.250000, 19.500000, 36.750000"',
     '"8.125000, 12.375000", \\\n            "28.625000, 14.250000, 19.500000, 36.750000"',
     "values are not 2 rows of 3"),
    ('"7.250000, 10.500000, 23.750000"', '"7.250000, 1O.500000, 23.750000"', "'1O.500000' is not a finite number"),
    ('"7.250000, 10.500000, 23.750000"', '"7.250000, nan, 23.750000"', "'nan' is not a finite number"),
    ('"7.250000, 10.500000, 23.750000"', '"7.250000, 1e999, 23.750000"', "'1e999' is not a finite number"),
    ('"6.375000, 13.125000, 41.875000"', '"6.375000, , 41.875000"', "'' is not a finite number"),
    ('time_unit : "1ps";', 'time_unit : "1us";', "time_unit '1us' is not one of"),
    ('time_unit : "1ps";', "", "expected one time_unit, found 0"),
    ('capacitive_load_unit : "1pF";', "capacitive_load_unit (1,nf);", r"capacitive_load_unit '\(1,nf\)'"),
    ("variable_1 : input_net_transition;", "variable_1 : total_output_net_capacitance;",
     "gives variable_1 as total_output_net_capacitance, not input_net_transition"),
    ("variable_2 : total_output_net_capacitance;", "variable_2 : input_net_transition;",
     "gives variable_2 as input_net_transition, not total_output_net_capacitance"),
    ("lu_table_template (delay_template_2x3)", "lu_table_template (delay_template_3x2)",
     "template delay_template_2x3 is not defined"),
    ("lu_table_template (hold_template_2x3)", "lu_table_template (delay_template_2x3)",
     "delay_template_2x3: defined twice with different variables"),
    ("pin (Y) {", "pinn (Y) {", "cell INVX1_ASAP7_75T_R: unexpected group pinn"),
    ("timing_type : hold_rising;", "timing_typ : hold_rising;", "pin D, timing: unexpected attribute timing_typ"),
    ('related_pin : "A";', 'related_pin : " ";', "pin Y: related_pin is empty"),
])
def test_edited_case_fails(tmp_path, old, new, message):
    path = edited(tmp_path, old, new)
    with pytest.raises(PeerError, match=f"edited.lib.*{message}"):
        peer.read_liberty(path)


def test_table_without_index_1_or_values_fails(tmp_path):
    inverter = CASE.read_text().index("cell (INVX1_ASAP7_75T_R) {")
    for attribute in ("index_1", "values"):
        text = CASE.read_text()
        start = text.index(f"{attribute} (", inverter)
        path = tmp_path / "edited.lib"
        path.write_text(text[:start] + text[text.index(";", start) + 1:])
        with pytest.raises(PeerError, match=f"INVX1_ASAP7_75T_R, pin Y.*cell_rise: expected one {attribute}, found 0"):
            peer.read_liberty(path)


@pytest.mark.parametrize("attribute, written", [("index_1", "40.0, 5.0"), ("index_2", "0.00288, 0.00288, 0.01152")])
def test_index_that_does_not_increase_fails(tmp_path, attribute, written):
    text = CASE.read_text()
    start = text.index(f"{attribute} (", text.index("cell_rise (delay_template_2x3)"))
    path = tmp_path / "edited.lib"
    path.write_text(text[:start] + f'{attribute} ("{written}")' + text[text.index(";", start):])
    with pytest.raises(PeerError, match=f"edited.lib.*cell_rise, {attribute}: '{written}' does not increase"):
        peer.read_liberty(path)


def test_library_without_timing_fails(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text('library (charlib_case) {\n  time_unit : "1ps";\n  capacitive_load_unit : "1pF";\n}\n')
    with pytest.raises(PeerError, match="empty.lib: no timing tables"):
        peer.read_liberty(path)


# LOOKUP

def test_find_table_says_none_or_how_many():
    tables = peer.read_liberty(CASE)

    assert peer.find_table(tables, "invx1_asap7_75t_r", "Y", "A", "cell_rise").cell == "INVX1_ASAP7_75T_R"
    with pytest.raises(PeerError, match="found none"):
        peer.find_table(tables, FLOP, "QN", "CLK", "cell_rise")
    with pytest.raises(PeerError, match="found 2"):
        peer.find_table(tables, FLOP, "D", "CLK", "rise_constraint")
    assert peer.find_table(tables, FLOP, "D", "CLK", "rise_constraint", "hold_rising").values[1, 0] == -9.5


# PAIRING

def test_pair_matches_equal_grids_in_order():
    ours = grid([10.0, 20.0, 30.0, 40.0, 50.0, 60.0])
    theirs = dict(reversed(grid([11.0, 21.0, 31.0, 41.0, 51.0, 61.0]).items()))

    points = peer.pair("cell_rise", ours, theirs)

    assert [(point.slew_ps, point.load_ff) for point in points] == list(grid(range(6)))
    assert points[4] == Point("cell_rise", 40.0, 2.88, 50.0, 51.0)


def test_pair_fails_on_a_point_either_side_lacks():
    full = grid([10.0, 20.0, 30.0, 40.0, 50.0, 60.0])
    short = dict(full)
    del short[(40.0, 11.52)]

    with pytest.raises(PeerError, match=r"CharLib lacks \(40 ps, 11.52 fF\), ours lacks nothing"):
        peer.pair("cell_rise", full, short)
    with pytest.raises(PeerError, match=r"CharLib lacks nothing, ours lacks \(40 ps, 11.52 fF\)"):
        peer.pair("cell_rise", short, full)


@pytest.mark.parametrize("share, matches", [(1e-6, False), (1e-12, True)])
def test_pair_tolerance_on_index_values(share, matches):
    ours = grid([10.0, 20.0, 30.0, 40.0, 50.0, 60.0])
    theirs = {(slew, load * (1 + share)): value for (slew, load), value in ours.items()}

    if matches:
        assert len(peer.pair("cell_fall", ours, theirs)) == 6
    else:
        with pytest.raises(PeerError, match="the grids differ"):
            peer.pair("cell_fall", ours, theirs)


def test_pair_fails_on_empty_grids_and_bad_values():
    with pytest.raises(PeerError, match="neither side"):
        peer.pair("cell_rise", {}, {})
    with pytest.raises(PeerError, match="theirs_ps nan is not a finite number"):
        peer.pair("cell_rise", {(5.0, 0.72): 10.0}, {(5.0, 0.72): float("nan")})


# SUMMARY

def points(differences):
    return [Point("cell_rise", 5.0 * (number + 1), 0.72, 100.0, 100.0 + difference)
            for number, difference in enumerate(differences)]


@pytest.mark.parametrize("differences", [(-9.0, 1.0, 3.0, 4.0), (4.0, 3.0, 1.0, -9.0)])
def test_summary_finds_the_worst_first_or_last(differences):
    result = peer.summary(points(differences))

    assert result.count == 4
    assert result.worst.difference_ps == -9.0
    # Signed median of -9, 1, 3, 4 is (1 + 3) / 2; every ours is 100 ps.
    assert result.median_ps == pytest.approx(2.0, abs=1e-12)
    assert result.median_pct == pytest.approx(2.0, abs=1e-12)


@pytest.mark.parametrize("differences", [(2.0, 7.0, -1.0), (7.0, -1.0, 2.0)])
def test_summary_positive_worst(differences):
    result = peer.summary(points(differences))

    assert result.worst.difference_ps == 7.0
    assert result.median_ps == pytest.approx(2.0, abs=1e-12)


def test_summary_pct_against_hand_calculation():
    result = peer.summary([Point("cell_fall", 5.0, 0.72, 40.0, 44.0),
                           Point("cell_fall", 5.0, 2.88, 80.0, 75.0),
                           Point("cell_fall", 5.0, 11.52, 200.0, 203.0)])

    # Shares +10 %, -6.25 % and +1.5 %
    assert result.median_pct == pytest.approx(1.5, abs=1e-12)
    assert result.median_ps == pytest.approx(3.0, abs=1e-12)
    assert result.worst.load_ff == 2.88


@pytest.mark.parametrize("differences", [(4.0, -4.0), (-4.0, 4.0)])
def test_summary_worst_of_a_tie_is_the_first_grid_point(differences):
    given = points(differences)

    assert peer.summary(given).worst == peer.summary(given[::-1]).worst == given[0]


def test_summary_of_nothing_fails():
    with pytest.raises(PeerError, match="no points"):
        peer.summary([])


@pytest.mark.parametrize("ours, theirs, expected", [(-20.0, -15.0, 25.0), (-20.0, -25.0, -25.0),
                                                    (20.0, 25.0, 25.0), (20.0, 15.0, -25.0)])
def test_share_has_the_sign_of_the_difference(ours, theirs, expected):
    # A hold time of ours may be negative, and CharLib above it is still a
    # positive difference.
    found = Point("rise_constraint", 5.0, 0.72, ours, theirs)
    assert found.difference_pct == pytest.approx(expected, abs=1e-12)
    assert (found.difference_pct > 0) == (found.difference_ps > 0)


def test_share_of_zero_fails():
    with pytest.raises(PeerError, match="zero value of ours"):
        peer.summary([Point("rise_constraint", 5.0, 0.72, 0.0, 1.0)])


# VERDICTS

@pytest.mark.parametrize("ours, theirs, expected", [
    (100.0, 105.001, True),
    (100.0, 104.999, False),
    (100.0, 94.999, True),
    (10.0, 12.001, True),
    (10.0, 11.999, False),
    (10.0, 7.999, True),
])
def test_disagrees_at_each_limit(ours, theirs, expected):
    assert peer.disagrees(Point("cell_rise", 5.0, 0.72, ours, theirs)) is expected


def test_disagrees_refuses_a_negative_limit():
    with pytest.raises(PeerError, match="not negative"):
        peer.disagrees(Point("cell_rise", 5.0, 0.72, 10.0, 11.0), floor_ps=-2.0)


def test_supported_picks_the_closer_side():
    point = Point("cell_rise", 5.0, 0.72, 50.0, 60.0)

    assert peer.supported(point, 52.0) == "ours"
    assert peer.supported(point, 58.0) == "CharLib"
    with pytest.raises(PeerError, match="undecided"):
        peer.supported(point, 55.0)
    with pytest.raises(PeerError, match="not a finite number"):
        peer.supported(point, float("nan"))
