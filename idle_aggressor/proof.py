import hashlib
import json
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import kit
from .model import immunity, nets, reduce, wires
from .simulation import align, capture, cells, measure, spice

@dataclass(frozen=True)
class Job:
    net: nets.Net
    form: str
    scenario: nets.Scenario
    max_step_ps: float = spice.MAX_STEP_PS
    sections: int | None = None
    # Clock shifts in ps of the lines that the alignment moves, as sorted pairs.
    shifts: tuple = ()
    # A run that only feeds the glitch search keeps the victim's excursion
    # and measures nothing, since a lone opposed aggressor gives no glitch.
    trace_only: bool = False
    start: str = spice.SETTLE
    # Newton's absolute current tolerance in A, where it is not the decks' own
    abstol_a: float | None = None

    def folder(self, chosen):
        step = "" if self.max_step_ps == spice.MAX_STEP_PS else f"_step{self.max_step_ps:g}ps"
        form = self.form if self.sections is None else f"{self.form}_{self.sections}_sections"
        shifted = "".join(f"_{line}_{shift:g}ps" for line, shift in self.shifts)
        start = "" if self.start == spice.SETTLE else f"_{self.start}_start"
        tolerance = "" if self.abstol_a is None else f"_abstol{self.abstol_a:g}"
        return (spice.runs_dir() / chosen.corner / self.net.name / form
                / f"{self.scenario.name}{shifted}{step}{start}{tolerance}")

    def key(self):
        return (self.net.name, self.form, self.scenario.name, self.max_step_ps, self.sections, self.shifts, self.start,
                self.abstol_a)


def jobs_for(net_list, kinds, forms=(nets.PREDICTION, nets.REFERENCE)):
    return [
        Job(net, form, scenario)
        for net in net_list
        for scenario in nets.scenarios(net)
        if scenario.kind in kinds
        for form in forms
    ]


# SIMULATION

def excursion(levels):
    # The edge that a scenario drives at a line's pins: its own transition, or,
    # for a held line, away from the rail it holds.
    start, end = levels
    if start != end:
        return "rise" if end > start else "fall"
    return "fall" if start else "rise"


def branch_pin_ff(net, scenario, table):
    return {branch.name: table.pin_ff(branch.receiver, excursion(scenario.level(branch.line)))
            for branch in net.branches}


def same_as_full(net):
    return not net.branches and not any(reduce.reducible(net, name) for name in net.quiet_lines())


@dataclass(frozen=True)
class Failure:
    net: str
    error: str
    deck: Path

    def reason(self):
        # The error less the deck's path, which begins every error of run_deck.
        return self.error.removeprefix(f"{self.deck}: ")


@dataclass
class Simulation:
    # One record a job of every net that did not fail, in the order asked,
    # and each failed net's failures in the order they were found.
    records: list
    failed: dict


class Runner:
    """Runs jobs in parallel batches and keeps every record, or the failure
    of its simulation, by its job's key."""

    def __init__(self, chosen, table, workers, progress=False):
        self.chosen, self.table, self.workers, self.progress = chosen, table, workers, progress
        self.done = {}
        self.failures = {}
        self.rounds = 0

    def run(self, jobs):
        # A net with no reducible quiet line and no branch has a reduced form
        # equal to its full form, so the full run serves for both.
        wanted, copies = {}, []
        for job in jobs:
            if self.ended(job):
                continue
            if job.form == nets.PREDICTION and job.sections is None and same_as_full(job.net):
                twin = replace(job, form=nets.FULL)
                copies.append((job, twin))
                job = twin
                if self.ended(job):
                    continue
            wanted.setdefault(job.key(), job)
        prepared, runs = [], []
        for job in wanted.values():
            circuit = nets.build(job.net, job.form, job.sections, branch_pin_ff(job.net, job.scenario, self.table))
            text, measures, vectors, _ = spice.coupled_net_deck(circuit, job.scenario, self.chosen, self.table,
                                                                job.max_step_ps, dict(job.shifts), job.start,
                                                                job.abstol_a)
            prepared.append((spice.run_deck, (job.folder(self.chosen), text, measures, vectors)))
            runs.append((job, circuit))
        self.rounds += 1
        names = [f"{job.net.name} {job.form} {job.folder(self.chosen).name}" for job, _ in runs] if self.progress else None
        results = spice.run_parallel(prepared, self.workers, names, f"round {self.rounds}, ", keep_failures=True)
        for (job, circuit), result in zip(runs, results):
            if isinstance(result, spice.FailedRun):
                self.fail(job, result.error)
                continue
            try:
                self.done[job.key()] = figures(job, circuit, result, self.chosen, self.table)
            except (measure.MeasureError, spice.SpiceError) as error:
                self.fail(job, str(error))
        for job, twin in copies:
            if twin.key() in self.failures:
                self.failures.setdefault(job.key(), self.failures[twin.key()])
            else:
                self.done.setdefault(job.key(), dict(self.done[twin.key()], form=job.form, same_as=nets.FULL))
        return self.done

    def ended(self, job):
        return job.key() in self.done or job.key() in self.failures

    def fail(self, job, error):
        self.failures[job.key()] = Failure(job.net.name, error, job.folder(self.chosen) / "deck.sp")

    def failed_nets(self):
        # A reduced job copied from its full twin shares the twin's failure.
        found = {}
        for failure in dict.fromkeys(self.failures.values()):
            found.setdefault(failure.net, []).append(failure)
        return found

    def record(self, job):
        return self.done[job.key()]


def simulate(jobs, chosen, table, workers=None, progress=False):
    # A scenario whose switching lines have windows is aligned: its jobs ask
    # for one record a form, and the search runs whatever it needs in rounds
    # shared with every other job. Once a net has failed, its searches are
    # dropped, so that none waits on a record that its failed run never gave,
    # and the records of its other jobs are left out.
    runner = Runner(chosen, table, workers, progress)
    searches, plain = {}, []
    for job in jobs:
        if job.shifts or job.sections is not None or not nets.windowed(job.net, job.scenario):
            plain.append(job)
        else:
            searches.setdefault((job.net.name, job.scenario.name, job.max_step_ps), []).append(job)
    plans = {
        key: (glitch_alignment if group[0].scenario.kind == "glitch" else delay_alignment)(
            group[0].net, group[0].scenario, {job.form for job in group}, group[0].max_step_ps, runner)
        for key, group in searches.items()
    }
    asked = {key: next(plan) for key, plan in plans.items()}
    runner.run(plain + [job for batch in asked.values() for job in batch])
    aligned = {}
    while asked:
        following = {}
        failed = runner.failed_nets()
        for key in asked:
            if key[0] in failed:
                continue
            try:
                following[key] = next(plans[key])
            except StopIteration as stop:
                aligned[key] = stop.value
        asked = following
        if asked:
            runner.run([job for batch in asked.values() for job in batch])
    failed = runner.failed_nets()
    searched = {job.key() for group in searches.values() for job in group}
    records = [aligned[(job.net.name, job.scenario.name, job.max_step_ps)][job.form] if job.key() in searched
               else runner.record(job) for job in jobs if job.net.name not in failed]
    return Simulation(records, failed)


