import dataclasses
import math
import re
from pathlib import Path

import jinja2
import numpy as np
import pytest

from idle_aggressor import cli, kit, proof
from idle_aggressor.model import nets
from idle_aggressor.simulation import measure, spice

CASES = Path(__file__).resolve().parent / "cases"
DECKS = CASES / "decks"
LOCAL_TEMPLATES = jinja2.Environment(
    loader=jinja2.FileSystemLoader(DECKS),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)
DRIVER = "DFFHQNx1_ASAP7_75t_R"
VDD = kit.corner("tt").vdd

# LUMPED NODE

HOLD_OHMS = 1000.0
GROUND_FF = 20.0
COUPLING_FF = 10.0
TAU_S = HOLD_OHMS * (GROUND_FF + COUPLING_FF) * 1e-15
SHARE = COUPLING_FF / (COUPLING_FF + GROUND_FF)
EDGE_PS = 10.0
STEP_PS = 0.1
RAMP_PS = 20.0
STOP_PS = 210.0
VECTORS = ["v(victim)", "v(drive)", "v(aggressor)"]


def held(level):
    return f"0 {level * VDD:g}"


def edge(start, end, at_ps, ramp_ps):
    return f"0 {start * VDD:g} {at_ps:g}p {start * VDD:g} {at_ps + ramp_ps:g}p {end * VDD:g}"


VICTIM_STEP = edge(0, 1, EDGE_PS, STEP_PS)
LUMPED_CASES = {
    "glitch": (held(0), edge(0, 1, EDGE_PS, RAMP_PS)),
    "quiet": (VICTIM_STEP, held(0)),
    "same": (VICTIM_STEP, edge(0, 1, EDGE_PS, STEP_PS)),
    "opposite": (VICTIM_STEP, edge(1, 0, EDGE_PS, STEP_PS)),
    "late_aggressor": (VICTIM_STEP, edge(1, 0, EDGE_PS + TAU_S * 1e12, STEP_PS)),
}


@pytest.fixture(scope="module")
def lumped(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lumped")
    runs = {}
    for case, (drive, aggressor) in LUMPED_CASES.items():
        text = LOCAL_TEMPLATES.get_template("coupled_node.sp.j2").render(
            case=case, drive=drive, aggressor=aggressor, hold_ohms=f"{HOLD_OHMS:g}",
            ground_ff=f"{GROUND_FF:g}", coupling_ff=f"{COUPLING_FF:g}", stop_ps=f"{STOP_PS:g}",
        )
        runs[case] = spice.run_deck(folder / case, text, ["peak_victim"], VECTORS)
    return runs


def victim_delay(run, sense):
    waves = run.waveforms
    return measure.stage_delay(waves["time"], waves["v(drive)"], waves["v(victim)"], True, VDD, 0.0, sense)


# HAND CALCULATIONS

def glitch_peak_v(ramp_s):
    # v(t) = VDD k (tau/t_r) (1 - exp(-t/tau)) during the ramp, largest at t = t_r
    return VDD * SHARE * TAU_S / ramp_s * (1 - math.exp(-ramp_s / TAU_S))


def glitch_width_s(ramp_s):
    # Half the peak is crossed at t1 during the ramp, where 1 - exp(-t1/tau) = (1 - exp(-t_r/tau)) / 2,
    # and again at t_r + tau ln 2 while v decays as exp(-(t - t_r)/tau).
    rise = -TAU_S * math.log((1 + math.exp(-ramp_s / TAU_S)) / 2)
    return ramp_s + TAU_S * math.log(2) - rise


def step_delay_s(jump):
    # v(t) = VDD (1 - (1 - jump) exp(-t/tau)) after the steps, with jump = k (same), 0 (quiet) or -k (opposite)
    return TAU_S * math.log(2 * (1 - jump))


def late_aggressor_delay_s():
    # The victim rises alone to VDD (1 - exp(-1)) at t = tau, the aggressor's fall drops it by k VDD,
    # and it relaxes from there to its last 50% crossing at tau + tau ln(2 (exp(-1) + k)).
    return TAU_S + TAU_S * math.log(2 * (math.exp(-1) + SHARE))


def test_hand_values_are_apart():
    values = [step_delay_s(SHARE), step_delay_s(0), step_delay_s(-SHARE), late_aggressor_delay_s()]
    assert min(abs(a - b) for index, a in enumerate(values) for b in values[index + 1:]) > 0.2 * TAU_S


def test_glitch_peak_matches_hand_calculation(lumped):
    waves = lumped["glitch"].waveforms
    found = measure.glitch(waves["time"], waves["v(victim)"], 0, VDD, 0.0)
    assert found["peak_v"] == pytest.approx(glitch_peak_v(RAMP_PS * 1e-12), rel=0.005)


def test_glitch_peak_is_at_end_of_ramp(lumped):
    waves = lumped["glitch"].waveforms
    found = measure.glitch(waves["time"], waves["v(victim)"], 0, VDD, 0.0)
    assert found["peak_s"] == pytest.approx((EDGE_PS + RAMP_PS) * 1e-12, abs=STEP_PS * 1e-12)


def test_glitch_width_matches_hand_calculation(lumped):
    waves = lumped["glitch"].waveforms
    found = measure.glitch(waves["time"], waves["v(victim)"], 0, VDD, 0.0)
    assert found["width_s"] == pytest.approx(glitch_width_s(RAMP_PS * 1e-12), rel=0.01)


def test_deck_measurement_matches_waveform_peak(lumped):
    run = lumped["glitch"]
    assert run.measures["peak_victim"] == pytest.approx(run.waveforms["v(victim)"].max(), rel=1e-5)


def test_quiet_delay_matches_hand_calculation(lumped):
    assert victim_delay(lumped["quiet"], "late") == pytest.approx(step_delay_s(0), rel=0.01)


def test_quiet_delay_is_the_same_in_both_senses(lumped):
    assert victim_delay(lumped["quiet"], "early") == pytest.approx(victim_delay(lumped["quiet"], "late"), rel=1e-9)


def test_same_direction_delay_matches_hand_calculation(lumped):
    assert victim_delay(lumped["same"], "early") == pytest.approx(step_delay_s(SHARE), rel=0.01)


def test_opposite_direction_delay_matches_hand_calculation(lumped):
    assert victim_delay(lumped["opposite"], "late") == pytest.approx(step_delay_s(-SHARE), rel=0.01)


def test_opposite_push_out_matches_hand_calculation(lumped):
    found = measure.push_out(victim_delay(lumped["opposite"], "late"), victim_delay(lumped["quiet"], "late"))
    assert found == pytest.approx(TAU_S * math.log(1 + SHARE), rel=0.01)


def test_same_direction_speed_up_matches_hand_calculation(lumped):
    found = measure.push_out(victim_delay(lumped["same"], "early"), victim_delay(lumped["quiet"], "late"))
    assert found == pytest.approx(TAU_S * math.log(1 - SHARE), rel=0.01)


def test_late_sense_takes_last_crossing(lumped):
    assert victim_delay(lumped["late_aggressor"], "late") == pytest.approx(late_aggressor_delay_s(), rel=0.01)


def test_early_sense_takes_first_crossing(lumped):
    assert victim_delay(lumped["late_aggressor"], "early") == pytest.approx(step_delay_s(0), rel=0.01)


# RUN FAILURES

def deck_text(name):
    return (DECKS / name).read_text()


def test_unknown_subcircuit_raises_naming_the_deck(tmp_path):
    deck = tmp_path / "run" / "deck.sp"
    with pytest.raises(spice.SpiceError, match=re.escape(f"{deck}: ngspice exited with 1")):
        spice.run_deck(tmp_path / "run", deck_text("unknown_subcircuit.sp"))


def test_failed_measurement_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="ngspice reported .*never_crossed"):
        spice.run_deck(tmp_path / "run", deck_text("measure_never_met.sp"))


