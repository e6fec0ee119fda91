import json
import time
from dataclasses import dataclass

import lmfit
import numpy as np

from .. import kit
from ..model import thevenin
from . import drivers, measure, spice

# Stated ranges of the fit. A shared resistance outside them is an error, and
# so is a matched ramp longer than the transistor's own transition over 0.8,
# since no ramp through an RC rises faster than the ramp itself.
RESISTANCE_RANGE_OHM = (100.0, 20000.0)
DT_TRANSITION_SHARE = 1.25
# The waveform fit starts from this resistance for every driver, so that its
# result owes nothing to the slope that checks it.
START_OHM = 2000.0
FIT_FLOOR_OHM = 1.0
# Worst waveform residual after matching, as a share of VDD
RESIDUAL_SHARE = 0.15
# The waveform fit stops after this many evaluations, and one that has not
# converged by then is an error.
MAX_EVALUATIONS = 20000


class FitError(Exception):
    pass


@dataclass
class LoadFit:
    load_ff: float
    delay_s: float
    transition_s: float
    # The waveform fit's own ramp, then the matched one
    fitted_t0_s: float
    fitted_dt_s: float
    t0_s: float
    dt_s: float
    fitted_residual_v: float
    residual_v: float


@dataclass
class SlewFit:
    cell: str
    edge: str
    slew_ps: float
    resistance_ohm: float
    slope_ohm: float
    loads: list
    evaluations: int
    cpu_seconds: float


def name(cell, edge, slew_ps, load_ff=None):
    text = f"{cell} {edge} at {slew_ps:g} ps"
    return text if load_ff is None else f"{text} and {load_ff:g} fF"


def fitted_points(wave, what):
    low, high = drivers.FIT_SHARES
    kept = (wave.share >= low) & (wave.share <= high)
    if kept.sum() < 4:
        raise FitError(f"{what}: {kept.sum()} points lie between {low:.0%} and {high:.0%} of the swing, fewer than 4")
    return wave.time_s[kept], wave.share[kept]


def residual_v(time_s, share, t0_s, dt_s, tau_s, vdd):
    return vdd * (thevenin.curve(time_s - t0_s, dt_s, tau_s) - share)


def worst_residual_v(time_s, share, t0_s, dt_s, tau_s, vdd):
    return float(np.max(np.abs(residual_v(time_s, share, t0_s, dt_s, tau_s, vdd))))


# FIT

def fit_slew(cell, edge, slew_ps, runs, vdd):
    # Rd is shared by every load of the edge and slew and fitted with each
    # load's t0 and dt over its waveform. Then, with Rd held, each load's t0 and
    # dt are solved to give the transistor's delay and transition.
    started = time.process_time()
    what = name(cell, edge, slew_ps)
    runs = sorted(runs, key=lambda run: run.load_ff)
    if len(runs) < 2:
        raise FitError(f"{what}: {len(runs)} loads; the shared resistance needs at least 2")
    if any(run.cell != cell or run.slew_ps != slew_ps for run in runs):
        raise FitError(f"{what}: the runs are not all of {cell} at {slew_ps:g} ps")
    points = [fitted_points(run.edges[edge], name(cell, edge, slew_ps, run.load_ff)) for run in runs]

    # Times are carried in ps and Rd in kOhm, whose sizes lmfit's steps and
    # its mapping of a bounded parameter resolve; in seconds a ramp of 1e-11
    # left the fit stopped short of its minimum. Rd is bounded far outside
    # its stated range, so that a value out of that range shows.
    parameters = lmfit.Parameters()
    parameters.add("resistance", value=START_OHM / 1e3, min=FIT_FLOOR_OHM / 1e3)
    for index, run in enumerate(runs):
        wave = run.edges[edge]
        parameters.add(f"t0_{index}", value=(wave.delay_s - wave.transition_s / 2) * 1e12)
        parameters.add(f"dt_{index}", value=wave.transition_s / 2 * 1e12, min=0.0)

    def residuals(values):
        resistance = values["resistance"].value * 1e3
        return np.concatenate([
            residual_v(time_s, share, values[f"t0_{index}"].value * 1e-12, values[f"dt_{index}"].value * 1e-12,
                       resistance * run.load_ff * 1e-15, vdd)
            for index, ((time_s, share), run) in enumerate(zip(points, runs))])

    result = lmfit.minimize(residuals, parameters, method="leastsq", max_nfev=MAX_EVALUATIONS)
    if not result.success or result.nfev >= MAX_EVALUATIONS:
        raise FitError(f"{what}: the waveform fit did not converge after {result.nfev} evaluations: {result.message}")
    resistance = result.params["resistance"].value * 1e3
    low, high = RESISTANCE_RANGE_OHM
    if not low < resistance < high:
        raise FitError(f"{what}: the shared resistance came to {resistance:.1f} ohm, outside {low:g} to {high:g} ohm")

    loads = []
    for index, ((time_s, share), run) in enumerate(zip(points, runs)):
        wave, where = run.edges[edge], name(cell, edge, slew_ps, run.load_ff)
        tau = resistance * run.load_ff * 1e-15
        fitted = result.params[f"t0_{index}"].value * 1e-12, result.params[f"dt_{index}"].value * 1e-12
        try:
            t0, dt = thevenin.match(wave.delay_s, wave.transition_s, resistance, run.load_ff * 1e-15, where)
        except thevenin.ModelError as error:
            raise FitError(str(error)) from None
        if not 0 < dt <= DT_TRANSITION_SHARE * wave.transition_s:
            raise FitError(f"{where}: the matched ramp lasts {dt * 1e12:.3f} ps, outside 0 to "
                           f"{DT_TRANSITION_SHARE:g} times the transition of {wave.transition_s * 1e12:.3f} ps")
        worst = worst_residual_v(time_s, share, t0, dt, tau, vdd)
        if not worst <= RESIDUAL_SHARE * vdd:
            raise FitError(f"{where}: the matched model leaves a waveform residual of {worst * 1e3:.1f} mV, over "
                           f"{RESIDUAL_SHARE:.0%} of VDD")
        loads.append(LoadFit(run.load_ff, wave.delay_s, wave.transition_s, *fitted, t0, dt,
                             worst_residual_v(time_s, share, *fitted, tau, vdd), worst))
    slope = slope_resistance([(run.load_ff, run.edges[edge].transition_s) for run in runs], what)
    return SlewFit(cell, edge, slew_ps, resistance, slope, loads, result.nfev, time.process_time() - started)