# ALIGNMENT

def variant(net, scenario, suffix, moving):
    # The scenario with only the lines in moving switching, every other line
    # but the victim held at its starting level.
    levels = []
    for name, (start, end) in scenario.levels:
        if name != net.victim and name not in moving and start != end:
            levels.append((name, nets.held(net, name, start)))
        else:
            levels.append((name, (start, end)))
    return nets.Scenario(f"{scenario.name}_{suffix}", scenario.kind, tuple(levels), scenario.senses, scenario.baseline)


def summary(record, scenario, shifts, records, chosen_by):
    # The record that stands for an aligned scenario in one form.
    return dict(record, scenario=scenario.name, shifts=shifts, chosen_by=chosen_by,
                alignment_runs=len(records), alignment_cpu_s=sum(item["cpu_s"] for item in records))


def victim_trace(record, grid):
    time, excursion = record["trace"]
    return np.interp(grid, time, excursion)


def glitch_alignment(net, scenario, forms, step, runner):
    windows = {name: net.line(name).window() for name in nets.switching(net, scenario)}
    moving = nets.windowed(net, scenario)
    still = Job(net, nets.PREDICTION, variant(net, scenario, "still", ()), step, trace_only=True)
    alone = {name: Job(net, nets.PREDICTION, variant(net, scenario, f"alone_{name}", (name,)), step, trace_only=True)
             for name in windows}
    ends = align.combinations({name: sorted(set(windows[name])) for name in moving})
    reference = []
    if nets.REFERENCE in forms:
        reference = [Job(net, nets.REFERENCE, scenario, step, shifts=align.frozen(shifts)) for shifts in ends]
    yield [still, *alone.values(), *reference]

    # Search on a common grid from the earliest switching to the stop.
    plan = spice.timing(net, runner.table)
    grid = np.arange(plan.first_switch_ps, plan.stop_ps, align.GRID_PS) * 1e-12
    quiet = victim_trace(runner.record(still), grid)
    nominal = spice.line_shifts(net)
    responses = {name: (nominal[name], victim_trace(runner.record(job), grid) - quiet) for name, job in alone.items()}
    chosen, _ = align.glitch_search(grid, quiet, responses, windows)
    chosen = {name: chosen[name] for name in moving}
    predicted = {form: Job(net, form, scenario, step, shifts=align.frozen(chosen)) for form in forms if form != nets.REFERENCE}
    if nets.REFERENCE in forms:
        for shifts in (chosen, {name: value for name, value in align.peak_aligned(grid, responses, windows).items()
                                if name in moving}):
            if align.frozen(shifts) not in {job.shifts for job in reference}:
                reference.append(Job(net, nets.REFERENCE, scenario, step, shifts=align.frozen(shifts)))
    yield [*predicted.values(), *reference]

    found = {}
    search_runs = [runner.record(still)] + [runner.record(job) for job in alone.values()]
    for form, job in predicted.items():
        record = runner.record(job)
        found[form] = summary(record, scenario, chosen, search_runs + [record] if form == nets.PREDICTION else [record],
                              "search")
    if reference:
        records = [runner.record(job) for job in reference]
        job, worst = max(zip(reference, records), key=lambda pair: pair[1]["peak_v"])
        found[nets.REFERENCE] = summary(worst, scenario, dict(job.shifts), records, "worst")
    return found


def delay_alignment(net, scenario, forms, step, runner):
    windows = {name: net.line(name).window() for name in nets.windowed(net, scenario)}
    senses = scenario.senses
    where = f"net {net.name}, {scenario.name}"
    if nets.REFERENCE in forms:
        planned = align.planned_reference_runs(windows, senses)
        if planned > align.MAX_REFERENCE_RUNS:
            raise align.AlignmentError(f"{where}: the reference's plan asks for up to {planned} runs before any "
                                       f"bisection, over its fixed count of {align.MAX_REFERENCE_RUNS}")
    searched = {nets.PREDICTION: {}, nets.REFERENCE: {}}
    delays = {form: {sense: {} for sense in senses} for form in searched}

    def asked(shift_list, form):
        return [Job(net, form, scenario, step, shifts=align.frozen(shifts)) for shifts in align.unique(shift_list)
                if align.frozen(shifts) not in searched.get(form, {})]

    def take(jobs):
        for job in jobs:
            if job.form in searched:
                record = runner.record(job)
                searched[job.form][job.shifts] = record
                for sense in senses:
                    delays[job.form][sense][job.shifts] = record[f"delay_{sense}_s"]

    def run_steps(steps, form):
        while True:
            try:
                shift_list = next(steps)
            except StopIteration as stop:
                return stop.value
            jobs = asked(shift_list, form)
            yield jobs
            take(jobs)

    first = asked(align.delay_samples(windows), nets.PREDICTION)
    if nets.REFERENCE in forms:
        first += asked(align.first_points(windows), nets.REFERENCE)
    yield first
    take(first)

    # Reduced form
    searches = {sense: align.search_steps(windows, sense, delays[nets.PREDICTION][sense]) for sense in senses}
    predicted_cliffs = yield from run_steps(
        align.lockstep(searches, delays[nets.PREDICTION], align.MAX_SEARCH_RUNS, f"{where}, reduced form"), nets.PREDICTION)
    choices = {sense: align.best_of(delays[nets.PREDICTION][sense], sense) for sense in senses}

    # The full form and the reference at the choice
    final = []
    if nets.FULL in forms:
        final += [Job(net, nets.FULL, scenario, step, shifts=align.frozen(choices[sense])) for sense in senses]
    if nets.REFERENCE in forms:
        final += asked([choices[sense] for sense in senses], nets.REFERENCE)
    if final:
        yield final
        take(final)

    # Reference
    reference_cliffs = {}
    if nets.REFERENCE in forms:
        searches = {sense: align.reference_steps(windows, sense, delays[nets.REFERENCE][sense]) for sense in senses}
        reference_cliffs = yield from run_steps(
            align.lockstep(searches, delays[nets.REFERENCE], align.MAX_REFERENCE_RUNS, f"{where}, reference"), nets.REFERENCE)

    found = {}
    if nets.PREDICTION in forms:
        picked = {sense: (choices[sense], searched[nets.PREDICTION][align.frozen(choices[sense])]) for sense in senses}
        found[nets.PREDICTION] = dict(combined(scenario, senses, picked, list(searched[nets.PREDICTION].values()), "search"),
                                 cliffs=predicted_cliffs)
    if nets.FULL in forms:
        picked = {sense: (choices[sense], runner.record(Job(net, nets.FULL, scenario, step,
                                                            shifts=align.frozen(choices[sense]))))
                  for sense in senses}
        runs = {align.frozen(shifts): record for shifts, record in picked.values()}
        found[nets.FULL] = combined(scenario, senses, picked, list(runs.values()), "search")
    if nets.REFERENCE in forms:
        picked = {}
        for sense in senses:
            shifts = align.best_of(delays[nets.REFERENCE][sense], sense)
            picked[sense] = (shifts, searched[nets.REFERENCE][align.frozen(shifts)])
        found[nets.REFERENCE] = dict(combined(scenario, senses, picked, list(searched[nets.REFERENCE].values()), "worst"),
                                cliffs=reference_cliffs)
    return found