def fake_ngspice(folder, lines):
    folder.mkdir()
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + "".join(f"echo '{line}'\n" for line in lines))
    path.chmod(0o755)


def test_failed_run_quotes_the_ngspice_line_whole(tmp_path, monkeypatch):
    # ngspice 45's closing lines for measure_never_met.sp, with exit status 0
    line = "Error: measure  never_crossed  when(WHEN) : out of interval"
    fake_ngspice(tmp_path / "bin", ["  Measurements for Transient Analysis", "", line,
                                    " .meas tran never_crossed when v(out)=2 failed!", "ngspice-45 done"])
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    deck = tmp_path / "run" / "deck.sp"
    with pytest.raises(spice.SpiceError) as caught:
        spice.run_deck(tmp_path / "run", deck_text("measure_never_met.sp"))
    assert str(caught.value) == f"{deck}: ngspice reported {line!r}; see {deck.parent / 'ngspice.log'}"


def test_measurement_the_deck_does_not_define_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="measurement peak_out is missing"):
        spice.run_deck(tmp_path / "run", deck_text("one_measure.sp"), ["final_out", "peak_out"])


def test_defined_measurement_is_read(tmp_path):
    # 1 kOhm into 1 fF after a 1 ps ramp: 9 time constants by 10 ps
    found = spice.run_deck(tmp_path / "run", deck_text("one_measure.sp"), ["final_out"]).measures
    assert found["final_out"] == pytest.approx(VDD, rel=1e-3)


def test_missing_waveform_file_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="waveform file .* is missing"):
        spice.run_deck(tmp_path / "run", deck_text("one_measure.sp"), ["final_out"], ["v(out)"])


def test_waveform_columns_other_than_requested_raise(tmp_path):
    with pytest.raises(spice.SpiceError, match=re.escape("columns ['time', 'v(out)'], expected ['time', 'v(supply)']")):
        spice.run_deck(tmp_path / "run", deck_text("one_vector.sp"), vectors=["v(supply)"])


def test_requested_waveform_is_read(tmp_path):
    waves = spice.run_deck(tmp_path / "run", deck_text("one_vector.sp"), vectors=["v(OUT)"]).waveforms
    assert sorted(waves) == ["time", "v(out)"]
    assert waves["time"][-1] == pytest.approx(10e-12, rel=1e-6)


# WAVEFORM FILES

def write_waveforms(tmp_path, text):
    path = tmp_path / "waveforms.txt"
    path.write_text(text)
    return path


def test_waveform_with_non_number_raises(tmp_path):
    path = write_waveforms(tmp_path, " time v(out)\n 0 0\n 1e-12 high\n")
    with pytest.raises(spice.SpiceError, match="unreadable row"):
        spice.read_waveforms(path, ["v(out)"])


def test_waveform_with_time_running_backwards_raises(tmp_path):
    path = write_waveforms(tmp_path, " time v(out)\n 0 0\n 2e-12 0.1\n 1e-12 0.2\n")
    with pytest.raises(spice.SpiceError, match="time runs backwards"):
        spice.read_waveforms(path, ["v(out)"])


def test_waveform_with_nan_raises(tmp_path):
    path = write_waveforms(tmp_path, " time v(out)\n 0 0\n 1e-12 nan\n")
    with pytest.raises(spice.SpiceError, match="not finite"):
        spice.read_waveforms(path, ["v(out)"])


