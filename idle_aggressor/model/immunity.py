import math
from dataclasses import dataclass

SENSES = ("rise", "fall")
CAPTURED = "captured"
NOT_CAPTURED = "not captured"
UNDECIDED = "undecided"


class ImmunityError(Exception):
    pass


@dataclass(frozen=True)
class Smallest:
    volts: float
    # The offset of the glitch peak from the capturing edge, in widths
    share: float


@dataclass(frozen=True)
class Table:
    """Capture thresholds by receiver, sense, glitch width and peak offset."""

    corner: str
    vdd: float
    clock_slew_ps: float
    # (cell, sense, width_ps, share): (volts, or None where a full-swing
    # glitch is not captured, and the bisection's last step in volts)
    entries: dict

    def __post_init__(self):
        if not (math.isfinite(self.vdd) and self.vdd > 0):
            raise ImmunityError(f"threshold table of {self.corner}: VDD {self.vdd!r} is not positive")
        grids = {}
        for key, value in self.entries.items():
            cell, sense, width, share = key
            volts, step = value
            where = f"threshold table of {self.corner}, {cell} {sense} at {width:g} ps and offset {share:+g}"
            if sense not in SENSES:
                raise ImmunityError(f"{where}: sense must be one of {SENSES}")
            if not (math.isfinite(width) and width > 0 and math.isfinite(share)):
                raise ImmunityError(f"{where}: the width must be positive and the offset finite")
            if volts is not None and not (math.isfinite(volts) and volts > 0):
                raise ImmunityError(f"{where}: threshold {volts!r} V is not positive")
            if not (math.isfinite(step) and step > 0):
                raise ImmunityError(f"{where}: step {step!r} V is not positive")
            grids.setdefault((cell, sense), set()).add((width, share))
        if not grids:
            raise ImmunityError(f"threshold table of {self.corner} holds no entry")
        for (cell, sense), found in grids.items():
            widths = sorted({width for width, _ in found})
            shares = sorted({share for _, share in found})
            if len(widths) < 2:
                raise ImmunityError(f"threshold table of {self.corner}, {cell} {sense}: needs two widths or more")
            missing = [(width, share) for width in widths for share in shares if (width, share) not in found]
            if missing:
                raise ImmunityError(f"threshold table of {self.corner}, {cell} {sense}: no entry at "
                                    + ", ".join(f"{width:g} ps and offset {share:+g}" for width, share in missing))

    def kinds(self):
        return sorted({(cell, sense) for cell, sense, _, _ in self.entries})

    def widths(self, cell, sense):
        return sorted({width for c, s, width, _ in self.entries if (c, s) == (cell, sense)})

    def shares(self, cell, sense):
        return sorted({share for c, s, _, share in self.entries if (c, s) == (cell, sense)})

    def step_v(self):
        # An immune entry had no bisection, so its step is not one.
        steps = [step for volts, step in self.entries.values() if volts is not None]
        if not steps:
            raise ImmunityError(f"threshold table of {self.corner}: no entry captures, so it has no bisection step")
        return max(steps)

    def volts(self, cell, sense, width, share):
        return self.entries[(cell, sense, width, share)][0]

    def smallest(self, cell, sense, width_ps):
        # Each offset's threshold is interpolated linearly in width, and the
        # smallest over the offsets is taken. A full-swing glitch that is not
        # captured enters as VDD, which its threshold lies above, so the
        # interpolation errs low, on the side that calls more nets captured.
        if (cell, sense) not in self.kinds():
            raise ImmunityError(f"threshold table of {self.corner} holds no {sense} glitch of {cell}")
        widths = self.widths(cell, sense)
        if not (math.isfinite(width_ps) and widths[0] <= width_ps <= widths[-1]):
            raise ImmunityError(f"threshold table of {self.corner}, {cell} {sense}: a glitch {width_ps:g} ps wide "
                                f"lies outside its widths {widths[0]:g} to {widths[-1]:g} ps")
        index = min(max(i for i, width in enumerate(widths) if width <= width_ps), len(widths) - 2)
        low, high = widths[index], widths[index + 1]
        weight = (width_ps - low) / (high - low)
        best = None
        for share in self.shares(cell, sense):
            ends = [self.volts(cell, sense, width, share) for width in (low, high)]
            ends = [self.vdd if volts is None else volts for volts in ends]
            volts = ends[0] + weight * (ends[1] - ends[0])
            if best is None or volts < best.volts:
                best = Smallest(volts, share)
        return best


# ALLOWANCE

@dataclass(frozen=True)
class Allowance:
    """How far from zero the margin of a net's own glitch lies where the
    receiver starts to store it, over every receiver and sense measured."""

    # The smallest margin of a stored glitch and the largest of a kept one
    least_v: float
    greatest_v: float

    def __post_init__(self):
        for value, what in ((self.least_v, "least"), (self.greatest_v, "greatest")):
            if not math.isfinite(value):
                raise ImmunityError(f"the allowance's {what} margin {value!r} V is not a number")
        if self.least_v > self.greatest_v:
            raise ImmunityError(f"the allowance's least margin {self.least_v * 1e3:.2f} mV lies above its greatest "
                                f"{self.greatest_v * 1e3:.2f} mV")


def allowance(stored_v, kept_v):
    # Each search gives the margin of its shortest stored glitch and of its
    # longest kept one, and the boundary lies between the two.
    if not stored_v or len(stored_v) != len(kept_v):
        raise ImmunityError("the allowance needs one stored and one kept margin a search, and at least one search")
    return Allowance(min(stored_v), max(kept_v))


# MARGIN

def band(bound_v, step_v, allowance):
    # A prediction inside its bound may lie on either side of the threshold,
    # and the boundary of a net's own glitch anywhere in the allowance or at
    # the table's own zero.
    for value, what in ((bound_v, "bound"), (step_v, "step")):
        if not math.isfinite(value):
            raise ImmunityError(f"the {what} {value!r} V is not a number")
    if not (bound_v > 0 and step_v > 0):
        raise ImmunityError(f"the bound {bound_v!r} V and the step {step_v!r} V must be positive")
    return min(0.0, allowance.least_v) - bound_v - step_v, max(0.0, allowance.greatest_v) + bound_v + step_v


def verdict(margin_v, bound_v, step_v, allowance):
    if not math.isfinite(margin_v):
        raise ImmunityError(f"the margin {margin_v!r} V is not a number")
    low, high = band(bound_v, step_v, allowance)
    if margin_v < low:
        return CAPTURED
    if margin_v > high:
        return NOT_CAPTURED
    return UNDECIDED


def margin(table, cell, sense, width_ps, peak_v):
    if not (math.isfinite(peak_v) and peak_v >= 0):
        raise ImmunityError(f"a peak glitch of {peak_v!r} V is not a height")
    smallest = table.smallest(cell, sense, width_ps)
    return smallest, smallest.volts - peak_v
