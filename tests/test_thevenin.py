import json
import math
from dataclasses import replace

import numpy as np
import pytest

from idle_aggressor.model import thevenin
from idle_aggressor.model.thevenin import LN9, DriverModel, ModelError, SlewRow

PS = 1e-12


# RESPONSE

def test_step_response_at_tau_is_one_less_one_over_e():
    assert thevenin.response(4e-12, 1e-12, 0.0, 3e-12) == pytest.approx(1 - 1 / math.e, rel=1e-12)


def test_ramp_branch_at_half_ramp_with_tau_a_quarter_ramp():
    # x = dt/2 and tau = dt/4: (dt/2 - dt/4 (1 - e^-2)) / dt = 1/4 + e^-2 / 4
    dt = 40e-12
    expected = 0.25 + 0.25 * math.exp(-2)
    assert thevenin.response(5e-12 + dt / 2, 5e-12, dt, dt / 4) == pytest.approx(expected, rel=1e-12)


def test_response_is_continuous_at_ramp_end():
    t0, dt, tau = 5e-12, 40e-12, 10e-12
    end = thevenin.response(t0 + dt, t0, dt, tau)
    after = thevenin.response(np.nextafter(t0 + dt, 1.0), t0, dt, tau)
    assert after == pytest.approx(end, abs=1e-12)


def test_response_is_zero_before_start():
    levels = thevenin.response(np.array([0.0, 4e-12, 5e-12]), 5e-12, 40e-12, 10e-12)
    assert list(levels) == [0.0, 0.0, 0.0]


def test_response_far_from_ramp_raises_no_floating_point_error():
    tau = 10e-12
    times = np.array([-1000 * tau, 1000 * tau])
    with np.errstate(all="raise"):
        levels = thevenin.response(times, 0.0, 40e-12, tau)
    assert list(levels) == [0.0, 1.0]


def test_garbled_time_or_ramp_raises():
    with pytest.raises(ModelError, match="time"):
        thevenin.response("1e-12", 0.0, 40e-12, 10e-12)
    with pytest.raises(ModelError, match="not finite"):
        thevenin.response(np.array([1e-12, math.nan]), 0.0, 40e-12, 10e-12)
    with pytest.raises(ModelError, match="negative"):
        thevenin.response(1e-12, 0.0, -1e-12, 10e-12)
    with pytest.raises(ModelError, match="tau"):
        thevenin.response(1e-12, 0.0, 40e-12, 0.0)


def test_crossing_level_outside_zero_to_one_raises():
    for level in (0.0, 1.0, "0.5"):
        with pytest.raises(ModelError, match="level"):
            thevenin.crossing_s(level, 0.0, 40e-12, 10e-12)


# DELAY AND TRANSITION

def test_step_delay_is_tau_ln2_and_transition_tau_ln9():
    t0, tau = 7e-12, 3e-12
    delay, transition = thevenin.delay_transition(t0, 0.0, tau)
    assert delay - t0 == pytest.approx(tau * math.log(2), rel=1e-9)
    assert transition == pytest.approx(tau * LN9, rel=1e-9)


def test_ramp_with_tiny_tau_gives_half_ramp_delay_and_eight_tenths_transition():
    t0, dt = 7e-12, 100e-12
    tau = dt * 1e-6
    delay, transition = thevenin.delay_transition(t0, dt, tau)
    assert delay == pytest.approx(t0 + dt / 2, abs=2 * tau)
    assert transition == pytest.approx(0.8 * dt, abs=2 * tau)


# MATCHING

@pytest.mark.parametrize(
    ("delay", "transition", "ohms", "farads"),
    [
        (30e-12, 40e-12, 1000.0, 5e-15),
        (80e-12, 25e-12, 300.0, 10e-15),
        (20e-12, 1.001 * LN9 * 1e-12, 100.0, 10e-15),
        (400e-12, 2.5e-9, 2000.0, 500e-15),
    ],
)
def test_match_gives_back_delay_and_transition(delay, transition, ohms, farads):
    t0, dt = thevenin.match(delay, transition, ohms, farads, "DFF Q rise")
    got_delay, got_transition = thevenin.delay_transition(t0, dt, ohms * farads)
    assert got_delay == pytest.approx(delay, abs=1e-15)
    assert got_transition == pytest.approx(transition, abs=1e-15)


def test_match_at_or_below_step_transition_raises():
    ohms, farads = 1000.0, 5e-15
    least = ohms * farads * LN9
    for transition in (least, 0.999 * least):
        with pytest.raises(ModelError, match=r"DFF Q rise at slew 20 ps, load 5 fF: transition"):
            thevenin.match(30e-12, transition, ohms, farads, "DFF Q rise at slew 20 ps, load 5 fF")


def test_match_with_non_finite_input_raises():
    garbled = [
        (math.nan, 40e-12, 1000.0, 5e-15),
        (30e-12, math.inf, 1000.0, 5e-15),
        (30e-12, 40e-12, math.inf, 5e-15),
    ]
    for arguments in garbled:
        with pytest.raises(ModelError, match="finite"):
            thevenin.match(*arguments, "DFF Q rise")


