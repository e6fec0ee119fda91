import numpy as np
import pytest

from idle_aggressor import align, measure
from idle_aggressor.align import AlignmentError

PS = 1e-12
GRID = np.arange(801) * align.GRID_PS * PS
QUIET = np.zeros_like(GRID)


def triangle(height_v, base_ps, apex_ps):
    return height_v * np.clip(1 - np.abs(GRID / PS - apex_ps) / (base_ps / 2), 0, None)


# A is run at shift 0 with its apex at 100 ps, so it peaks at 100 + shift.
# B is run at shift 10 with its apex at 150 ps, so it peaks at 140 + shift.
PULSE_A = (0.0, triangle(0.060, 40, 100))
PULSE_B = (10.0, triangle(0.030, 80, 150))
FALLING_B = (10.0, -PULSE_B[1])


# GLITCH SEARCH

def test_glitch_search_brings_same_direction_peaks_together():
    # Of the five points a window, only a = 20 and b = -20 put both apexes at 120 ps
    windows = {"a": (0.0, 40.0), "b": (-34.0, -6.0)}
    shifts, peak = align.glitch_search(GRID, QUIET, {"a": PULSE_A, "b": PULSE_B}, windows, count=5)
    assert shifts == pytest.approx({"a": 20.0, "b": -20.0})
    assert peak == pytest.approx(0.090, abs=1e-9)


def test_glitch_search_with_names_swapped_gives_mirrored_answer():
    windows = {"a": (-34.0, -6.0), "b": (0.0, 40.0)}
    shifts, peak = align.glitch_search(GRID, QUIET, {"a": PULSE_B, "b": PULSE_A}, windows, count=5)
    assert shifts == pytest.approx({"a": -20.0, "b": 20.0})
    assert peak == pytest.approx(0.090, abs=1e-9)


def test_glitch_search_keeps_opposite_glitches_apart():
    # Signed, the best puts B's apex at 142 ps, 42 ps from A's at 100 ps and
    # so past B's half base: nothing of B is left under A's peak.
    windows = {"a": (0.0, 40.0), "b": (-30.0, 2.0)}
    signed_shifts, signed_peak = align.glitch_search(GRID, QUIET, {"a": PULSE_A, "b": FALLING_B}, windows, count=5)
    assert signed_shifts == pytest.approx({"a": 0.0, "b": 2.0})
    assert signed_peak == pytest.approx(0.060, abs=1e-9)

    magnitudes = {name: (shift, np.abs(response)) for name, (shift, response) in
                  {"a": PULSE_A, "b": FALLING_B}.items()}
    magnitude_shifts, magnitude_peak = align.glitch_search(GRID, QUIET, magnitudes, windows, count=5)
    assert magnitude_shifts == pytest.approx({"a": 10.0, "b": -30.0})
    assert magnitude_peak == pytest.approx(0.090, abs=1e-9)
    assert signed_shifts != magnitude_shifts
    assert signed_peak != pytest.approx(magnitude_peak)


@pytest.mark.parametrize("window, end", [((-40.0, -21.0), -21.0), ((-19.0, 0.0), -19.0)])
def test_glitch_search_stops_at_window_end_short_of_best(window, end):
    # A's zero-width window puts its apex at 120 ps; B's apex, one
    # picosecond short of it, adds 30 mV times 39/40.
    windows = {"a": (20.0, 20.0), "b": window}
    shifts, peak = align.glitch_search(GRID, QUIET, {"a": PULSE_A, "b": PULSE_B}, windows, count=5)
    assert shifts == pytest.approx({"a": 20.0, "b": end})
    assert peak == pytest.approx(0.060 + 0.030 * 39 / 40, abs=1e-9)
    for name, (early, late) in windows.items():
        assert early <= shifts[name] <= late


def test_glitch_search_keeps_first_of_a_tie():
    # A flat top makes every shift of a lone pulse peak at exactly 60 mV
    flat_top = (0.0, 0.060 * np.clip(2 * (1 - np.abs(GRID / PS - 100) / 20), 0, 1))
    shifts, peak = align.glitch_search(GRID, QUIET, {"a": flat_top}, {"a": (0.0, 40.0)}, count=5)
    assert shifts == {"a": 0.0}
    assert peak == 0.060