def driver_model(cell, edge, grid, fits):
    rows = tuple(thevenin.SlewRow(fit.slew_ps, fit.resistance_ohm, tuple(load.load_ff for load in fit.loads),
                                  tuple(load.t0_s for load in fit.loads), tuple(load.dt_s for load in fit.loads))
                 for fit in sorted(fits, key=lambda fit: fit.slew_ps))
    return thevenin.DriverModel(cell, edge, tuple(grid.slews_ps), rows)


# SECOND DETERMINATION

# For a ramp into an RC the transition grows by about ln 9 times Rd for each
# unit of load, so the slope of our own transition over the last load
# interval gives Rd a second time.
SLOPE_RANGE = (0.8, 1.05)


def slope_resistance(points, what):
    # points are (load in fF, transition in s), and the last two give the slope.
    points = sorted(points)
    if len(points) < 2:
        raise FitError(f"{what}: the slope resistance needs two loads, not {len(points)}")
    (before_ff, before_s), (last_ff, last_s) = points[-2:]
    if not last_ff > before_ff:
        raise FitError(f"{what}: the last two loads, {before_ff:g} and {last_ff:g} fF, do not differ")
    ohms = (last_s - before_s) / ((last_ff - before_ff) * 1e-15) / thevenin.LN9
    if not (np.isfinite(ohms) and ohms > 0):
        raise FitError(f"{what}: the transition does not grow over the last load interval, {before_ff:g} to "
                       f"{last_ff:g} fF, so it gives no resistance")
    return float(ohms)


def resistance_agrees(fitted_ohm, slope_ohm):
    if not (np.isfinite(fitted_ohm) and np.isfinite(slope_ohm) and fitted_ohm > 0 and slope_ohm > 0):
        raise FitError(f"resistances {fitted_ohm!r} and {slope_ohm!r} ohm are not both finite and positive")
    low, high = SLOPE_RANGE
    return low <= fitted_ohm / slope_ohm <= high


# GRID AND TABLES

# A load interval gains its centre where our own delay or transition there
# misses the straight line between its ends by this share of the bound or
# more, and the halves are checked in turn, this many times at most.
REFINE_SHARE = 0.5
REFINE_LEVELS = 4


@dataclass
class DriverTable:
    corner: str
    grids: dict
    # (cell, slew_ps): the loads of the grid, refined
    loads: dict
    # (cell, slew_ps, load_ff): {edge: (delay_s, transition_s)}
    figures: dict
    # (cell, slew_ps, load_ff): CPU seconds of the transistor run
    cpu: dict
    # every centre checked, as a dict each
    centres: list
    # (cell, edge, slew_ps): SlewFit
    fits: dict

    def loads_by_slew(self, cell):
        return {slew: loads for (owner, slew), loads in self.loads.items() if owner == cell}

    def models(self):
        found = {}
        for cell, edge in sorted({(cell, edge) for cell, edge, _ in self.fits}):
            fits = [value for (owner, side, _), value in self.fits.items() if (owner, side) == (cell, edge)]
            found[(cell, edge)] = driver_model(cell, edge, self.grids[cell], fits)
        return found


def centre_ratio(low, high, centre, edge, figure):
    # How far the straight line between the ends misses the centre's own
    # figure, over the delay bound
    share = (centre.load_ff - low.load_ff) / (high.load_ff - low.load_ff)
    ends = [getattr(run.edges[edge], f"{figure}_s") for run in (low, high)]
    line = ends[0] + share * (ends[1] - ends[0])
    return measure.delay_error_ratio(line, getattr(centre.edges[edge], f"{figure}_s"))