def test_waveform_with_only_a_header_raises(tmp_path):
    path = write_waveforms(tmp_path, " time v(out)\n")
    with pytest.raises(spice.SpiceError, match="expected rows of 2 numbers"):
        spice.read_waveforms(path, ["v(out)"])


def test_waveform_with_short_row_raises(tmp_path):
    path = write_waveforms(tmp_path, " time v(out)\n 0 0\n 1e-12\n")
    with pytest.raises(spice.SpiceError, match="unreadable row"):
        spice.read_waveforms(path, ["v(out)"])


def test_empty_waveform_file_raises(tmp_path):
    path = write_waveforms(tmp_path, "")
    with pytest.raises(spice.SpiceError, match="is empty"):
        spice.read_waveforms(path, ["v(out)"])


# RENDERING

@pytest.fixture
def local_templates(monkeypatch):
    monkeypatch.setattr(spice, "TEMPLATES", LOCAL_TEMPLATES)


def test_render_refuses_deck_without_title_line(local_templates):
    with pytest.raises(spice.SpiceError, match="does not start with a title line"):
        spice.render("no_title.sp.j2", volts=VDD)


def test_render_keeps_titled_deck(local_templates):
    assert spice.render("titled.sp.j2", volts=VDD).startswith("* a titled deck\n")


# PWL SOURCES

def test_pwl_prints_each_point_in_ps_with_levels_in_vdd():
    assert spice.pwl([(0, 0), (20.0, 0), (45.5, 1), (60, 0.5)], "clock") == "0p 0 20p 0 45.5p {vdd} 60p {0.5*vdd}"


def test_pwl_times_a_thousandth_of_a_ps_apart_are_kept():
    assert spice.pwl([(0, 0), (20.0, 0), (20.001, 1)], "clock") == "0p 0 20p 0 20.001p {vdd}"


def test_pwl_with_equal_times_raises_naming_both_points():
    with pytest.raises(spice.SpiceError, match=re.escape(
            "net m4_l60_slow, line victim, clock: PWL times must increase, and (20 ps, 1) follows (20 ps, 0)")):
        spice.pwl([(0, 0), (20.0, 0), (20.0, 1)], "net m4_l60_slow, line victim, clock")


def test_pwl_with_times_running_backwards_raises_naming_both_points():
    # The first pulse of a 320 ps clock slew as the fixed half period drew it.
    points = [(0, 0), (20.0, 0), (420.0, 1), (120.0, 1), (520.0, 0)]
    message = "clock: PWL times must increase, and (120 ps, 1) follows (420 ps, 1)"
    with pytest.raises(spice.SpiceError, match=re.escape(message)):
        spice.pwl(points, "clock")


def test_pwl_with_times_that_print_alike_raises():
    with pytest.raises(spice.SpiceError, match=re.escape("(1000 ps, 1) follows (1000 ps, 0)")):
        spice.pwl([(0, 0), (1000.0, 0), (1000.0000001, 1)], "clock")


def test_pwl_keeps_ten_digits_of_a_time():
    assert spice.pwl([(0, 0), (10000.25, 0), (10012.75, 1)], "clock") == "0p 0 10000.25p 0 10012.75p {vdd}"


# GUARD POINTS

def test_guard_lies_half_a_step_before_each_corner_on_its_segment():
    points = [(0, 0), (20.0, 0), (45.0, 1), (3830.0, 1)]
    assert spice.guarded(points, 2.0, "clock") == [
        (0, 0), (19.0, 0.0), (20.0, 0), (44.0, 0.96), (45.0, 1), (3829.0, 1.0), (3830.0, 1)]
    assert spice.guarded(points, 0.5, "clock")[3] == (44.75, 0.99)


def test_falling_segment_takes_its_guard_level_from_its_own_ends():
    assert spice.guarded([(0, 1), (100.0, 1), (125.0, 0)], 2.0, "latch clock")[3] == (124.0, pytest.approx(0.04))


def test_single_point_has_no_guard():
    assert spice.guarded([(0, 0)], 2.0, "clock") == [(0, 0)]


def test_segment_just_longer_than_half_a_step_takes_its_guard():
    assert spice.guarded([(0, 0), (1.001, 1)], 2.0, "clock")[1][0] == pytest.approx(0.001)


@pytest.mark.parametrize("late", [1.0, 0.5])
def test_segment_of_half_a_step_or_less_raises(late):
    with pytest.raises(spice.SpiceError, match=f"clock: the segment from 0 to {late:g} ps is too short for a guard"):
        spice.guarded([(0, 0), (late, 1)], 2.0, "clock")


@pytest.mark.parametrize("point", [(10.0,), ("ten", 1), (10.0, "high"), None])
def test_guarding_a_garbled_point_raises(point):
    with pytest.raises(spice.SpiceError, match="clock: PWL points .* are not times in ps and levels"):
        spice.guarded([(0, 0), point], 2.0, "clock")


def test_guarding_no_point_raises():
    with pytest.raises(spice.SpiceError, match="clock: the PWL source needs at least one point"):
        spice.guarded([], 2.0, "clock")


@pytest.mark.parametrize("points", [[], None, "0 0 20 1"])
def test_pwl_without_a_list_of_points_raises(points):
    with pytest.raises(spice.SpiceError, match="clock: the PWL source needs a list of points"):
        spice.pwl(points, "clock")


@pytest.mark.parametrize("point", [(10.0,), (10.0, 1, 2), ("ten", 1), (10.0, "high"), None])
def test_pwl_with_a_garbled_point_raises(point):
    with pytest.raises(spice.SpiceError, match="clock: PWL point .* is not a time in ps and a level"):
        spice.pwl([(0, 0), point], "clock")


