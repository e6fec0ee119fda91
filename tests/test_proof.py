import pytest

from idle_aggressor import measure, proof, spice

VDD = 0.7
STEP = spice.MAX_STEP_PS


SCENARIOS = {
    "glitch_high_fall": ("glitch", (), ""),
    "glitch_low_rise": ("glitch", (), ""),
    "delay_rise_quiet": ("delay", ("late", "early"), ""),
    "delay_rise_same": ("delay", ("early",), "delay_rise_quiet"),
    "delay_rise_opposite": ("delay", ("late",), "delay_rise_quiet"),
}


def record(form, scenario, **figures):
    kind, senses, baseline = SCENARIOS[scenario]
    return dict(
        net="net", form=form, scenario=scenario, kind=kind, senses=senses, baseline=baseline,
        max_step_ps=STEP, cpu_s=1.0, **figures,
    )


def delay(early_ps, late_ps):
    return {"delay_early_s": early_ps * 1e-12, "delay_late_s": late_ps * 1e-12}


@pytest.fixture
def delay_rows():
    records = [
        record("full", "delay_rise_quiet", **delay(100, 101)),
        record("reference", "delay_rise_quiet", **delay(100, 102)),
        record("full", "delay_rise_opposite", **delay(90, 150)),
        record("reference", "delay_rise_opposite", **delay(90, 160)),
        record("full", "delay_rise_same", **delay(70, 70)),
        record("reference", "delay_rise_same", **delay(72, 72)),
    ]
    return {(row["scenario"], row["sense"]): row for row in proof.compare(records, VDD)}


# COMPARISON

def test_glitch_error_compares_prediction_with_reference():
    records = [
        record("full", "glitch_high_fall", peak_v=0.200, width_s=1e-10, overshoot_v=0.0),
        record("reference", "glitch_high_fall", peak_v=0.193, width_s=1e-10, overshoot_v=0.0),
    ]
    (row,) = proof.compare(records, VDD)
    # 7 mV of 700 mV
    assert row["glitch_error_pct_vdd"] == pytest.approx(1.0)


def test_opposite_push_out_uses_the_late_quiet_delay(delay_rows):
    row = delay_rows[("delay_rise_opposite", "late")]
    # full 150 - 101 = 49 ps, reference 160 - 102 = 58 ps; allowed max(5.8, 2) ps
    assert row["predicted_pushout_s"] == pytest.approx(49e-12)
    assert row["reference_pushout_s"] == pytest.approx(58e-12)
    assert row["pushout_error_ratio"] == pytest.approx(9 / 5.8)


def test_same_direction_speed_up_uses_the_early_quiet_delay(delay_rows):
    row = delay_rows[("delay_rise_same", "early")]
    # full 70 - 100 = -30 ps, reference 72 - 100 = -28 ps; allowed max(2.8, 2) ps
    assert row["predicted_pushout_s"] == pytest.approx(-30e-12)
    assert row["pushout_error_ratio"] == pytest.approx(2 / 2.8)


def test_quiet_delay_is_compared_in_both_senses(delay_rows):
    # late: |101 - 102| over the 5.1 ps share
    assert delay_rows[("delay_rise_quiet", "late")]["delay_error_ratio"] == pytest.approx(1 / 5.1)
    assert delay_rows[("delay_rise_quiet", "early")]["delay_error_ratio"] == pytest.approx(0.0)
    assert "pushout_error_ratio" not in delay_rows[("delay_rise_quiet", "late")]


def test_second_step_runs_are_not_compared():
    records = [
        record("full", "glitch_high_fall", peak_v=0.2, width_s=1e-10, overshoot_v=0.0),
        record("reference", "glitch_high_fall", peak_v=0.2, width_s=1e-10, overshoot_v=0.0),
        dict(record("full", "glitch_high_fall", peak_v=0.1, width_s=1e-10, overshoot_v=0.0), max_step_ps=0.5),
    ]
    assert len(proof.compare(records, VDD)) == 1


def test_missing_reference_run_raises():
    with pytest.raises(measure.MeasureError, match="no reference run"):
        proof.compare([record("full", "glitch_low_rise", peak_v=0.1, width_s=1e-10, overshoot_v=0.0)], VDD)


# MISSES

LIMITS = {"glitch_error_pct_vdd": 3.0, "delay_error_ratio": 1.0}


def test_figure_at_its_bound_is_no_miss():
    assert proof.misses([{"glitch_error_pct_vdd": 3.0}], LIMITS) == []


def test_figure_just_past_its_bound_is_a_miss():
    row = {"glitch_error_pct_vdd": 3.0001}
    assert proof.misses([row], LIMITS) == [(row, "glitch_error_pct_vdd")]


def test_each_figure_of_a_row_is_judged():
    row = {"delay_error_ratio": 1.01, "glitch_error_pct_vdd": 0.1}
    assert proof.misses([row], LIMITS) == [(row, "delay_error_ratio")]
