import bisect
import math
import numbers
from collections.abc import Mapping, Sequence
from dataclasses import dataclass

import numpy as np

# Units: seconds, ohms and farads, except the driver tables, which keep the
# grid's own slews in ps and loads in fF.

LN9 = math.log(9)

# A point this share of a grid end beyond that end is rounding, and is taken
# as the end.
RANGE_TOLERANCE = 1e-9

EDGES = ("rise", "fall")
ROW_KEYS = ("slew_ps", "resistance_ohm", "loads_ff", "t0_s", "dt_s")
MODEL_KEYS = ("cell", "edge", "grid_slews_ps", "rows")


class ModelError(Exception):
    pass


def real(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool)


def finite(value, what):
    if not real(value) or not math.isfinite(value):
        raise ModelError(f"{what} is {value!r}; it must be a finite number")
    return float(value)


def positive(value, what):
    if not finite(value, what) > 0:
        raise ModelError(f"{what} is {value!r}; it must be positive")
    return float(value)


def check_ramp(t0_s, dt_s, tau_s):
    finite(t0_s, "ramp start t0 in s")
    if finite(dt_s, "ramp duration dt in s") < 0:
        raise ModelError(f"ramp duration dt is {dt_s!r} s; it must not be negative")
    positive(tau_s, "time constant tau in s")


# RESPONSE

def level_at(offset_s, dt_s, tau_s):
    if offset_s <= 0:
        return 0.0
    if dt_s == 0:
        return -math.expm1(-offset_s / tau_s)

    # ramp still running
    if offset_s <= dt_s:
        return (offset_s + tau_s * math.expm1(-offset_s / tau_s)) / dt_s

    # ramp held at 1
    # The tail tau (exp(dt/tau) - 1) exp(-x/tau) is taken as
    # tau (1 - exp(-dt/tau)) exp((dt - x)/tau), whose exponents cannot overflow.
    share = -math.expm1(-dt_s / tau_s) * tau_s / dt_s
    return 1.0 - share * math.exp((dt_s - offset_s) / tau_s)


def response(time_s, t0_s, dt_s, tau_s):
    check_ramp(t0_s, dt_s, tau_s)
    time = np.asarray(time_s)
    if time.dtype.kind not in "iuf":
        raise ModelError(f"time {time_s!r} is not a number or an array of numbers")
    time = time.astype(float)
    if not np.all(np.isfinite(time)):
        raise ModelError(f"time {time_s!r} holds a value that is not finite")

    levels = [level_at(float(moment) - t0_s, dt_s, tau_s) for moment in time.ravel()]
    if time.ndim == 0:
        return levels[0]
    return np.array(levels).reshape(time.shape)


def crossing_s(level, t0_s, dt_s, tau_s):
    if not real(level) or not 0 < level < 1:
        raise ModelError(f"crossing level is {level!r}; it must lie strictly between 0 and 1")
    check_ramp(t0_s, dt_s, tau_s)

    # The response has passed the level by x = dt + tau (1 - ln(1 - level)).
    low = 0.0
    high = dt_s + tau_s * (1.0 - math.log1p(-level))

    # bisection to float resolution
    while True:
        middle = 0.5 * (low + high)
        if middle in (low, high):
            break
        if level_at(middle, dt_s, tau_s) < level:
            low = middle
        else:
            high = middle

    return t0_s + 0.5 * (low + high)


def delay_transition(t0_s, dt_s, tau_s):
    delay = crossing_s(0.5, t0_s, dt_s, tau_s)
    transition = crossing_s(0.9, 0.0, dt_s, tau_s) - crossing_s(0.1, 0.0, dt_s, tau_s)
    return delay, transition


# MATCHING

def match(delay_s, transition_s, resistance_ohm, load_f, what):
    positive(delay_s, f"{what}: delay in s")
    positive(transition_s, f"{what}: transition in s")
    positive(resistance_ohm, f"{what}: driver resistance in ohm")
    positive(load_f, f"{what}: load in F")
    tau = resistance_ohm * load_f

    # A step behind Rd already gives tau ln 9, the least any ramp gives.
    least = tau * LN9
    if not transition_s > least:
        raise ModelError(
            f"{what}: transition {transition_s!r} s is not above {least!r} s, the step response "
            f"of {resistance_ohm!r} ohm into {load_f!r} F, so no ramp matches it"
        )

    def transition(dt_s):
        return delay_transition(0.0, dt_s, tau)[1]

    # bracket the ramp duration
    low, high = 0.0, transition_s
    while transition(high) < transition_s:
        low, high = high, 2.0 * high

    # bisection to float resolution
    while True:
        middle = 0.5 * (low + high)
        if middle in (low, high):
            break
        if transition(middle) < transition_s:
            low = middle
        else:
            high = middle
    dt = 0.5 * (low + high)

    t0 = delay_s - crossing_s(0.5, 0.0, dt, tau)
    return t0, dt