@pytest.mark.parametrize("point", [(math.nan, 1), (math.inf, 1), (10.0, math.nan), (-5.0, 1)])
def test_pwl_with_a_time_below_zero_or_a_value_not_finite_raises(point):
    with pytest.raises(spice.SpiceError, match="clock: PWL point .* needs a time of 0 or more and a finite level"):
        spice.pwl([point, (20.0, 0)], "clock")


# HOLDING RESISTANCE AND TIMING

def test_holding_resistance_high_is_plausible(setting):
    assert 2000.0 <= spice.holding_resistance(DRIVER, 1, setting) <= 3500.0


def test_holding_resistance_low_is_plausible(setting):
    assert 1500.0 <= spice.holding_resistance(DRIVER, 0, setting) <= 2500.0


def test_holding_resistance_high_exceeds_low(setting):
    assert spice.holding_resistance(DRIVER, 1, setting) > spice.holding_resistance(DRIVER, 0, setting)


def test_holding_resistance_dc_sweep_agrees_at_high(setting):
    transient = spice.holding_resistance(DRIVER, 1, setting)
    assert spice.holding_resistance_dc(DRIVER, 1, setting) == pytest.approx(transient, rel=0.10)


def test_holding_resistance_dc_sweep_refuses_a_state_it_cannot_hold(setting):
    with pytest.raises(measure.MeasureError, match="operating point must hold"):
        spice.holding_resistance_dc(DRIVER, 0, setting)


def test_holding_runs_stay_in_the_build_folder(setting):
    spice.holding_resistance(DRIVER, 1, setting)
    assert (kit.build_dir() / "runs" / "holding" / "tt" / f"{DRIVER}_high" / "deck.sp").is_file()


def proof_nets():
    found = nets.read_net_set(CASES / "nets_proof.toml")
    assert found
    return found


def test_measured_edge_follows_first_edge_and_settle_window(cell_table):
    for net in proof_nets():
        plan = spice.timing(net, cell_table)
        assert plan.measured_edge_ps >= spice.FIRST_EDGE_PS + plan.settle_ps


def test_stop_follows_measured_edge_and_settle_window(cell_table):
    for net in proof_nets():
        plan = spice.timing(net, cell_table)
        assert plan.stop_ps >= plan.measured_edge_ps + plan.settle_ps


def test_settle_window_covers_three_elmore_delays(cell_table):
    for net in proof_nets():
        circuit = nets.build(net, "full")
        slowest = 0.0
        for line in net.lines:
            resistance = max(cell_table.holding_ohms(line.driver, level) for level in (0, 1))
            slowest = max(slowest, nets.elmore_ps(circuit, line.name, resistance))
        assert spice.timing(net, cell_table).settle_ps >= 3 * slowest


def test_holding_slope_is_the_voltage_step_over_twice_the_current():
    # 2.7 mV either side of a 1 uA pull gives 2.7 kOhm
    assert spice.slope_ohms(0.6973, 0.7027, 1e-6, "out") == pytest.approx(2700.0)


def test_holding_slope_just_above_zero_is_accepted():
    assert spice.slope_ohms(0.7, 0.7 + 1e-6, 1e-6, "out") == pytest.approx(0.5)


def test_holding_slope_of_zero_raises():
    with pytest.raises(spice.SpiceError, match="holding resistance 0.0 ohm is not positive"):
        spice.slope_ohms(0.7, 0.7, 1e-6, "out")


def test_holding_slope_that_is_not_positive_raises():
    with pytest.raises(spice.SpiceError, match="not positive"):
        spice.slope_ohms(0.7027, 0.6973, 1e-6, "out")


def windows_net():
    # The aggressor switches from 30 ps before the victim's clock edge to 10 ps after it.
    return nets.read_net_set(CASES / "nets_windows.toml")[0]


def with_window(net, window):
    lines = tuple(dataclasses.replace(line, window_ps=window) if line.name == "aggressor" else line for line in net.lines)
    return dataclasses.replace(net, lines=lines)


def test_window_as_wide_as_the_settle_window_fits(made_up_table):
    settle = spice.timing(with_window(windows_net(), None), made_up_table).settle_ps
    assert spice.timing(with_window(windows_net(), (-settle, settle)), made_up_table).settle_ps == settle


@pytest.mark.parametrize("early, late", [(-1.0, 0.0), (0.0, 1.0)])
def test_window_one_ps_past_the_settle_window_raises(made_up_table, early, late):
    settle = spice.timing(with_window(windows_net(), None), made_up_table).settle_ps
    with pytest.raises(spice.SpiceError, match="line aggressor: switching from .* does not fit the run"):
        spice.timing(with_window(windows_net(), (early - settle, late + settle)), made_up_table)


def test_early_window_moves_the_measured_edge_and_the_stop(made_up_table):
    plain = spice.timing(with_window(windows_net(), None), made_up_table)
    plan = spice.timing(windows_net(), made_up_table)
    assert plan.settle_ps == plain.settle_ps
    assert plan.measured_edge_ps == plain.measured_edge_ps + 30
    assert plan.first_switch_ps == plain.measured_edge_ps
    assert plan.stop_ps == plain.stop_ps + 30 + 10
    assert plan.latch_close_ps + plan.ramp_ps < plan.first_switch_ps


@pytest.mark.parametrize("shift", [-31.0, 11.0])
def test_line_shift_past_its_window_raises(shift):
    with pytest.raises(spice.SpiceError, match=f"line aggressor: shift {shift:g} ps lies outside its window -30 to 10 ps"):
        spice.line_shifts(windows_net(), {"aggressor": shift})