def combined(scenario, senses, picked, records, chosen_by):
    # One record of an aligned delay scenario: each sense's figures at every
    # pin come from the run at that sense's own worst alignment.
    first = picked[senses[0]][1]
    record = summary(first, scenario, {sense: shifts for sense, (shifts, _) in picked.items()}, records, chosen_by)
    record["branch_pins"] = {name: dict(pin) for name, pin in first.get("branch_pins", {}).items()}
    for sense, (_, run) in picked.items():
        record[f"delay_{sense}_s"] = run[f"delay_{sense}_s"]
        for name, pin in run.get("branch_pins", {}).items():
            record["branch_pins"][name][f"delay_{sense}_s"] = pin[f"delay_{sense}_s"]
    return record


def pin_figures(scenario, levels, clock_rising, time, clock, pin, vdd, edge_after, where, lead_s=0.0):
    # A glitch is looked for from the victim's clock edge less lead_s, when
    # the earliest aggressor window opens.
    start, end = levels
    if scenario.kind == "glitch":
        edge = measure.clock_edge(time, clock, vdd, edge_after, where, clock_rising)
        return measure.glitch(time, pin, start, vdd, edge - lead_s, where)
    return {
        f"delay_{sense}_s": measure.stage_delay(time, clock, pin, end > start, vdd, edge_after, sense, where,
                                                clock_rising)
        for sense in ("early", "late")
    }


def figures(job, circuit, result, chosen, table):
    net, scenario, vdd = job.net, job.scenario, chosen.vdd
    waves = result.waveforms
    where = str(result.folder)
    for line in net.lines:
        start, end = scenario.level(line.name)
        for name in [line.name] + [branch.name for branch in net.branches_of(line.name)]:
            measure.check_start(result.measures[f"level_{name}_edge"], start, vdd, f"{where}, pin of {name}")
            measure.check_settled(result.measures[f"level_{name}_end"], end, vdd, f"{where}, pin of {name}")
    time, clock = waves["time"], waves[f"v(clock_{net.victim})"]
    plan = spice.timing(net, table, job.start)
    edge_after = plan.measured_edge_ps * 1e-12
    lead = (plan.measured_edge_ps - plan.first_switch_ps) * 1e-12
    record = {"net": net.name, "form": job.form, "scenario": scenario.name, "kind": scenario.kind,
              "senses": scenario.senses, "baseline": scenario.baseline, "sections": job.sections,
              "max_step_ps": job.max_step_ps, "cpu_s": result.cpu_seconds}
    victim = waves[f"v({circuit.receiver_node(net.victim)})"]
    levels = scenario.level(net.victim)
    rising = spice.clock_rises(kit.driver(net.line(net.victim).driver), levels[0])
    if scenario.kind == "glitch":
        # The excursion toward the other rail, which the alignment search sums.
        record["trace"] = (time, vdd - victim if levels[0] else victim)
        if job.trace_only:
            return record
    record.update(pin_figures(scenario, levels, rising, time, clock, victim, vdd, edge_after, where, lead))
    record["branch_pins"] = {
        branch.name: pin_figures(scenario, levels, rising, time, clock, waves[f"v({circuit.receiver_node(branch.name)})"], vdd,
                                 edge_after, f"{where}, branch {branch.name}", lead)
        for branch in net.branches_of(net.victim)
    }
    return record


# RULE-TABLE READINGS

def spacing_study(net, chosen, table, workers=None):
    # The reference form of each glitch scenario of net with its layer read at
    # the rule table's first row. The net's own runs give the interpolated
    # reading, at the same timeline.
    layer = wires.read_layer(net.layer, (net.below, net.above), wires.FIRST_ROW)
    prepared, built = [], []
    for scenario in nets.scenarios(net):
        if scenario.kind != "glitch":
            continue
        if nets.windowed(net, scenario):
            raise measure.MeasureError(f"net {net.name}, {scenario.name}: the spacing study runs no alignment, "
                                       f"and this scenario has windows")
        circuit = nets.build(net, nets.REFERENCE, pin_ff=branch_pin_ff(net, scenario, table), line_wire=layer)
        text, measures, vectors, _ = spice.coupled_net_deck(circuit, scenario, chosen, table)
        folder = spice.runs_dir() / chosen.corner / net.name / "reference_first_row" / scenario.name
        prepared.append((spice.run_deck, (folder, text, measures, vectors)))
        built.append((Job(net, nets.REFERENCE, scenario), circuit))
    if not built:
        raise measure.MeasureError(f"net {net.name} has no glitch scenario for the spacing study")
    names = [f"{net.name} reference first-row {job.scenario.name}" for job, _ in built]
    results = spice.run_parallel(prepared, workers, names, "spacing study, ")
    records = [dict(figures(job, circuit, result, chosen, table), reading=wires.FIRST_ROW)
               for (job, circuit), result in zip(built, results)]
    return records


# PI STUB AGAINST THE WHOLE BRANCH

STUB_AC_MEASURES = ("whole_real", "whole_imag", "stub_real", "stub_imag")


def branch_elements(circuit, branch):
    resistors, ground = circuit.owned(branch)
    return {"resistors": resistors, "ground": ground, "pin": circuit.receiver_node(branch)}