def test_match_with_garbled_input_raises():
    with pytest.raises(ModelError, match="transition"):
        thevenin.match(30e-12, "40e-12", 1000.0, 5e-15, "DFF Q rise")
    with pytest.raises(ModelError, match="load"):
        thevenin.match(30e-12, 40e-12, 1000.0, -5e-15, "DFF Q rise")


# INTERPOLATION

XS = (1.0, 2.0, 4.0)
YS = (10.0, 30.0, 20.0)


def test_interpolate_off_grid():
    assert thevenin.interpolate(XS, YS, 1.5, "load") == pytest.approx(20.0, rel=1e-12)


def test_interpolate_in_last_interval():
    assert thevenin.interpolate(XS, YS, 3.0, "load") == pytest.approx(25.0, rel=1e-12)


def test_interpolate_at_the_ends():
    assert thevenin.interpolate(XS, YS, 1.0, "load") == 10.0
    assert thevenin.interpolate(XS, YS, 4.0, "load") == 20.0
    assert thevenin.interpolate(XS, YS, 4.0 * (1 + 1e-10), "load") == 20.0


def test_interpolate_just_past_each_end_raises():
    for x in (XS[0] * (1 - 1e-6), XS[-1] * (1 + 1e-6)):
        with pytest.raises(ModelError, match=r"load: .* is outside the grid, 1.0 to 4.0"):
            thevenin.interpolate(XS, YS, x, "load")


def test_interpolate_on_non_increasing_points_raises():
    for xs in ((1.0, 2.0, 2.0), (2.0, 1.0, 4.0)):
        with pytest.raises(ModelError, match="strictly increasing"):
            thevenin.interpolate(xs, YS, 1.5, "load")


def test_interpolate_on_garbled_table_raises():
    with pytest.raises(ModelError, match="at least 2"):
        thevenin.interpolate((1.0,), (10.0,), 1.0, "load")
    with pytest.raises(ModelError, match="3 points but 2 values"):
        thevenin.interpolate(XS, (10.0, 30.0), 1.5, "load")
    with pytest.raises(ModelError, match="finite"):
        thevenin.interpolate(XS, (10.0, math.nan, 20.0), 1.5, "load")
    with pytest.raises(ModelError, match="finite"):
        thevenin.interpolate(XS, YS, "1.5", "load")


# DRIVER MODEL

def driver_model():
    # Every corner differs, and the rows have loads of their own.
    return DriverModel(
        cell="DFFX1",
        edge="rise",
        grid_slews_ps=(10.0, 30.0, 70.0),
        rows=(
            SlewRow(10.0, 1200.0, (1.0, 2.0, 4.0), (5 * PS, 7 * PS, 12 * PS), (20 * PS, 26 * PS, 40 * PS)),
            SlewRow(30.0, 1000.0, (1.0, 3.0, 4.0), (9 * PS, 15 * PS, 19 * PS), (30 * PS, 44 * PS, 53 * PS)),
            SlewRow(70.0, 900.0, (1.0, 2.5, 4.0), (16 * PS, 24 * PS, 33 * PS), (50 * PS, 66 * PS, 81 * PS)),
        ),
    )


def test_driver_model_off_grid_in_both_axes():
    # slew 15 is a quarter from 10 to 30; load 1.5 is half of 1 to 2 in the
    # first row and a quarter of 1 to 3 in the second.
    # t0: 6 and 10.5, so 6 + 0.25 x 4.5 = 7.125; dt: 23 and 33.5, so 23 + 0.25 x 10.5 = 25.625
    ohms, t0, dt = driver_model().at(15.0, 1.5)
    assert ohms == pytest.approx(1150.0, rel=1e-12)
    assert t0 == pytest.approx(7.125 * PS, rel=1e-12)
    assert dt == pytest.approx(25.625 * PS, rel=1e-12)


def test_driver_model_in_last_interval_of_both_axes():
    # slew 60 is three quarters from 30 to 70; load 3.5 is half of 3 to 4 in
    # the second row and two thirds of 2.5 to 4 in the third.
    # t0: 17 and 30, so 17 + 0.75 x 13 = 26.75; dt: 48.5 and 76, so 48.5 + 0.75 x 27.5 = 69.125
    ohms, t0, dt = driver_model().at(60.0, 3.5)
    assert ohms == pytest.approx(925.0, rel=1e-12)
    assert t0 == pytest.approx(26.75 * PS, rel=1e-12)
    assert dt == pytest.approx(69.125 * PS, rel=1e-12)


def test_driver_model_on_grid_slew_between_loads():
    # load 2 is half of 1 to 3 in the row of slew 30: t0 12, dt 37
    ohms, t0, dt = driver_model().at(30.0, 2.0)
    assert ohms == pytest.approx(1000.0, rel=1e-12)
    assert t0 == pytest.approx(12 * PS, rel=1e-12)
    assert dt == pytest.approx(37 * PS, rel=1e-12)