@pytest.mark.parametrize("shift", [-30.0, 10.0])
def test_line_shift_at_either_end_of_its_window_is_kept(shift):
    assert spice.line_shifts(windows_net(), {"aggressor": shift}) == {"victim": 0.0, "aggressor": shift}


def test_line_shift_of_a_name_that_is_not_a_line_raises():
    with pytest.raises(spice.SpiceError, match="shifts name bystander, which are not its lines"):
        spice.line_shifts(windows_net(), {"bystander": 0.0})


def test_line_shift_not_given_is_the_nominal_one():
    assert spice.line_shifts(with_window(windows_net(), (5.0, 10.0))) == {"victim": 0.0, "aggressor": 5.0}


def clock_edges(text, net):
    # The last clock edge of each driver, where its PWL starts its final ramp.
    sources = deck_sources(text)
    return {line.name: sources[f"vclock_{line.name}"][0][-2][0] for line in net.lines}


@pytest.mark.parametrize("shift", [-30.0, 10.0])
def test_aggressor_clock_rises_at_the_measured_edge_plus_its_shift(setting, made_up_table, shift):
    net = windows_net()
    text, _, _, plan = spice.coupled_net_deck(nets.build(net, "full"), nets.scenarios(net)[0], setting, made_up_table,
                                              shifts={"aggressor": shift})
    edges = clock_edges(text, net)
    assert edges["victim"] == pytest.approx(plan.measured_edge_ps)
    assert edges["aggressor"] == pytest.approx(plan.measured_edge_ps + shift)


def test_levels_at_the_edge_are_measured_at_the_first_switch(setting, made_up_table):
    net = windows_net()
    text, _, _, plan = spice.coupled_net_deck(nets.build(net, "full"), nets.scenarios(net)[0], setting, made_up_table)
    found = re.findall(r"^\.meas tran (level_\w+_edge) find v\(\S+\) at=(\S+)p$", text, re.MULTILINE)
    assert sorted(name for name, _ in found) == ["level_aggressor_edge", "level_victim_edge"]
    assert [float(time) for _, time in found] == [plan.first_switch_ps] * 2
    assert plan.first_switch_ps == plan.measured_edge_ps - 30


# RECEIVER CLOCK

def test_receiver_clock_that_closes_before_the_edge_passes():
    spice.check_level_before([(0, 0), (300.0, 0), (325.0, 1)], 1, 345.0, "latch")


def test_receiver_clock_still_ramping_at_the_edge_raises():
    with pytest.raises(spice.SpiceError, match="reaches level 1 at 345 ps, not before the measured edge at 345 ps"):
        spice.check_level_before([(0, 0), (320.0, 0), (345.0, 1)], 1, 345.0, "latch")


def test_receiver_clock_that_ends_at_the_other_level_raises():
    with pytest.raises(spice.SpiceError, match="ends at level 0, and the net asks for 1"):
        spice.check_level_before([(0, 1), (300.0, 1), (325.0, 0)], 1, 345.0, "latch")


def test_transparent_receiver_clock_holds_from_the_start():
    spice.check_level_before([(0, 0), (300.0, 0), (325.0, 0)], 0, 345.0, "latch")


def transparent_allowed(net):
    cells = [line.receiver for line in net.lines] + [branch.receiver for branch in net.branches]
    return all(kit.receiver(cell).transparent_clock is not None for cell in cells)


@pytest.mark.parametrize("latch", ["closed", "transparent"])
def test_every_receiver_clock_of_the_decks_reaches_its_level_before_the_edge(setting, cell_table, latch):
    # read_net refuses a transparent net with a flip-flop receiver, so such a net is tried closed only.
    found = [net for net in proof_nets() if latch == "closed" or transparent_allowed(net)]
    assert found
    for net in found:
        net = dataclasses.replace(net, latch=latch)
        plan = spice.timing(net, cell_table)
        text = spice.coupled_net_deck(nets.build(net, "full"), nets.scenarios(net)[0], setting, cell_table)[0]
        for line in net.lines:
            source = next(row for row in text.splitlines() if row.startswith(f"vlatch_{line.name} "))
            times = [float(word.rstrip("p")) for word in source.split("pwl(")[1].split()[0::2]]
            assert max(times) < plan.measured_edge_ps


# CLOCK SLEWS

SOURCE = re.compile(r"^(v\w+) \S+ 0 pwl\((.*)\)$", re.MULTILINE)
TRANSIENT = re.compile(r"^\.tran \S+p (\S+)p ", re.MULTILINE)
SLEWS = CASES / "nets_slews.toml"


def kit_slews():
    # The input slew axis of the delay tables in the kit Liberty that OpenSTA links.
    path = kit.kit_liberty("tt")
    groups = kit.liberty_cells(str(path), path.stat().st_mtime_ns)
    body = next(group[2] for group in groups if group[:2] == ("lu_table_template", "delay_template_7x7"))
    assert re.search(r"\bvariable_1\s*:\s*input_net_transition\s*;", body)
    index = re.search(r'\bindex_1\s*\(\s*"([^"]*)"\s*\)', body)
    return [float(word) for word in index.group(1).split(",")]


def level_of(word):
    # A level in VDD as the PWL prints it
    if word == "0":
        return 0.0
    if word == "{vdd}":
        return 1.0
    return float(re.fullmatch(r"\{(\S+)\*vdd\}", word).group(1))