# INTERPOLATION

def sequence(values):
    if isinstance(values, np.ndarray):
        return values.ndim == 1
    return isinstance(values, Sequence) and not isinstance(values, (str, bytes))


def check_axis(xs, ys, what):
    for name, values in (("points", xs), ("values", ys)):
        if not sequence(values):
            raise ModelError(f"{what}: the {name} {values!r} are not a sequence of numbers")
        for value in values:
            finite(value, f"{what}: one of the {name}")
    if len(xs) != len(ys):
        raise ModelError(f"{what}: {len(xs)} points but {len(ys)} values")
    if len(xs) < 2:
        raise ModelError(f"{what}: {len(xs)} points; interpolation needs at least 2")
    for before, after in zip(xs, xs[1:]):
        if not after > before:
            raise ModelError(f"{what}: the points {list(xs)!r} are not strictly increasing")


def inside(xs, x, what):
    finite(x, what)
    low, high = xs[0], xs[-1]
    if x < low - RANGE_TOLERANCE * abs(low) or x > high + RANGE_TOLERANCE * abs(high):
        raise ModelError(f"{what}: {x!r} is outside the grid, {low!r} to {high!r}")
    return float(min(max(x, low), high))


def interpolate(xs, ys, x, what):
    check_axis(xs, ys, what)
    return float(np.interp(inside(xs, x, what), xs, ys))


# DRIVER MODEL

def check_keys(data, keys, what):
    if not isinstance(data, Mapping):
        raise ModelError(f"{what} is {data!r}; it must be a mapping of {', '.join(keys)}")
    missing = [key for key in keys if key not in data]
    if missing:
        raise ModelError(f"{what} lacks {', '.join(missing)}")
    unknown = sorted(str(key) for key in data if key not in keys)
    if unknown:
        raise ModelError(f"{what} has unknown keys {', '.join(unknown)}")


@dataclass(frozen=True)
class SlewRow:
    slew_ps: float
    resistance_ohm: float
    loads_ff: tuple
    t0_s: tuple
    dt_s: tuple