def test_driver_model_on_grid_load_between_slews():
    # slew 25 is three quarters from 10 to 30; load 2 is on the first row's
    # grid (t0 7, dt 26) and half of 1 to 3 in the second (t0 12, dt 37).
    # t0: 7 + 0.75 x 5 = 10.75; dt: 26 + 0.75 x 11 = 34.25
    ohms, t0, dt = driver_model().at(25.0, 2.0)
    assert ohms == pytest.approx(1050.0, rel=1e-12)
    assert t0 == pytest.approx(10.75 * PS, rel=1e-12)
    assert dt == pytest.approx(34.25 * PS, rel=1e-12)


def test_driver_model_at_far_corner():
    assert driver_model().at(70.0, 4.0) == (900.0, 33 * PS, 81 * PS)


def test_driver_model_just_past_the_grid_raises():
    model = driver_model()
    for slew in (10.0 * (1 - 1e-6), 70.0 * (1 + 1e-6)):
        with pytest.raises(ModelError, match=r"DFFX1 rise, slew in ps: .* is outside"):
            model.at(slew, 2.0)
    for load in (1.0 * (1 - 1e-6), 4.0 * (1 + 1e-6)):
        with pytest.raises(ModelError, match=r"DFFX1 rise, load in fF at slew .* is outside"):
            model.at(20.0, load)


def test_driver_model_with_rows_out_of_order_raises():
    rows = driver_model().rows
    for order in ((rows[1], rows[0]), (rows[0], rows[0])):
        with pytest.raises(ModelError, match="not strictly increasing"):
            DriverModel(cell="DFFX1", edge="rise", grid_slews_ps=(10.0, 30.0, 70.0), rows=order)


def test_driver_model_with_garbled_rows_raises():
    first, second, _ = driver_model().rows
    garbled = [
        ("edge", "up", (first, second)),
        ("at least 2", "rise", (first,)),
        ("resistance", "rise", (first, replace(second, resistance_ohm=0.0))),
        ("3 points but 2 values", "rise", (first, replace(second, dt_s=(30 * PS, 44 * PS)))),
        ("negative", "rise", (first, replace(second, dt_s=(30 * PS, -1 * PS, 53 * PS)))),
        ("finite", "rise", (first, replace(second, t0_s=(9 * PS, math.nan, 19 * PS)))),
    ]
    for message, edge, rows in garbled:
        with pytest.raises(ModelError, match=message):
            DriverModel(cell="DFFX1", edge=edge, grid_slews_ps=(10.0, 30.0, 70.0), rows=rows)


def test_driver_model_refuses_a_slew_between_rows_that_are_not_grid_neighbours():
    # The grid has 20 ps between the first two fitted rows, which was not fitted.
    model = replace(driver_model(), grid_slews_ps=(10.0, 20.0, 30.0, 70.0))
    for slew in (15.0, 25.0):
        with pytest.raises(ModelError, match=r"DFFX1 rise: slew .* between the fitted rows at 10 and 30 ps, which "
                                             r"are not neighbours on the grid 10, 20, 30, 70 ps"):
            model.at(slew, 2.0)

    # On a fitted row, and between rows that are neighbours
    assert model.at(30.0, 2.0) == driver_model().at(30.0, 2.0)
    assert model.at(60.0, 3.5) == driver_model().at(60.0, 3.5)


def test_driver_model_with_a_row_off_its_grid_raises():
    for grid, message in [((10.0, 70.0), r"fitted slews \[30.0\] ps are not on the grid"),
                          ((10.0, 30.0, 30.0, 70.0), "grid slews .* are not strictly increasing"),
                          ([10.0, 30.0, 70.0], "grid_slews_ps is .* it must be a tuple")]:
        with pytest.raises(ModelError, match=message):
            replace(driver_model(), grid_slews_ps=grid)


# TABLE FILE

def test_driver_model_round_trips_through_json():
    model = driver_model()
    assert DriverModel.from_dict(json.loads(json.dumps(model.to_dict()))) == model


def test_table_with_missing_key_raises():
    data = driver_model().to_dict()
    del data["rows"][1]["dt_s"]
    with pytest.raises(ModelError, match="row 1 lacks dt_s"):
        DriverModel.from_dict(data)
    data = driver_model().to_dict()
    del data["grid_slews_ps"]
    with pytest.raises(ModelError, match="driver model lacks grid_slews_ps"):
        DriverModel.from_dict(data)
    data = driver_model().to_dict()
    data["grid_slews_ps"] = "10, 30, 70"
    with pytest.raises(ModelError, match="grid_slews_ps is '10, 30, 70'"):
        DriverModel.from_dict(data)


def test_table_with_garbled_value_raises():
    data = driver_model().to_dict()
    data["rows"][0]["loads_ff"] = "1, 2, 4"
    with pytest.raises(ModelError, match="loads_ff"):
        DriverModel.from_dict(data)
    data = driver_model().to_dict()
    data["rows"][0]["resistance_ohm"] = "1200"
    with pytest.raises(ModelError, match="resistance"):
        DriverModel.from_dict(data)