def stub_check(net, branch, pin_ff, chosen):
    # pin_ff gives each branch's D-pin capacitance, as for nets.build.
    reduced = nets.build(net, nets.PREDICTION, pin_ff=pin_ff)
    if branch not in reduced.stubs:
        raise measure.MeasureError(f"net {net.name}: branch {branch} is kept whole, so it has no stub to check")
    stub = reduced.stubs[branch]
    frequency = 1 / (2 * math.pi * stub.ohms * stub.far_ff * 1e-15)
    full = nets.build(net, nets.FULL)
    text = spice.render(
        "branch_ac.sp.j2",
        title=f"idle-aggressor branch {branch} of net {net.name}, whole against pi stub",
        point=full.node(branch, 0),
        frequency=f"{frequency:.9g}",
        whole=branch_elements(full, branch),
        stub=branch_elements(reduced, branch),
        pin_ff=pin_ff[branch],
    )
    folder = spice.runs_dir() / chosen.corner / net.name / "branch_ac" / branch
    values = spice.run_deck(folder, text, STUB_AC_MEASURES).measures
    whole_admittance = complex(values["whole_real"], values["whole_imag"])
    stub_admittance = complex(values["stub_real"], values["stub_imag"])
    if not abs(whole_admittance) > 0:
        raise measure.MeasureError(f"{folder}: the whole branch draws no current")
    return {"net": net.name, "branch": branch, "frequency_hz": frequency, "whole_s": whole_admittance,
            "stub_s": stub_admittance, "error_share": abs(stub_admittance - whole_admittance) / abs(whole_admittance),
            "stub": stub}


def stub_misses(checks):
    return [check for check in checks if not check["error_share"] <= measure.STUB_AC_SHARE]


# COMPARISON

# The victim's own receiver is pin "receiver", and a receiver on one of its
# branches is named by the branch.
def pins(record):
    return {spice.RECEIVER_PIN: record, **record.get("branch_pins", {})}


def compare(records, vdd, form=nets.PREDICTION, sections=None):
    table = {
        (record["net"], record["form"], record["scenario"], record["max_step_ps"]): record
        for record in records if record.get("sections") == sections or record["form"] == nets.REFERENCE
    }
    rows = []
    for (net, record_form, scenario_name, step), predicted in table.items():
        if record_form != form or step != spice.MAX_STEP_PS:
            continue
        reference = table.get((net, nets.REFERENCE, scenario_name, step))
        if reference is None:
            raise measure.MeasureError(f"net {net}, {scenario_name}: no reference run to compare with")
        if set(pins(predicted)) != set(pins(reference)):
            raise measure.MeasureError(f"net {net}, {scenario_name}: the {form} run measured pins "
                                       f"{sorted(pins(predicted))}, the reference run {sorted(pins(reference))}")
        baseline = None
        if predicted["baseline"]:
            baseline = (table[(net, form, predicted["baseline"], step)], table[(net, nets.REFERENCE, predicted["baseline"], step)])
            for record in baseline:
                if set(pins(record)) != set(pins(predicted)):
                    raise measure.MeasureError(
                        f"net {net}, {scenario_name}: its {record['form']} baseline {record['scenario']} measured pins "
                        f"{sorted(pins(record))}, the scenario {sorted(pins(predicted))}")
        for pin in pins(predicted):
            row = {"net": net, "form": form, "scenario": scenario_name, "kind": predicted["kind"], "pin": pin}
            rows.extend(pin_rows(row, predicted["senses"], pins(predicted)[pin], pins(reference)[pin], vdd,
                                 baseline and (pins(baseline[0])[pin], pins(baseline[1])[pin])))
    return rows


def pin_rows(row, senses, own, other, vdd, baseline):
    if row["kind"] == "glitch":
        row.update({
            "predicted_peak_v": own["peak_v"],
            "reference_peak_v": other["peak_v"],
            "predicted_width_s": own["width_s"],
            "reference_width_s": other["width_s"],
            "predicted_overshoot_v": own["overshoot_v"],
            "reference_overshoot_v": other["overshoot_v"],
            "glitch_error_pct_vdd": measure.glitch_error_pct_vdd(own["peak_v"], other["peak_v"], vdd),
        })
        return [row]
    rows = []
    for sense in senses:
        entry = dict(row, sense=sense)
        entry["predicted_delay_s"] = own[f"delay_{sense}_s"]
        entry["reference_delay_s"] = other[f"delay_{sense}_s"]
        entry["delay_error_ratio"] = measure.delay_error_ratio(entry["predicted_delay_s"], entry["reference_delay_s"])
        if baseline:
            quiet_predicted, quiet_reference = baseline
            entry["predicted_pushout_s"] = measure.push_out(entry["predicted_delay_s"], quiet_predicted[f"delay_{sense}_s"])
            entry["reference_pushout_s"] = measure.push_out(entry["reference_delay_s"], quiet_reference[f"delay_{sense}_s"])
            entry["pushout_error_ratio"] = measure.pushout_error_ratio(entry["predicted_pushout_s"], entry["reference_pushout_s"])
        rows.append(entry)
    return rows


# LISTED MISSES

class GateError(Exception):
    pass


def misses(rows, limits):
    found = []
    for row in rows:
        for figure, bound in limits.items():
            if figure in row and row[figure] > bound:
                found.append((row, figure))
    return found


def gate(rows, listed, limits):
    # Nets on the committed list are left out, and every other net is gated.
    # A listed net is still run, so that one meeting every bound again is seen.
    run = {row["net"] for row in rows}
    for net in sorted(run & set(listed)):
        own = [row for row in rows if row["net"] == net]
        if any(listed[net].figure in row for row in own) and not misses(own, limits):
            raise GateError(
                f"net {net} is listed as a miss of {listed[net].figure} in signoff/pending, but meets every bound "
                f"in this run; take its row off so that the net is gated and written again"
            )
    kept = [row for row in rows if row["net"] not in listed]
    if not kept:
        raise GateError(f"every net of this run ({', '.join(sorted(run))}) is listed as a miss, so nothing is gated")
    return kept, sorted(run & set(listed))


# PAIRED SETTINGS

PAIRED_FIGURES = {"glitch": ("peak_v", "width_s"), "delay": ("delay_early_s", "delay_late_s")}


@dataclass(frozen=True)
class Agreement:
    agrees: bool
    # The largest difference in volts and in seconds, None where no figure
    # of that unit was measured
    worst_v: float | None
    worst_s: float | None
    failed_runs: int