def characterise(slews, chosen, workers=None, names=True):
    # slews is {cell: the grid slews to fit, or None for all of them}.
    grids = {cell: drivers.grid(cell, chosen.corner) for cell in sorted(slews)}
    wanted = {}
    for cell, chosen_slews in slews.items():
        grid = grids[cell]
        kept = grid.slews_ps if chosen_slews is None else tuple(chosen_slews)
        strangers = sorted(set(kept) - set(grid.slews_ps))
        if strangers:
            raise FitError(f"{cell}: slews {', '.join(f'{value:g}' for value in strangers)} ps are not on the grid")
        wanted[cell] = kept
    runs = {}

    def run_all(keys):
        keys = [key for key in keys if key not in runs]
        labels = [f"driver {cell} at {slew:g} ps and {load:g} fF" for cell, slew, load in keys]
        results = spice.run_parallel([(drivers.run_transistor, (*key, chosen)) for key in keys], workers,
                                     labels if names else None)
        runs.update(zip(keys, results))

    # base grid
    run_all([(cell, slew, load) for cell in wanted for slew in wanted[cell] for load in grids[cell].loads_ff])
    loads = {(cell, slew): list(grids[cell].loads_ff) for cell in wanted for slew in wanted[cell]}
    open_intervals = {key: list(zip(value, value[1:])) for key, value in loads.items()}
    centres = []

    # refinement by centre runs
    missed = []
    for _ in range(REFINE_LEVELS):
        pending = [(cell, slew, low, high) for (cell, slew), intervals in sorted(open_intervals.items())
                   for low, high in intervals]
        if not pending:
            break
        run_all([(cell, slew, round((low + high) / 2, 6)) for cell, slew, low, high in pending])
        open_intervals, missed = {}, []
        for cell, slew, low, high in pending:
            centre = round((low + high) / 2, 6)
            ends = runs[(cell, slew, low)], runs[(cell, slew, high)]
            worst = max(centre_ratio(*ends, runs[(cell, slew, centre)], edge, figure)
                        for edge in drivers.EDGES for figure in ("delay", "transition"))
            added = worst >= REFINE_SHARE
            centres.append({"cell": cell, "slew_ps": slew, "low_ff": low, "high_ff": high, "centre_ff": centre,
                            "worst_ratio": worst, "added": added})
            if added:
                missed.append(f"{cell} at {slew:g} ps, {low:g} to {high:g} fF ({worst:.3f})")
                loads[(cell, slew)] = sorted(loads[(cell, slew)] + [centre])
                open_intervals.setdefault((cell, slew), []).extend([(low, centre), (centre, high)])
    if open_intervals:
        raise FitError(f"after {REFINE_LEVELS} refinements the centres of these load intervals still miss the straight "
                       f"line by {REFINE_SHARE:g} of the bound or more: {'; '.join(missed)}")

    # fits
    fits = {}
    for (cell, slew), kept in sorted(loads.items()):
        for edge in drivers.EDGES:
            fits[(cell, edge, slew)] = fit_slew(cell, edge, slew, [runs[(cell, slew, load)] for load in kept], chosen.vdd)
    figures = {key: {edge: (wave.delay_s, wave.transition_s) for edge, wave in run.edges.items()}
               for key, run in runs.items()}
    return DriverTable(chosen.corner, grids, {key: tuple(value) for key, value in loads.items()}, figures,
                       {key: run.cpu_seconds for key, run in runs.items()}, centres, fits)


# TABLE FILE

def table_path(corner):
    return spice.runs_dir().parent / "drivers" / f"{corner}.json"


def table_data(table, left_out=()):
    # Our own delay and transition at every point run, the grid, each fit and
    # the models. A listed driver and edge keeps its figures and loses its model.
    models = {key: model for key, model in table.models().items() if key not in set(left_out)}
    cells = {}
    for cell, grid in sorted(table.grids.items()):
        rows = table.loads_by_slew(cell)
        cells[cell] = {
            "slews_ps": list(grid.slews_ps),
            "index_loads_ff": list(grid.loads_ff),
            "max_capacitance_ff": grid.max_ff,
            "grid_loads_ff": {f"{slew:g}": list(loads) for slew, loads in sorted(rows.items())},
            "points": [
                {"slew_ps": slew, "load_ff": load, "on_grid": load in rows.get(slew, ()),
                 **{edge: {"delay_s": delay, "transition_s": transition}
                    for edge, (delay, transition) in sorted(figures.items())}}
                for (owner, slew, load), figures in sorted(table.figures.items()) if owner == cell
            ],
            "fits": [
                {"edge": edge, "slew_ps": slew, "resistance_ohm": fit.resistance_ohm, "slope_ohm": fit.slope_ohm,
                 "worst_residual_v": max(load.residual_v for load in fit.loads)}
                for (owner, edge, slew), fit in sorted(table.fits.items()) if owner == cell
            ],
            "models": [models[(cell, edge)].to_dict() for edge in drivers.EDGES if (cell, edge) in models],
        }
    return {"corner": table.corner, "left_out": sorted(f"{cell}/{edge}" for cell, edge in left_out), "cells": cells}


def write_table(table, left_out=()):
    path = table_path(table.corner)
    return kit.write_atomic(path, json.dumps(table_data(table, left_out), indent=1) + "\n")