def unguarded(name, points):
    # The corners of a source, and a fault for each corner after the first
    # whose guard is not half a step before it on the same segment.
    corners, faults = [points[0]], []
    if len(points) % 2 == 0:
        faults.append(f"{name}: {len(points)} points cannot be corners with a guard before each")
    for (guard_time, guard_level), (time, level) in zip(points[1::2], points[2::2]):
        early, before = corners[-1]
        on_segment = before + (level - before) * (guard_time - early) / (time - early)
        if guard_time != time - spice.GUARD_SHARE * spice.MAX_STEP_PS or abs(guard_level - on_segment) > 1e-8:
            faults.append(f"{name}: the point before the corner at {time:g} ps, ({guard_time:g} ps, {guard_level:g}), "
                          f"is not its guard")
        corners.append((time, level))
    return corners, faults


def deck_sources(text):
    # Each source's corners and the faults of its guards
    sources = {}
    for name, body in SOURCE.findall(text):
        words = body.split()
        points = [(float(time.removesuffix("p")), level_of(value)) for time, value in zip(words[0::2], words[1::2])]
        sources[name] = unguarded(name, points)
    return sources


def changes(points):
    # Each change of level as (start, end, level before, level after).
    return [(early, late, before, after)
            for (early, before), (late, after) in zip(points, points[1:]) if before != after]


def level_at(points, time_ps):
    return float(np.interp(time_ps, [time for time, _ in points], [level for _, level in points]))


def clock_faults(what, clock, data):
    # A flip-flop takes its data on a rising clock, so the data may change only
    # once the clock has held high from one rise and must settle before the next.
    faults = []
    edges = changes(clock)
    for before, after in zip(edges, edges[1:]):
        if after[0] - before[1] < spice.SETTLED_PS:
            faults.append(f"{what}: the clock holds {before[3]:g} for {after[0] - before[1]:g} ps "
                          f"before its edge at {after[0]:g} ps")
    rises = [edge for edge in edges if edge[3] == 1]
    for start, end, _, _ in changes(data):
        settled = [rise[1] for rise in rises if rise[1] <= start]
        following = [rise[0] for rise in rises if rise[0] >= end]
        if not settled or start - settled[-1] < spice.SETTLED_PS or level_at(clock, start) != 1:
            faults.append(f"{what}: the data changes at {start:g} ps, while the clock is not settled high")
        if not following or following[0] - end < spice.SETTLED_PS:
            faults.append(f"{what}: the data settles at {end:g} ps, "
                          f"less than {spice.SETTLED_PS:g} ps before a rising clock")
        if any(rise[0] < end and rise[1] > start for rise in rises):
            faults.append(f"{what}: the data changes during a rising clock")
    return faults


def timeline_faults(text, circuit, plan):
    net = circuit.net
    guarded = deck_sources(text)
    sources = {name: corners for name, (corners, _) in guarded.items()}
    faults = [fault for _, own in guarded.values() for fault in own]
    faults += [f"{name}: times {[time for time, _ in points]} do not increase" for name, points in sources.items()
               if any(late <= early for (early, _), (late, _) in zip(points, points[1:]))]
    edges = []
    for line in net.lines:
        if line.name not in circuit.reduced:
            clock, data = sources[f"vclock_{line.name}"], sources[f"vdata_{line.name}"]
            faults += clock_faults(f"line {line.name}", clock, data)
            if kit.driver(line.driver).gate and changes(data):
                faults.append(f"line {line.name}: the enable of a clock gate changes")
            edges.append(changes(clock)[-1][0])
        receivers = [(line.name, line.receiver)] + [(branch.name, branch.receiver) for branch in net.branches_of(line.name)]
        for name, cell in receivers:
            transparent = kit.receiver(cell).transparent_clock
            closed = 0 if transparent is None else 1 - transparent if net.latch == "closed" else transparent
            last_time, last_level = sources[f"vlatch_{name}"][-1]
            if last_level != closed or not last_time < plan.first_switch_ps:
                faults.append(f"receiver {name}: its clock settles at {last_level:g} at {last_time:g} ps, "
                              f"and the first switching is at {plan.first_switch_ps:g} ps")
    if min(edges) < plan.first_switch_ps:
        faults.append(f"a clock edge at {min(edges):g} ps comes before the first switching "
                      f"at {plan.first_switch_ps:g} ps")
    stop = float(TRANSIENT.search(text).group(1))
    if stop < max(edges) + plan.settle_ps:
        faults.append(f"the run stops at {stop:g} ps, within a settling window of the last clock edge "
                      f"at {max(edges):g} ps")
    supply = sources["vsupply"]
    if {level for _, level in supply} != {1.0} or supply[-1][0] != stop:
        faults.append(f"the supply {supply} does not hold VDD up to the stop at {stop:g} ps")
    if supply[-1][0] - spice.GUARD_SHARE * spice.MAX_STEP_PS <= plan.stop_ps:
        faults.append(f"the supply's guard before {supply[-1][0]:g} ps does not come after the last measurement "
                      f"at {plan.stop_ps:g} ps")
    return faults


def shift_sets(net):
    found = [None]
    for line in net.lines:
        early, late = line.window()
        if early < late:
            found += [{line.name: early}, {line.name: late}]
    return found


def every_deck_fault(net, chosen, table):
    faults = []
    pin_ff = {branch.name: table.pin(branch.receiver).average_ff for branch in net.branches}
    for form in ("full", "reduced"):
        circuit = nets.build(net, form, pin_ff=pin_ff)
        for scenario in nets.scenarios(net):
            for shifts in shift_sets(net):
                text, _, _, plan = spice.coupled_net_deck(circuit, scenario, chosen, table, shifts=shifts)
                faults += [f"slew {net.clock_slew_ps:g} ps, {form}, {scenario.name}, shifts {shifts}: {fault}"
                           for fault in timeline_faults(text, circuit, plan)]
    return faults