def run_pairs(pairs, labels, chosen, table, workers):
    # The two runs of a scenario go in one after the other, so that both see
    # the same load on the machine. Rows come from the pairs whose runs both
    # ended, and every failed run is kept.
    runner = Runner(chosen, table, workers, progress=True)
    runner.run([job for pair in pairs for job in pair])
    rows = []
    for pair in pairs:
        if not any(job.key() in runner.failures for job in pair):
            rows += paired_rows(*(runner.record(job) for job in pair), labels)
    return rows, list(dict.fromkeys(runner.failures.values()))


def paired_rows(first, second, labels):
    # One row a figure at each victim pin, with both values, the second less
    # the first, and both runs' CPU seconds.
    where = f"net {first['net']}, {first['form']} form, {first['scenario']}"
    if set(pins(first)) != set(pins(second)):
        raise measure.MeasureError(f"{where}: the {labels[0]} run measured pins {sorted(pins(first))}, the "
                                   f"{labels[1]} run {sorted(pins(second))}")
    rows = []
    for pin, own in pins(first).items():
        other = pins(second)[pin]
        for figure in PAIRED_FIGURES[first["kind"]]:
            rows.append({
                "net": first["net"], "form": first["form"], "scenario": first["scenario"], "pin": pin,
                "figure": figure, labels[0]: own[figure], labels[1]: other[figure],
                "difference": other[figure] - own[figure],
                f"{labels[0]}_cpu_s": first["cpu_s"], f"{labels[1]}_cpu_s": second["cpu_s"],
            })
    return rows


def agreement(rows, failures=()):
    # A failed run, or a unit without a figure, leaves the setting unadopted.
    worst = {}
    for row in rows:
        unit = row["figure"].rsplit("_", 1)[-1]
        where = f"net {row['net']}, {row['scenario']}, pin {row['pin']}, {row['figure']}"
        if unit not in measure.AGREEMENT_BOUNDS:
            raise measure.MeasureError(f"{where}: no bound for a figure in unit {unit!r}")
        if not math.isfinite(row["difference"]):
            raise measure.MeasureError(f"{where}: the difference {row['difference']} is not finite")
        worst[unit] = max(worst.get(unit, 0.0), abs(row["difference"]))
    agrees = not failures and all(unit in worst and worst[unit] <= bound for unit, bound in measure.AGREEMENT_BOUNDS.items())
    return Agreement(agrees, worst.get("v"), worst.get("s"), len(failures))


# START STUDY

@dataclass
class StartStudy:
    # The rows of every scenario whose runs both ended, and the failure of
    # each run that did not.
    rows: list
    failures: list
    verdict: Agreement
    # (cell, level): ((node, volts), ...), as the cell table holds them
    storage: dict


def start_study(net_list, chosen, table, workers=None):
    # Every scenario of each net's reduced form from both starts. A windowed
    # line switches at its nominal shift, since no alignment is searched.
    drivers = {line.driver for net in net_list for line in net.lines}
    table = replace(table, storage=cells.characterise_storage(drivers, chosen, workers))
    pairs = [[Job(net, nets.PREDICTION, scenario, start=start) for start in spice.STARTS]
             for net in net_list for scenario in nets.scenarios(net)]
    rows, failures = run_pairs(pairs, spice.STARTS, chosen, table, workers)
    return StartStudy(rows, failures, agreement(rows, failures), table.storage)


# NEWTON TOLERANCE STUDY

@dataclass
class ToleranceStudy:
    rows: list
    failures: list
    verdict: Agreement
    forms: tuple


def tolerance_study(net_list, forms, chosen, table, workers=None):
    # Every scenario of each net in each form at ngspice's default tolerance
    # and at the decks' own. Where both forms are asked, a reduced form equal
    # to its full form is left to the full form. Windowed lines switch at their
    # nominal shifts.
    if not net_list or not forms:
        raise measure.MeasureError("the tolerance study needs at least one net and one form")
    strangers = sorted(set(forms) - {nets.PREDICTION, nets.FULL, nets.REFERENCE})
    if strangers:
        raise measure.MeasureError(f"the tolerance study has no form {', '.join(strangers)}")
    pairs = [[Job(net, form, scenario, abstol_a=abstol) for abstol in (spice.DEFAULT_ABSTOL_A, None)]
             for net in net_list for form in forms
             if not (form == nets.PREDICTION and nets.FULL in forms and same_as_full(net))
             for scenario in nets.scenarios(net)]
    rows, failures = run_pairs(pairs, spice.TOLERANCES, chosen, table, workers)
    return ToleranceStudy(rows, failures, agreement(rows, failures), tuple(forms))


# CAPTURE

def pin_receiver(net, pin):
    if pin == spice.RECEIVER_PIN:
        return net.victim, net.line(net.victim).receiver
    branch = next((branch for branch in net.branches_of(net.victim) if branch.name == pin), None)
    if branch is None:
        raise measure.MeasureError(f"net {net.name}: {pin} is not a D pin of its victim")
    return branch.name, branch.receiver


def named_scenario(net, name):
    return next((item for item in nets.scenarios(net) if item.name == name), None)


def glitch_sense(net, scenario):
    # A victim held high sees a falling glitch.
    return "fall" if scenario.level(net.victim)[0] else "rise"


def glitch_entries(records, rows, net_sets):
    # One entry a victim D pin and glitch scenario, holding what the margin
    # and a direct run need of the prediction and of the reference's worst run.
    every_net = {net.name: (path, net) for path, net_list in net_sets for net in net_list}
    references = {(record["net"], record["scenario"]): record for record in records
                  if record["form"] == nets.REFERENCE and record.get("sections") is None
                  and record["max_step_ps"] == spice.MAX_STEP_PS}
    entries = []
    for row in rows:
        if row["kind"] != "glitch":
            continue
        path, net = every_net[row["net"]]
        scenario = named_scenario(net, row["scenario"])
        reference = references[(net.name, scenario.name)]
        _, cell = pin_receiver(net, row["pin"])
        entries.append({
            "set": str(path), "net": net.name, "scenario": scenario.name, "pin": row["pin"], "receiver": cell,
            "sense": glitch_sense(net, scenario), "latch": net.latch,
            "predicted_peak_v": row["predicted_peak_v"], "predicted_width_s": row["predicted_width_s"],
            "reference_peak_v": row["reference_peak_v"], "reference_width_s": row["reference_width_s"],
            "reference_peak_s": pins(reference)[row["pin"]]["peak_s"],
            "shifts": sorted(reference.get("shifts", {}).items()),
        })
    return entries


