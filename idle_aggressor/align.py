import itertools
import math

import numpy as np

from . import measure

# GLITCH SEARCH

# Shifts tried in each window, so one window costs 41 evaluations of the
# signed sum and two cost 1681.
SEARCH_POINTS = 41
# Spacing of the common time grid of the single-aggressor excursions.
GRID_PS = 0.5

# DELAY SEARCH

# Shifts sampled in each window (its ends and middle), then steps of refinement
# around the worst, each trying one step either side in every window and
# halving the step.
DELAY_SAMPLES = 3
REFINE_STEPS = 2

# The reference's own shifts lie this far apart across each window. Between
# neighbouring shifts the reference stage delay must move by less than a
# quarter of the delay bound, which every run checks.
REFERENCE_SPACING_PS = 2.5
SPACING_SHARE = 0.25
# Reference alignments of one delay scenario, all windows together.
MAX_REFERENCE_ALIGNMENTS = 25


class AlignmentError(Exception):
    pass


def check_windows(windows):
    if not windows:
        raise AlignmentError("no window to align in")
    for name, (early, late) in windows.items():
        if not (math.isfinite(early) and math.isfinite(late) and early <= late):
            raise AlignmentError(f"line {name}: window {early:g} to {late:g} ps runs backwards or is not finite")
    return windows


def window_points(window, count):
    early, late = window
    if count < 1:
        raise AlignmentError(f"a window needs at least one point, not {count}")
    if late == early or count == 1:
        return [float(early)]
    return [float(value) for value in np.linspace(early, late, count)]


def combinations(choices):
    # Every choice of one value a line, as dicts in a fixed order.
    names = sorted(choices)
    return [dict(zip(names, values)) for values in itertools.product(*[choices[name] for name in names])]


def frozen(shifts):
    return tuple(sorted((name, round(float(value), 6)) for name, value in shifts.items()))


# GLITCH

def check_traces(time, baseline, responses, windows):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise AlignmentError("the common time grid must rise strictly and hold two points or more")
    for name, value in [("quiet run", baseline)] + [(f"line {name}", response) for name, (_, response) in responses.items()]:
        value = np.asarray(value, dtype=float)
        if value.shape != time.shape or not np.all(np.isfinite(value)):
            raise AlignmentError(f"the excursion of the {name} must be finite and sampled on the common grid")
    if not responses:
        raise AlignmentError("no switching aggressor to align")
    missing = sorted(set(responses) - set(windows))
    if missing:
        raise AlignmentError(f"no window for {', '.join(missing)}")
    check_windows(windows)
    return time


def shifted(time, response, by_ps):
    # The response of a run moved later by by_ps, holding its end values.
    return np.interp(time - by_ps * 1e-12, time, response)


def glitch_search(time, baseline, responses, windows, count=SEARCH_POINTS):
    """Shifts inside the windows that maximise the peak of the quiet excursion
    plus the signed single-aggressor responses, each given as (its run's shift
    in ps, its excursion less the quiet one)."""
    time = check_traces(time, baseline, responses, windows)
    names = sorted(responses)
    candidates = {name: window_points(windows[name], count) for name in names}
    moved = {}
    for name in names:
        run_shift, response = responses[name]
        response = np.asarray(response, dtype=float)
        moved[name] = [shifted(time, response, shift - run_shift) for shift in candidates[name]]
    best = None
    for indices in itertools.product(*[range(len(candidates[name])) for name in names]):
        total = np.asarray(baseline, dtype=float) + sum(moved[name][index] for name, index in zip(names, indices))
        peak = float(total.max())
        if best is None or peak > best[0]:
            best = (peak, indices)
    peak, indices = best
    return {name: candidates[name][index] for name, index in zip(names, indices)}, peak