def test_kit_slew_index_rises_and_ends_at_the_slow_development_net():
    slews = kit_slews()
    assert len(slews) > 1 and slews[0] > 0 and all(late > early for early, late in zip(slews, slews[1:]))
    assert max(net.clock_slew_ps for net in nets.read_net_set(CASES / "nets_development.toml")) == slews[-1]


def test_slew_nets_hold_every_driver_and_receiver():
    found = nets.read_net_set(SLEWS)
    assert {line.driver for net in found for line in net.lines} == set(kit.DRIVERS)
    receivers = {line.receiver for net in found for line in net.lines}
    assert receivers | {branch.receiver for net in found for branch in net.branches} == set(kit.RECEIVERS)


@pytest.mark.parametrize("name", [net.name for net in nets.read_net_set(SLEWS)])
def test_every_deck_timeline_fits_each_slew_of_the_kit(setting, made_up_table, name):
    net = next(net for net in nets.read_net_set(SLEWS) if net.name == name)
    faults = []
    for slew in kit_slews():
        faults += every_deck_fault(dataclasses.replace(net, clock_slew_ps=slew), setting, made_up_table)
    assert faults == []


def test_slow_development_net_timeline(setting, made_up_table):
    net = next(net for net in nets.read_net_set(CASES / "nets_development.toml") if net.name == "m4_l60_slow")
    assert every_deck_fault(net, setting, made_up_table) == []
    plan = spice.timing(net, made_up_table)
    assert plan.ramp_ps == 400.0
    # The first pulse, not the settling window, sets the first switching.
    pulse = spice.first_fall_ps(400.0) + 400.0 + spice.SETTLED_PS
    assert plan.first_switch_ps == pulse > spice.FIRST_EDGE_PS + plan.settle_ps
    text = spice.coupled_net_deck(nets.build(net, "full"), nets.scenarios(net)[0], setting, made_up_table)[0]
    clock, faults = deck_sources(text)["vclock_victim"]
    assert faults == []
    assert clock == [(0, 0), (20, 0), (420, 1), (470, 1), (870, 0), (920, 0), (1320, 1)]


@pytest.mark.parametrize("ramp, fall", [(25.0, 120.0), (50.0, 120.0), (51.0, 121.0), (400.0, 470.0)])
def test_first_pulse_keeps_its_half_period_until_the_ramp_leaves_less_than_the_settled_time_high(ramp, fall):
    assert spice.first_fall_ps(ramp) == fall


def test_first_switching_follows_the_settling_window_at_a_fast_clock_and_the_first_pulse_at_a_slow_one(made_up_table):
    net = nets.read_net_set(SLEWS)[0]
    fast = spice.timing(dataclasses.replace(net, clock_slew_ps=20.0), made_up_table)
    slow = spice.timing(dataclasses.replace(net, clock_slew_ps=320.0), made_up_table)
    fast_pulse = spice.first_fall_ps(25.0) + 25.0 + spice.SETTLED_PS
    slow_pulse = spice.first_fall_ps(400.0) + 400.0 + spice.SETTLED_PS
    assert fast.first_switch_ps == spice.FIRST_EDGE_PS + fast.settle_ps > fast_pulse
    assert slow.first_switch_ps == slow_pulse > spice.FIRST_EDGE_PS + slow.settle_ps


# A clock whose first pulse holds each level for exactly SETTLED_PS, and data
# that changes SETTLED_PS after the clock settles high, as the pulse falls.
GOOD_CLOCK = [(0, 0), (20.0, 0), (45.0, 1), (95.0, 1), (120.0, 0), (170.0, 0), (195.0, 1)]
GOOD_DATA = [(0, 0), (95.0, 0), (105.0, 1)]


def test_deck_check_passes_a_pulse_held_the_settled_time():
    assert clock_faults("line", GOOD_CLOCK, GOOD_DATA) == []


@pytest.mark.parametrize("clock, data, fault", [
    (GOOD_CLOCK[:3] + [(94.0, 1), (119.0, 0)] + GOOD_CLOCK[5:], [(0, 0), (94.0, 0), (104.0, 1)], "holds 1 for 49 ps"),
    (GOOD_CLOCK[:5] + [(169.0, 0), (194.0, 1)], GOOD_DATA, "holds 0 for 49 ps"),
    (GOOD_CLOCK, [(0, 0), (94.0, 0), (104.0, 1)], "changes at 94 ps, while the clock is not settled high"),
    (GOOD_CLOCK, [(0, 0), (96.0, 0), (106.0, 1)], "changes at 96 ps, while the clock is not settled high"),
    (GOOD_CLOCK, [(0, 0), (95.0, 0), (121.0, 1)], "settles at 121 ps, less than 50 ps before a rising clock"),
    (GOOD_CLOCK, [(0, 0), (30.0, 0), (40.0, 1)], "changes during a rising clock"),
])
def test_deck_check_finds_a_pulse_or_data_a_ps_short_of_the_settled_time(clock, data, fault):
    assert any(fault in found for found in clock_faults("line", clock, data))


# CELL FILES UNDER SIGNOFF

def signoff_setting(setting, tmp_path, text):
    netlist = tmp_path / "signoff_cells.sp"
    netlist.write_text(text)
    return dataclasses.replace(setting, signoff_netlist=netlist)


def test_signoff_netlist_serves_the_cell_it_defines(setting, tmp_path):
    chosen = signoff_setting(setting, tmp_path, f".subckt {DRIVER} VSS VDD CLK D QN\n.ends\n")
    files = spice.cell_files([DRIVER, "DHLx1_ASAP7_75t_R"], chosen)
    assert files[0] == chosen.signoff_netlist
    assert [path.name for path in files[1:]] == ["DHLx1_ASAP7_75t_R.sp"]