def margins(entries, table, bound_v, allowance):
    # The margin of each entry from its predicted and its reference glitch,
    # with the verdict of the predicted one.
    found = []
    step = table.step_v()
    for entry in entries:
        where = f"net {entry['net']}, {entry['scenario']}, pin {entry['pin']}"
        try:
            smallest, own = immunity.margin(table, entry["receiver"], entry["sense"],
                                            entry["predicted_width_s"] * 1e12, entry["predicted_peak_v"])
            at_reference, other = immunity.margin(table, entry["receiver"], entry["sense"],
                                                  entry["reference_width_s"] * 1e12, entry["reference_peak_v"])
        except immunity.ImmunityError as error:
            raise immunity.ImmunityError(f"{where}: {error}") from None
        found.append(dict(
            entry,
            threshold_v=smallest.volts, share=smallest.share, margin_v=own,
            verdict=immunity.verdict(own, bound_v, step, allowance),
            reference_threshold_v=at_reference.volts, reference_margin_v=other,
            sign_change=(own < 0) != (other < 0),
            transparent=entry["latch"] == "transparent",
        ))
    return found


def direct_choice(rows, own_sets):
    # Every undecided pin, the smallest and the largest margin of the other
    # sets, and every pin of our own capture sets, each once with its reasons.
    chosen = {}

    def add(row, reason):
        key = (row["net"], row["scenario"], row["pin"])
        chosen.setdefault(key, (row, []))[1].append(reason)

    for row in rows:
        if row["verdict"] == immunity.UNDECIDED:
            add(row, "undecided")
    others = [row for row in rows if row["set"] not in own_sets]
    if others:
        add(min(others, key=lambda row: row["margin_v"]), "smallest margin")
        add(max(others, key=lambda row: row["margin_v"]), "largest margin")
    for row in rows:
        if row["set"] in own_sets:
            add(row, "own capture net")
    return list(chosen.values())


# The capturing edge of a direct run comes this many widths of the
# reference glitch after its peak, one run an edge.
DIRECT_SHARES = tuple(round(0.05 * step, 2) for step in range(11))

# Each edge is run with the victim's D pin held from the operating point
# (None), and launched to its held level one settling window and each of
# these times in ps before the first switching. SDFHx2 stores a smaller
# falling glitch on a D that rose recently, since a node of its scan
# multiplexer that nothing drives keeps the charge of the rise.
HISTORIES_PS = (None, 0.0, 1000.0)


def history_text(history_ps):
    if history_ps is None:
        return "from the operating point"
    return f"launched {history_ps:g} ps past its settling window"


def direct_edge(row, share):
    width_ps = row["reference_width_s"] * 1e12
    return row["reference_peak_s"] * 1e12 + share * width_ps


def direct_folder(row, share, chosen, max_step_ps=spice.MAX_STEP_PS, history_ps=None):
    step = "" if max_step_ps == spice.MAX_STEP_PS else f"_step{max_step_ps:g}ps"
    history = "dc" if history_ps is None else f"launched{history_ps:g}ps"
    return (spice.runs_dir() / chosen.corner / row["net"] / "capture" / f"{row['scenario']}_{row['pin']}"
            / history / f"edge{share:g}{step}")


@dataclass(frozen=True)
class Stored:
    captured: bool
    history_ps: float | None
    share: float
    edge_ps: float
    before_v: float
    end_v: float
    cpu_seconds: float
    folder: str


def direct_run(net, row, share, chosen, table, ramp_ps, max_step_ps=spice.MAX_STEP_PS, history_ps=None):
    # The edge is placed from the reference run from the operating point. A
    # launched victim moves the switching, and so the edge, later.
    scenario = named_scenario(net, row["scenario"])
    name, cell = pin_receiver(net, row["pin"])
    circuit = nets.build(net, nets.REFERENCE, pin_ff=branch_pin_ff(net, scenario, table))
    moved = 0.0
    if history_ps is not None:
        moved = spice.timing(net, table, history_ps=history_ps).first_switch_ps - spice.timing(net, table).first_switch_ps
    edge = spice.CaptureEdge(direct_edge(row, share) + moved, ramp_ps)
    text, measures, _, _ = spice.coupled_net_deck(circuit, scenario, chosen, table, max_step_ps,
                                                  shifts=dict(row["shifts"]), captures={name: edge},
                                                  history_ps=history_ps)
    folder = direct_folder(row, share, chosen, max_step_ps, history_ps)
    result = spice.run_deck(folder, text, measures)
    rail = capture.output_rail(cell, scenario.level(net.victim)[0])
    before, end = result.measures[f"stored_{name}_before"], result.measures[f"stored_{name}_end"]
    found = capture.stored_change(before, end, rail, chosen.vdd, f"{folder}: {cell}")
    return Stored(found, history_ps, share, edge.edge_ps, before, end, result.cpu_seconds, str(folder))


def agrees(verdict, captured):
    # An undecided verdict is settled by the run, whatever it shows.
    return verdict == immunity.UNDECIDED or (verdict == immunity.CAPTURED) == captured


def edge_runs(targets, chosen, table, ramp_ps, workers, heading, shares=None, max_step_ps=spice.MAX_STEP_PS,
              histories=HISTORIES_PS):
    # One direct run a target, a net and its row, history and edge. Each
    # target gets its runs in the order of the histories and then the
    # shares, and the text of any that failed.
    shares = DIRECT_SHARES if shares is None else shares
    cases = [(history, share) for history in histories for share in shares]
    jobs = [(direct_run, (net, row, share, chosen, table, ramp_ps, max_step_ps, history))
            for net, row in targets for history, share in cases]
    names = [f"{row['net']} {row['scenario']} {row['pin']} {history_text(history)}, edge {share:g} widths after "
             f"the peak" for _, row in targets for history, share in cases]
    results = spice.run_parallel(jobs, workers, names, heading, keep_failures=True)
    found = []
    for index in range(len(targets)):
        own = results[index * len(cases):(index + 1) * len(cases)]
        failures = [f"{history_text(history)}, edge {share:g} widths after the peak: {result.error}"
                    for (history, share), result in zip(cases, own) if isinstance(result, spice.FailedRun)]
        found.append((own, "; ".join(failures)))
    return found


def edge_figures(own):
    return [{"history_ps": result.history_ps, "share": result.share, "edge_ps": result.edge_ps,
             "before_v": result.before_v, "end_v": result.end_v, "captured": result.captured,
             "folder": result.folder} for result in own]