def glitch_inputs(**changes):
    inputs = {"time": GRID, "baseline": QUIET, "responses": {"a": PULSE_A, "b": PULSE_B},
              "windows": {"a": (0.0, 40.0), "b": (-34.0, -6.0)}}
    inputs.update(changes)
    return inputs


WITH_NAN = PULSE_A[1].copy()
WITH_NAN[400] = np.nan
GARBLED = {
    "time not rising": (glitch_inputs(time=np.concatenate([GRID[:400], GRID[399:800]])), "rise strictly"),
    "nan in a response": (glitch_inputs(responses={"a": (0.0, WITH_NAN), "b": PULSE_B}), "line a"),
    "response of another length": (glitch_inputs(responses={"a": (0.0, PULSE_A[1][:-1]), "b": PULSE_B}), "line a"),
    "line with no window": (glitch_inputs(windows={"a": (0.0, 40.0)}), "no window for b"),
    "backwards window": (glitch_inputs(windows={"a": (40.0, 0.0), "b": (-34.0, -6.0)}), "runs backwards"),
    "no responses": (glitch_inputs(responses={}), "no switching aggressor"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_glitch_search_rejects_garbled_input(case):
    inputs, message = GARBLED[case]
    with pytest.raises(AlignmentError, match=message):
        align.glitch_search(**inputs)


# SHIFTED RESPONSE

def test_shifted_response_off_the_grid_and_in_the_last_interval():
    # A ramp of 1 mV a ps on a 0.5 ps grid, moved later by 0.3 ps
    time = np.arange(0.0, 10.25, 0.5) * 1e-12
    ramp = np.arange(len(time)) * 0.5e-3
    moved = align.shifted(time, ramp, 0.3)
    assert moved[3] == pytest.approx(1.2e-3)
    assert moved[-1] == pytest.approx(9.7e-3)
    assert moved[0] == pytest.approx(0.0)
    # moved earlier, the last sample holds the run's end value
    assert align.shifted(time, ramp, -0.3)[-1] == pytest.approx(ramp[-1])
    assert align.shifted(time, ramp, -0.3)[-2] == pytest.approx(9.8e-3)


# PEAK ALIGNMENT

@pytest.mark.parametrize("a_window, expected", [((0.0, 40.0), {"a": 20.0, "b": -20.0}),
                                                ((0.0, 10.0), {"a": 10.0, "b": -27.5})])
def test_peak_aligned_meets_peaks_and_clamps_to_window(a_window, expected):
    windows = {"a": a_window, "b": (-34.0, -6.0)}
    assert align.peak_aligned(GRID, {"a": PULSE_A, "b": FALLING_B}, windows) == pytest.approx(expected)


# WORST DELAY

EARLY = ({"a": 0.0}, 90 * PS)
LATE = ({"a": 10.0}, 110 * PS)


@pytest.mark.parametrize("evaluated", [[EARLY, LATE], [LATE, EARLY]])
def test_worst_takes_largest_late_and_smallest_early(evaluated):
    assert align.worst(evaluated, "late") == LATE
    assert align.worst(evaluated, "early") == EARLY


@pytest.mark.parametrize("sense", ["early", "late"])
def test_worst_keeps_first_of_a_tie(sense):
    first, second = ({"a": 0.0}, 100 * PS), ({"a": 10.0}, 100 * PS)
    assert align.worst([first, second], sense)[0] == {"a": 0.0}
    assert align.worst([second, first], sense)[0] == {"a": 10.0}


@pytest.mark.parametrize("evaluated, sense", [
    ([], "late"),
    ([EARLY, ({"a": 5.0}, float("nan"))], "late"),
    ([EARLY, ({"a": 5.0}, float("inf"))], "early"),
    ([EARLY, LATE], "middle"),
])
def test_worst_rejects_empty_non_finite_and_bad_sense(evaluated, sense):
    with pytest.raises(AlignmentError):
        align.worst(evaluated, sense)


# REFERENCE GRID

def test_reference_grid_at_limit_holds_both_ends():
    width = (align.MAX_REFERENCE_ALIGNMENTS - 1) * align.REFERENCE_SPACING_PS
    grid = align.reference_grid({"a": (10.0, 10.0 + width)})
    assert len(grid) == align.MAX_REFERENCE_ALIGNMENTS
    assert grid[0] == {"a": 10.0}
    assert grid[-1] == {"a": 10.0 + width}
    assert np.diff([shifts["a"] for shifts in grid]) == pytest.approx(align.REFERENCE_SPACING_PS)


def test_reference_grid_one_spacing_past_limit_raises():
    width = align.MAX_REFERENCE_ALIGNMENTS * align.REFERENCE_SPACING_PS
    with pytest.raises(AlignmentError, match="narrow a window"):
        align.reference_grid({"a": (10.0, 10.0 + width)})


def test_reference_grid_rejects_backwards_window():
    with pytest.raises(AlignmentError):
        align.reference_grid({"a": (70.0, 10.0)})


# REFERENCE SPACING

SPACING_WINDOWS = {"a": (0.0, 10.0), "b": (0.0, 10.0)}


def spaced_delays(line, step_ps):
    # Delays near 20 ps take the 2 ps floor of the delay bound, so a quarter
    # of it is 0.5 ps between neighbouring shifts.
    return [(shifts, (20.0 + step_ps * shifts[line] / align.REFERENCE_SPACING_PS) * PS)
            for shifts in align.reference_grid(SPACING_WINDOWS)]


@pytest.mark.parametrize("line", ["a", "b"])
@pytest.mark.parametrize("direction", [1, -1])
def test_check_spacing_passes_just_under_quarter_bound(line, direction):
    assert measure.delay_bound_s(22 * PS) == pytest.approx(2 * PS)
    share = align.check_spacing(spaced_delays(line, direction * 0.49), SPACING_WINDOWS, "late")
    assert share == pytest.approx(0.245, rel=1e-6)


@pytest.mark.parametrize("line", ["a", "b"])
@pytest.mark.parametrize("direction", [1, -1])
def test_check_spacing_raises_just_over_quarter_bound(line, direction):
    with pytest.raises(AlignmentError, match=f"of line {line}"):
        align.check_spacing(spaced_delays(line, direction * 0.51), SPACING_WINDOWS, "early")


@pytest.mark.parametrize("jump_at", [2.5, 10.0], ids=["first pair", "last pair"])
def test_check_spacing_raises_on_one_jump(jump_at):
    evaluated = [(shifts, (20.0 + (0.51 if shifts["a"] >= jump_at else 0.0)) * PS)
                 for shifts in align.reference_grid(SPACING_WINDOWS)]
    with pytest.raises(AlignmentError, match=f"and {jump_at:g} ps of line a"):
        align.check_spacing(evaluated, SPACING_WINDOWS, "late")


@pytest.mark.parametrize("evaluated", [
    [],
    [({"a": 0.0, "b": 0.0}, 20 * PS), ({"a": 10.0, "b": 10.0}, 40 * PS)],
], ids=["nothing evaluated", "diagonal only"])
def test_check_spacing_rejects_grid_without_neighbours(evaluated):
    with pytest.raises(AlignmentError):
        align.check_spacing(evaluated, SPACING_WINDOWS, "late")


# REFINEMENT

def test_refinements_stay_in_window_and_skip_best():
    windows = {"a": (0.0, 10.0), "b": (0.0, 10.0), "c": (4.0, 4.0)}
    best = {"a": 10.0, "b": 5.0, "c": 4.0}
    found = align.refinements(best, windows, {"a": 2.5, "b": 2.5, "c": 1.0})
    assert found == [{"a": 7.5, "b": 5.0, "c": 4.0},
                     {"a": 10.0, "b": 2.5, "c": 4.0},
                     {"a": 10.0, "b": 7.5, "c": 4.0}]
    assert len({align.frozen(shifts) for shifts in found}) == len(found)


def test_refinements_clamp_a_step_wider_than_window():
    found = align.refinements({"a": 9.0}, {"a": (0.0, 10.0)}, {"a": 20.0})
    assert found == [{"a": 0.0}, {"a": 10.0}]


@pytest.mark.parametrize("responses, windows", [({}, {}), ({"a": PULSE_A}, {"b": (0.0, 1.0)})])
def test_peak_aligned_refuses_no_responses_and_a_line_without_window(responses, windows):
    with pytest.raises(align.AlignmentError):
        align.peak_aligned(GRID, responses, windows)