def test_deck_without_a_cell_of_signoff_takes_our_own(setting, tmp_path):
    chosen = signoff_setting(setting, tmp_path, f".subckt {DRIVER} VSS VDD CLK D QN\n.ends\n")
    files = spice.cell_files(["DHLx1_ASAP7_75t_R"], chosen)
    assert [path.name for path in files] == ["DHLx1_ASAP7_75t_R.sp"]


def test_missing_signoff_netlist_is_refused(setting, tmp_path):
    chosen = dataclasses.replace(setting, signoff_netlist=tmp_path / "absent.sp")
    with pytest.raises(spice.SpiceError, match="does not exist"):
        spice.cell_files(["DHLx1_ASAP7_75t_R"], chosen)


def test_bench_whose_nets_use_no_cell_of_signoff_is_refused(setting, tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "signoff_cells.sp"
    netlist.write_text(".subckt nokit_cell A Y\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(setting.header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VDD", f"{setting.vdd:g}")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    status = cli.main(["bench", "glitch", "--nets", str(CASES / "nets_proof.toml"), "--net", "m4_l145_icg"])
    assert status == 1
    assert "SIGNOFF_NETLIST defines none of the cells its nets use" in capsys.readouterr().err
    assert not (tmp_path / "signoff" / "runs").exists()


# PROGRESS LINES

def result_of(seconds):
    return spice.RunResult, (Path("run"), {}, {}, seconds)


@pytest.mark.parametrize("workers", [1, 2])
def test_every_finished_run_prints_its_count_name_and_cpu_seconds(capsys, workers):
    jobs = [result_of(1.5), result_of(2.25), result_of(0.5)]
    results = spice.run_parallel(jobs, workers, ["first", "second", "third"], "round 1, ")
    assert [result.cpu_seconds for result in results] == [1.5, 2.25, 0.5]
    lines = capsys.readouterr().err.splitlines()
    assert sorted(line.split(" ", 3)[3] for line in lines) == [
        "first: 1.5 s CPU", "second: 2.2 s CPU", "third: 0.5 s CPU"]
    assert [line.split(" ", 3)[2] for line in lines] == ["1/3", "2/3", "3/3"]
    assert all(line.startswith("round 1, ") for line in lines)


def test_runs_without_names_print_nothing(capsys):
    spice.run_parallel([result_of(1.0), result_of(2.0)], 2)
    assert capsys.readouterr().err == ""


@pytest.mark.parametrize("workers", [1, 2])
def test_a_failed_run_raises_with_its_deck(tmp_path, workers):
    missing = tmp_path / "never_run" / "waveforms.txt"
    jobs = [result_of(1.0), (spice.read_waveforms, (missing, ["v(out)"]))]
    with pytest.raises(spice.SpiceError, match="never_run"):
        spice.run_parallel(jobs, workers, ["good", "bad"])


@pytest.mark.parametrize("workers", [1, 2])
def test_a_kept_failure_stands_in_its_result_and_the_other_runs_go_on(tmp_path, capsys, workers):
    missing = tmp_path / "never_run" / "waveforms.txt"
    jobs = [result_of(1.0), (spice.read_waveforms, (missing, ["v(out)"])), result_of(2.0)]
    results = spice.run_parallel(jobs, workers, ["good", "bad", "last"], "round 1, ", keep_failures=True)
    assert [result.cpu_seconds for result in (results[0], results[2])] == [1.0, 2.0]
    assert results[1] == spice.FailedRun(f"waveform file {missing} is missing")
    lines = capsys.readouterr().err.splitlines()
    assert sorted(line.split(" ", 3)[3] for line in lines) == [
        f"bad: failed: waveform file {missing} is missing", "good: 1.0 s CPU", "last: 2.0 s CPU"]
    assert [line.split(" ", 3)[2] for line in lines] == ["1/3", "2/3", "3/3"]


@pytest.mark.parametrize("workers", [1, 2])
def test_an_error_other_than_a_run_failure_still_raises_when_failures_are_kept(workers):
    jobs = [result_of(1.0), (int, ("not a number",))]
    with pytest.raises(ValueError, match="not a number"):
        spice.run_parallel(jobs, workers, keep_failures=True)


# RUN END

def test_supply_holds_vdd_with_a_guard_before_the_end():
    assert spice.supply(7682.0, 2.0, "net") == "0p {vdd} 7681p {vdd} 7682p {vdd}"
    assert spice.supply(100.5, 0.5, "net") == "0p {vdd} 100.25p {vdd} 100.5p {vdd}"


def test_supply_of_a_run_too_short_for_its_guard_raises():
    with pytest.raises(spice.SpiceError, match="net, supply: the segment from 0 to 1 ps is too short"):
        spice.supply(1.0, 2.0, "net")


# NEWTON TOLERANCE

# The longest development net runs some 1850 steps of 2 ps without a break
# before its end, where a run at the decks' tolerance stopped with
# 'Timestep too small' before the guard points.
TOLERANCE_NET = "m6_l600_vbr"
TOLERANCE_SCENARIO = "glitch_high_fall"


def longest_net_job(abstol=None):
    net = next(net for net in nets.read_net_set(CASES / "nets_development.toml") if net.name == TOLERANCE_NET)
    scenario = next(scenario for scenario in nets.scenarios(net) if scenario.name == TOLERANCE_SCENARIO)
    return proof.Job(net, nets.PREDICTION, scenario, abstol_a=abstol)


def test_longest_development_net_runs_to_its_end(setting, cell_table):
    job = longest_net_job()
    runner = proof.Runner(setting, cell_table, 1)
    runner.run([job])
    assert list(runner.failures.values()) == []
    assert runner.record(job)["peak_v"] > 0