def direct_runs(choice, net_by_name, chosen, table, ramp_ps, workers=None, shares=None, histories=HISTORIES_PS):
    # A pin is captured when any history at any edge stores the glitch, and
    # a pin with a failed run has no outcome.
    targets = [(net_by_name[row["net"]], row) for row, _ in choice]
    found = []
    for (row, reasons), (own, failures) in zip(choice, edge_runs(targets, chosen, table, ramp_ps, workers,
                                                                 "capture, ", shares, histories=histories)):
        if failures:
            found.append(dict(row, key=capture_key(row), reasons=reasons, failed=failures))
            continue
        captured = any(result.captured for result in own)
        found.append(dict(row, key=capture_key(row), reasons=reasons, captured=captured, edges=edge_figures(own),
                          cpu_s=sum(result.cpu_seconds for result in own), agrees=agrees(row["verdict"], captured)))
    return found


# SHAPE AND SOURCE ALLOWANCE

# Each net of an allowance set is searched in whole um from this length up
# to its own.
SHORTEST_UM = 40
# The search whose kept margin is the greatest has both of its lengths run
# again at this time step.
ALLOWANCE_CHECK_STEP_PS = 1.0


def at_length(net, length_um):
    return replace(net, name=f"{net.name}_l{length_um:g}", length_um=float(length_um))


@dataclass(frozen=True)
class Probe:
    # The reference glitch of one length at the victim's D pin, its margin,
    # and each direct run's outcome
    length_um: int
    peak_v: float
    width_s: float
    peak_s: float
    threshold_v: float
    margin_v: float
    edges: tuple
    cpu_seconds: float

    @property
    def stored(self):
        return any(edge["captured"] for edge in self.edges)


@dataclass(frozen=True)
class Boundary:
    net: str
    scenario: str
    receiver: str
    sense: str
    # The longest length whose glitch every edge keeps, and the shortest
    # that some edge stores
    kept: Probe
    stored: Probe


