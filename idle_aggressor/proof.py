from dataclasses import dataclass

from . import measure, nets, spice

PREDICTION = "reduced"
FULL = "full"
REFERENCE = "reference"


@dataclass(frozen=True)
class Job:
    net: nets.Net
    form: str
    scenario: nets.Scenario
    max_step_ps: float = spice.MAX_STEP_PS
    sections: int | None = None

    def folder(self, chosen):
        step = "" if self.max_step_ps == spice.MAX_STEP_PS else f"_step{self.max_step_ps:g}ps"
        form = self.form if self.sections is None else f"{self.form}_{self.sections}_sections"
        return spice.runs_dir() / chosen.corner / self.net.name / form / f"{self.scenario.name}{step}"

    def key(self):
        return (self.net.name, self.form, self.scenario.name, self.max_step_ps, self.sections)


def jobs_for(net_list, kinds, forms=(PREDICTION, REFERENCE)):
    return [
        Job(net, form, scenario)
        for net in net_list
        for scenario in nets.scenarios(net)
        if scenario.kind in kinds
        for form in forms
    ]


# SIMULATION

def simulate(jobs, chosen, workers=None):
    # A net with no reducible quiet line has a reduced form equal to its full
    # form, so the full run serves for both where both are asked for.
    keys = {job.key() for job in jobs}
    prepared, runs, copies = [], [], []
    for job in jobs:
        circuit = nets.build(job.net, job.form, job.sections)
        twin = Job(job.net, FULL, job.scenario, job.max_step_ps)
        if job.form == PREDICTION and not circuit.reduced and twin.key() in keys:
            copies.append((job, twin))
            continue
        text, measures, vectors, _ = spice.coupled_net_deck(circuit, job.scenario, chosen, job.max_step_ps)
        prepared.append((spice.run_deck, (job.folder(chosen), text, measures, vectors)))
        runs.append(job)
    results = spice.run_parallel(prepared, workers)
    found = {job.key(): figures(job, result, chosen) for job, result in zip(runs, results)}
    for job, twin in copies:
        found[job.key()] = dict(found[twin.key()], form=job.form, same_as=FULL)
    return [found[job.key()] for job in jobs]


def figures(job, result, chosen):
    net, scenario, vdd = job.net, job.scenario, chosen.vdd
    segments = nets.SEGMENTS[job.form]
    waves = result.waveforms
    where = str(result.folder)
    for line in net.lines:
        start, end = scenario.level(line.name)
        measure.check_start(result.measures[f"level_{line.name}_edge"], start, vdd, f"{where}, line {line.name}")
        measure.check_settled(result.measures[f"level_{line.name}_end"], end, vdd, f"{where}, line {line.name}")
    victim = waves[f"v({net.victim}_{segments})"]
    time, clock = waves["time"], waves[f"v(clock_{net.victim})"]
    edge_after = spice.timing(net, chosen).measured_edge_ps * 1e-12
    record = {"net": net.name, "form": job.form, "scenario": scenario.name, "kind": scenario.kind,
              "senses": scenario.senses, "baseline": scenario.baseline, "sections": job.sections,
              "max_step_ps": job.max_step_ps, "cpu_s": result.cpu_seconds}
    start, end = scenario.level(net.victim)
    if scenario.kind == "glitch":
        edge = measure.clock_edge(time, clock, vdd, edge_after, where)
        record.update(measure.glitch(time, victim, start, vdd, edge, where))
    else:
        for sense in ("early", "late"):
            record[f"delay_{sense}_s"] = measure.stage_delay(time, clock, victim, end > start, vdd, edge_after, sense, where)
    return record


# COMPARISON

def compare(records, vdd, form=PREDICTION, sections=None):
    table = {
        (record["net"], record["form"], record["scenario"], record["max_step_ps"]): record
        for record in records if record.get("sections") == sections or record["form"] == REFERENCE
    }
    rows = []
    for (net, record_form, scenario_name, step), predicted in table.items():
        if record_form != form or step != spice.MAX_STEP_PS:
            continue
        reference = table.get((net, REFERENCE, scenario_name, step))
        if reference is None:
            raise measure.MeasureError(f"net {net}, {scenario_name}: no reference run to compare with")
        row = {"net": net, "form": form, "scenario": scenario_name, "kind": predicted["kind"]}
        if predicted["kind"] == "glitch":
            row.update({
                "predicted_peak_v": predicted["peak_v"],
                "reference_peak_v": reference["peak_v"],
                "predicted_width_s": predicted["width_s"],
                "reference_width_s": reference["width_s"],
                "predicted_overshoot_v": predicted["overshoot_v"],
                "reference_overshoot_v": reference["overshoot_v"],
                "glitch_error_pct_vdd": measure.glitch_error_pct_vdd(predicted["peak_v"], reference["peak_v"], vdd),
            })
            rows.append(row)
            continue
        for sense in predicted["senses"]:
            entry = dict(row, sense=sense)
            entry["predicted_delay_s"] = predicted[f"delay_{sense}_s"]
            entry["reference_delay_s"] = reference[f"delay_{sense}_s"]
            entry["delay_error_ratio"] = measure.delay_error_ratio(entry["predicted_delay_s"], entry["reference_delay_s"])
            baseline = predicted["baseline"]
            if baseline:
                quiet_predicted = table[(net, form, baseline, step)]
                quiet_reference = table[(net, REFERENCE, baseline, step)]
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