@dataclass(frozen=True)
class DriverModel:
    cell: str
    edge: str
    # Every slew of the cell's grid, so that the model can tell fitted rows
    # that are neighbours on it from rows with a grid slew left out between.
    grid_slews_ps: tuple
    rows: tuple

    def __post_init__(self):
        if not isinstance(self.cell, str) or not self.cell:
            raise ModelError(f"driver model cell is {self.cell!r}; it must be a cell name")
        name = f"{self.cell} {self.edge}"
        if self.edge not in EDGES:
            raise ModelError(f"{name}: edge is {self.edge!r}; it must be 'rise' or 'fall'")
        if not isinstance(self.rows, tuple) or not all(isinstance(row, SlewRow) for row in self.rows):
            raise ModelError(f"{name}: the rows must be a tuple of SlewRow")
        if len(self.rows) < 2:
            raise ModelError(f"{name}: {len(self.rows)} slew rows; the model needs at least 2")

        slews = [positive(row.slew_ps, f"{name}: slew in ps") for row in self.rows]
        for before, after in zip(slews, slews[1:]):
            if not after > before:
                raise ModelError(f"{name}: the slews {slews!r} ps are not strictly increasing")
        if not isinstance(self.grid_slews_ps, tuple):
            raise ModelError(f"{name}: grid_slews_ps is {self.grid_slews_ps!r}; it must be a tuple")
        grid = [positive(slew, f"{name}: grid slew in ps") for slew in self.grid_slews_ps]
        if any(not after > before for before, after in zip(grid, grid[1:])):
            raise ModelError(f"{name}: the grid slews {grid!r} ps are not strictly increasing")
        strangers = [slew for slew in slews if slew not in grid]
        if strangers:
            raise ModelError(f"{name}: fitted slews {strangers!r} ps are not on the grid {grid!r}")

        for row in self.rows:
            where = f"{name} at slew {row.slew_ps!r} ps"
            positive(row.resistance_ohm, f"{where}: resistance in ohm")
            for field in ("loads_ff", "t0_s", "dt_s"):
                if not isinstance(getattr(row, field), tuple):
                    raise ModelError(f"{where}: {field} is {getattr(row, field)!r}; it must be a tuple")
            check_axis(row.loads_ff, row.t0_s, f"{where}, t0 against load")
            check_axis(row.loads_ff, row.dt_s, f"{where}, dt against load")
            for load in row.loads_ff:
                positive(load, f"{where}: load in fF")
            for dt in row.dt_s:
                if dt < 0:
                    raise ModelError(f"{where}: ramp duration dt {dt!r} s is negative")

    def at(self, slew_ps, load_ff):
        name = f"{self.cell} {self.edge}"
        slews = [row.slew_ps for row in self.rows]
        slew = inside(slews, slew_ps, f"{name}, slew in ps")

        # bracketing rows
        upper = min(bisect.bisect_right(slews, slew), len(slews) - 1)
        rows = (self.rows[upper - 1], self.rows[upper])
        bracket = [row.slew_ps for row in rows]
        between = bracket[0] < slew < bracket[1]
        if between and self.grid_slews_ps.index(bracket[1]) - self.grid_slews_ps.index(bracket[0]) != 1:
            raise ModelError(f"{name}: slew {slew:g} ps lies between the fitted rows at {bracket[0]:g} and "
                             f"{bracket[1]:g} ps, which are not neighbours on the grid "
                             f"{', '.join(f'{value:g}' for value in self.grid_slews_ps)} ps")

        # in load within each row
        t0s, dts = [], []
        for row in rows:
            what = f"{name}, load in fF at slew {row.slew_ps!r} ps"
            t0s.append(interpolate(row.loads_ff, row.t0_s, load_ff, what))
            dts.append(interpolate(row.loads_ff, row.dt_s, load_ff, what))

        # in slew between the rows
        resistance = interpolate(slews, [row.resistance_ohm for row in self.rows], slew, f"{name}, slew in ps")
        t0 = interpolate(bracket, t0s, slew, f"{name}, slew in ps")
        dt = interpolate(bracket, dts, slew, f"{name}, slew in ps")
        return resistance, t0, dt

    # TABLE FILE

    def to_dict(self):
        return {
            "cell": self.cell,
            "edge": self.edge,
            "grid_slews_ps": [float(value) for value in self.grid_slews_ps],
            "rows": [
                {
                    "slew_ps": float(row.slew_ps),
                    "resistance_ohm": float(row.resistance_ohm),
                    "loads_ff": [float(value) for value in row.loads_ff],
                    "t0_s": [float(value) for value in row.t0_s],
                    "dt_s": [float(value) for value in row.dt_s],
                }
                for row in self.rows
            ],
        }

    @classmethod
    def from_dict(cls, data):
        check_keys(data, MODEL_KEYS, "driver model")
        name = f"{data['cell']!r} {data['edge']!r}"
        rows = data["rows"]
        if not sequence(rows):
            raise ModelError(f"driver model {name}: rows is {rows!r}; it must be a list")

        built = []
        for number, row in enumerate(rows):
            where = f"driver model {name}, row {number}"
            check_keys(row, ROW_KEYS, where)
            lists = {}
            for field in ("loads_ff", "t0_s", "dt_s"):
                values = row[field]
                if not sequence(values):
                    raise ModelError(f"{where}: {field} is {values!r}; it must be a list of numbers")
                lists[field] = tuple(values)
            built.append(SlewRow(slew_ps=row["slew_ps"], resistance_ohm=row["resistance_ohm"], **lists))

        grid = data["grid_slews_ps"]
        if not sequence(grid):
            raise ModelError(f"driver model {name}: grid_slews_ps is {grid!r}; it must be a list of numbers")
        return cls(cell=data["cell"], edge=data["edge"], grid_slews_ps=tuple(grid), rows=tuple(built))


def curve(offset_s, dt_s, tau_s):
    # The response on arrays of offsets from t0, for the waveform fit
    offset = np.maximum(np.asarray(offset_s, dtype=float), 0.0)
    with np.errstate(under="ignore"):
        if dt_s <= 0:
            return -np.expm1(-offset / tau_s)
        ramp = (np.minimum(offset, dt_s) + tau_s * np.expm1(-np.minimum(offset, dt_s) / tau_s)) / dt_s
        tail = 1.0 + np.expm1(-dt_s / tau_s) * tau_s / dt_s * np.exp((dt_s - np.maximum(offset, dt_s)) / tau_s)
        return np.where(offset <= dt_s, ramp, tail)