def length_search(what, shortest_um, longest_um):
    # Asks for lengths to probe, a tuple a round, and is sent back each
    # length's probe. Both ends must bracket the boundary.
    short, long = yield (shortest_um, longest_um)
    if short.stored:
        raise capture.CaptureError(f"{what}: the glitch at the shortest length, {shortest_um} um, is stored")
    if not long.stored:
        raise capture.CaptureError(f"{what}: the glitch at the longest length, {longest_um} um, is kept at every edge")
    while long.length_um - short.length_um > 1:
        (middle,) = yield ((short.length_um + long.length_um) // 2,)
        if middle.stored:
            long = middle
        else:
            short = middle
    return short, long


def allowance_searches(net_list):
    # One search a net and glitch scenario, each its receiver and sense
    searches = []
    for net in net_list:
        if net.branches or any(line.window_ps is not None for line in net.lines):
            raise capture.CaptureError(f"allowance net {net.name}: has a branch or a window, which a search over "
                                       f"its length cannot keep")
        if not (net.length_um == int(net.length_um) and net.length_um > SHORTEST_UM):
            raise capture.CaptureError(f"allowance net {net.name}: its length of {net.length_um:g} um must be whole "
                                       f"and longer than {SHORTEST_UM} um")
        for scenario in nets.scenarios(net):
            if scenario.kind == "glitch":
                searches.append((net, scenario))
    found = {(net.line(net.victim).receiver, glitch_sense(net, scenario)) for net, scenario in searches}
    missing = [(cell, sense) for cell in sorted(kit.RECEIVERS) for sense in immunity.SENSES
               if (cell, sense) not in found]
    if missing:
        raise capture.CaptureError("the allowance set has no glitch of "
                                   + ", ".join(f"{cell} {sense}" for cell, sense in missing))
    return searches


def probe_lengths(requests, thresholds, chosen, table, ramp_ps, workers, max_step_ps=spice.MAX_STEP_PS):
    # Each request is a net, a glitch scenario and a length. The reference
    # runs come first, since every edge is placed from the glitch's peak.
    # The launched histories run only at lengths whose glitch every edge
    # from the operating point keeps, since they cannot change a length
    # that is stored already.
    variants = [(at_length(net, length), named_scenario(net, scenario.name), length)
                for net, scenario, length in requests]
    jobs = [Job(variant, nets.REFERENCE, scenario) for variant, scenario, _ in variants]
    simulation = simulate(jobs, chosen, table, workers)
    if simulation.failed:
        raise capture.CaptureError("allowance reference runs failed: " + "; ".join(
            f"{name}: {failure.reason()}" for name, failures in simulation.failed.items() for failure in failures))
    rows, margins_found = [], []
    for (variant, scenario, _), record in zip(variants, simulation.records):
        cell = variant.line(variant.victim).receiver
        smallest, margin_v = immunity.margin(thresholds, cell, glitch_sense(variant, scenario),
                                             record["width_s"] * 1e12, record["peak_v"])
        rows.append({"net": variant.name, "scenario": scenario.name, "pin": spice.RECEIVER_PIN, "shifts": [],
                     "reference_peak_s": record["peak_s"], "reference_width_s": record["width_s"]})
        margins_found.append((record, smallest.volts, margin_v))
    targets = [(variant, row) for (variant, _, _), row in zip(variants, rows)]
    runs = edge_runs(targets, chosen, table, ramp_ps, workers, "allowance, ", max_step_ps=max_step_ps,
                     histories=HISTORIES_PS[:1])
    allowance_failures(variants, runs)
    kept = [index for index, (own, _) in enumerate(runs) if not any(result.captured for result in own)]
    launched = edge_runs([targets[index] for index in kept], chosen, table, ramp_ps, workers, "allowance, ",
                         max_step_ps=max_step_ps, histories=HISTORIES_PS[1:])
    allowance_failures([variants[index] for index in kept], launched)
    every = [own for own, _ in runs]
    for index, (own, _) in zip(kept, launched):
        every[index] = every[index] + own
    return [Probe(length, record["peak_v"], record["width_s"], record["peak_s"], threshold_v, margin_v,
                  tuple(edge_figures(own)), sum(result.cpu_seconds for result in own))
            for (_, _, length), (record, threshold_v, margin_v), own in zip(variants, margins_found, every)]


def allowance_failures(variants, runs):
    failures = [f"{variant.name} {scenario.name}: {failed}" for (variant, scenario, _), (_, failed)
                in zip(variants, runs) if failed]
    if failures:
        raise capture.CaptureError("allowance direct runs failed: " + "; ".join(failures))


def measure_allowance(net_list, thresholds, chosen, table, ramp_ps, workers=None):
    # Every search runs its lengths in the same rounds.
    searches = allowance_searches(net_list)
    plans = {(net.name, scenario.name): length_search(f"allowance net {net.name}, {scenario.name}", SHORTEST_UM,
                                                      int(net.length_um))
             for net, scenario in searches}
    by_key = {(net.name, scenario.name): (net, scenario) for net, scenario in searches}
    asked = {key: next(plan) for key, plan in plans.items()}
    found = {}
    while asked:
        requests = [(key, length) for key, lengths in asked.items() for length in lengths]
        probes = probe_lengths([(*by_key[key], length) for key, length in requests], thresholds, chosen, table,
                               ramp_ps, workers)
        answers = {}
        for (key, _), probe in zip(requests, probes):
            answers.setdefault(key, []).append(probe)
        following = {}
        for key in asked:
            try:
                following[key] = plans[key].send(tuple(answers[key]))
            except StopIteration as stop:
                found[key] = stop.value
        asked = following
    boundaries = []
    for net, scenario in searches:
        kept, stored = found[(net.name, scenario.name)]
        boundaries.append(Boundary(net.name, scenario.name, net.line(net.victim).receiver,
                                   glitch_sense(net, scenario), kept, stored))
    return boundaries


def allowance_of(boundaries):
    return immunity.allowance([boundary.stored.margin_v for boundary in boundaries],
                              [boundary.kept.margin_v for boundary in boundaries])


def allowance_check(boundaries, net_list, thresholds, chosen, table, ramp_ps, workers=None,
                    max_step_ps=ALLOWANCE_CHECK_STEP_PS):
    # Both lengths of the search that sets the allowance's greatest margin
    # run again at a finer step, and each must give the same outcome.
    chosen_boundary = max(boundaries, key=lambda boundary: boundary.kept.margin_v)
    net = next(net for net in net_list if net.name == chosen_boundary.net)
    scenario = named_scenario(net, chosen_boundary.scenario)
    lengths = (chosen_boundary.kept.length_um, chosen_boundary.stored.length_um)
    again = probe_lengths([(net, scenario, length) for length in lengths], thresholds, chosen, table, ramp_ps,
                          workers, max_step_ps)
    for before, after in zip((chosen_boundary.kept, chosen_boundary.stored), again):
        if before.stored != after.stored:
            raise capture.CaptureError(
                f"allowance net {net.name}, {scenario.name} at {before.length_um} um: the glitch is "
                f"{'stored' if before.stored else 'kept'} at a {spice.MAX_STEP_PS:g} ps step and "
                f"{'stored' if after.stored else 'kept'} at {max_step_ps:g} ps")
    return chosen_boundary, again, max_step_ps


# GLITCH FILE

def definition(net):
    # A net's whole definition, so that a file of its figures can be matched
    # with the net set as it stands.
    return hashlib.sha256(repr(net).encode()).hexdigest()[:16]


def write_glitches(entries, net_sets, path, corner):
    every_net = {net.name: net for _, net_list in net_sets for net in net_list}
    data = {"corner": corner, "entries": [dict(entry, definition=definition(every_net[entry["net"]]))
                                          for entry in entries]}
    return kit.write_atomic(path, json.dumps(data, indent=1) + "\n")


GLITCH_FIGURES = ("predicted_peak_v", "predicted_width_s", "reference_peak_v", "reference_width_s", "reference_peak_s")
GLITCH_KEYS = ("set", "net", "scenario", "pin", "receiver", "sense", "latch", "shifts", "definition") + GLITCH_FIGURES


def read_glitches(path, corner):
    # The entries of a file that cli run wrote, each checked against its net
    # as the net set defines it now.
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"glitch file {path} does not exist; cli run --glitches writes it")
    try:
        data = json.loads(path.read_text())
        entries = data["entries"]
        if data["corner"] != corner:
            raise measure.MeasureError(f"{path}: holds corner {data['corner']}, not {corner}")
    except (ValueError, KeyError, TypeError) as error:
        raise measure.MeasureError(f"{path}: not a glitch file ({error!r})") from None
    if not isinstance(entries, list) or not entries:
        raise measure.MeasureError(f"{path}: holds no entry")
    sets = {}
    for number, entry in enumerate(entries, 1):
        where = f"{path}, entry {number}"
        if not isinstance(entry, dict) or set(entry) != set(GLITCH_KEYS):
            raise measure.MeasureError(f"{where}: needs exactly the keys {', '.join(GLITCH_KEYS)}")
        for key in GLITCH_FIGURES:
            if isinstance(entry[key], bool) or not isinstance(entry[key], (int, float)) or not math.isfinite(entry[key]):
                raise measure.MeasureError(f"{where}: {key} {entry[key]!r} is not a number")
        if entry["set"] not in sets:
            sets[entry["set"]] = {net.name: net for net in nets.read_net_set(entry["set"])}
        net = sets[entry["set"]].get(entry["net"])
        if net is None or definition(net) != entry["definition"]:
            raise measure.MeasureError(f"{where}: net {entry['net']} is not in {entry['set']} as the file's run "
                                       f"defined it; run its set again")
        entry["shifts"] = checked_shifts(entry["shifts"], net, where)
        scenario = named_scenario(net, entry["scenario"])
        if scenario is None or scenario.kind != "glitch":
            raise measure.MeasureError(f"{where}: {entry['scenario']!r} is not a glitch scenario of net {net.name}")
        try:
            _, cell = pin_receiver(net, entry["pin"])
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{where}: {error}") from None
        sense = glitch_sense(net, scenario)
        if (entry["receiver"], entry["sense"], entry["latch"]) != (cell, sense, net.latch):
            raise measure.MeasureError(f"{where}: receiver, sense and latch {entry['receiver']!r}, {entry['sense']!r} "
                                       f"and {entry['latch']!r} are not the net's {cell}, {sense} and {net.latch}")
    return entries


def checked_shifts(shifts, net, where):
    names = {line.name for line in net.lines}
    try:
        found = [(line, float(shift)) for line, shift in shifts]
    except (TypeError, ValueError):
        raise measure.MeasureError(f"{where}: shifts {shifts!r} are not pairs of a line and a time") from None
    if any(line not in names or not math.isfinite(shift) for line, shift in found):
        raise measure.MeasureError(f"{where}: shifts {shifts!r} name a line that is not net {net.name}'s "
                                   f"or a time that is not a number")
    return found


def capture_key(row):
    return f"{row['net']}/{row['scenario']}/{row['pin']}"