def peak_aligned(time, responses, windows):
    # The shifts that bring every response's largest excursion to one instant,
    # as near the middle of the windows as they allow.
    time = np.asarray(time, dtype=float)
    if not responses:
        raise AlignmentError("no switching aggressor to align")
    missing = sorted(set(responses) - set(windows))
    if missing:
        raise AlignmentError(f"no window for {', '.join(missing)}")
    instants = {}
    for name, (run_shift, response) in responses.items():
        peak_s = float(time[int(np.argmax(np.abs(np.asarray(response, dtype=float))))])
        instants[name] = peak_s * 1e12 - run_shift
    target = np.mean([instants[name] + sum(windows[name]) / 2 for name in responses])
    return {name: float(min(max(target - instants[name], windows[name][0]), windows[name][1])) for name in responses}


# DELAY

def objective(sense):
    # The worst alignment slows the victim most in the late sense and speeds
    # it most in the early sense.
    if sense == "late":
        return max
    if sense == "early":
        return min
    raise AlignmentError(f"sense is early or late, not {sense!r}")


def worst(evaluated, sense):
    """The (shifts, delay) pair of the worst delay in the sense; the first one
    given wins a tie."""
    if not evaluated:
        raise AlignmentError(f"no delays to take the {sense} worst of")
    pick = objective(sense)
    for shifts, delay in evaluated:
        if not math.isfinite(delay):
            raise AlignmentError(f"the delay at shifts {shifts} is not finite")
    target = pick(delay for _, delay in evaluated)
    return next((shifts, delay) for shifts, delay in evaluated if delay == target)


def delay_samples(windows, count=DELAY_SAMPLES):
    check_windows(windows)
    return combinations({name: window_points(window, count) for name, window in windows.items()})


def first_steps(windows, count=DELAY_SAMPLES):
    return {name: (late - early) / (count - 1) / 2 for name, (early, late) in windows.items()}


def refinements(best, windows, steps):
    # One step either side of the best in each window, kept inside it.
    found = []
    for name in sorted(windows):
        early, late = windows[name]
        for sign in (-1, 1):
            value = min(max(best[name] + sign * steps[name], early), late)
            candidate = dict(best, **{name: value})
            if frozen(candidate) != frozen(best) and frozen(candidate) not in {frozen(item) for item in found}:
                found.append(candidate)
    return found


def reference_grid(windows, spacing=REFERENCE_SPACING_PS, limit=MAX_REFERENCE_ALIGNMENTS):
    choices = {}
    for name, (early, late) in check_windows(windows).items():
        count = max(1, math.ceil((late - early) / spacing - 1e-9) + 1)
        choices[name] = window_points((early, late), count)
    total = math.prod(len(values) for values in choices.values())
    if total > limit:
        raise AlignmentError(f"the reference needs {total} alignments at {spacing:g} ps spacing over the windows "
                             f"{windows}, more than {limit}; narrow a window")
    return combinations(choices)


def check_spacing(evaluated, windows, sense):
    """Neighbouring shifts of the reference grid must move the stage delay by
    less than a quarter of the delay bound; evaluated holds (shifts, delay in s)."""
    delays = {frozen(shifts): delay for shifts, delay in evaluated}
    worst_share, compared = 0.0, 0
    for name in sorted(check_windows(windows)):
        values = sorted({dict(key)[name] for key in delays})
        for key, delay in delays.items():
            position = dict(key)
            index = values.index(position[name])
            if index + 1 == len(values):
                continue
            neighbour = frozen(dict(position, **{name: values[index + 1]}))
            if neighbour not in delays:
                continue
            other = delays[neighbour]
            bound = min(measure.delay_bound_s(delay), measure.delay_bound_s(other))
            share = abs(other - delay) / bound
            worst_share, compared = max(worst_share, share), compared + 1
            if not share < SPACING_SHARE:
                raise AlignmentError(
                    f"the {sense} stage delay moves by {abs(other - delay) * 1e12:.3g} ps between shifts "
                    f"{position[name]:g} and {values[index + 1]:g} ps of line {name}, {share:.2f} of the delay bound, "
                    f"and the reference spacing must keep it under {SPACING_SHARE:g}")
    if not compared:
        raise AlignmentError(f"the {sense} reference grid holds no neighbouring shifts to compare")
    return worst_share
