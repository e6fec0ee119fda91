import math
from dataclasses import dataclass

from . import kit, measure, nets, spice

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


def average_pin_ff(net, table):
    # SPEF holds one stub a branch, so it takes the average of the two edges.
    return {branch.name: table.pin(branch.receiver).average_ff for branch in net.branches}


def simulate(jobs, chosen, table, workers=None):
    # A net with no reducible quiet line and no branch has a reduced form equal
    # to its full form, so the full run serves for both where both are asked for.
    keys = {job.key() for job in jobs}
    prepared, runs, copies = [], [], []
    for job in jobs:
        circuit = nets.build(job.net, job.form, job.sections, branch_pin_ff(job.net, job.scenario, table))
        twin = Job(job.net, FULL, job.scenario, job.max_step_ps)
        if job.form == PREDICTION and not circuit.reduced and not job.net.branches and twin.key() in keys:
            copies.append((job, twin))
            continue
        text, measures, vectors, _ = spice.coupled_net_deck(circuit, job.scenario, chosen, table, job.max_step_ps)
        prepared.append((spice.run_deck, (job.folder(chosen), text, measures, vectors)))
        runs.append((job, circuit))
    results = spice.run_parallel(prepared, workers)
    found = {job.key(): figures(job, circuit, result, chosen, table) for (job, circuit), result in zip(runs, results)}
    for job, twin in copies:
        found[job.key()] = dict(found[twin.key()], form=job.form, same_as=FULL)
    return [found[job.key()] for job in jobs]


def pin_figures(scenario, levels, clock_rising, time, clock, pin, vdd, edge_after, where):
    start, end = levels
    if scenario.kind == "glitch":
        edge = measure.clock_edge(time, clock, vdd, edge_after, where, clock_rising)
        return measure.glitch(time, pin, start, vdd, edge, where)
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
    edge_after = spice.timing(net, table).measured_edge_ps * 1e-12
    record = {"net": net.name, "form": job.form, "scenario": scenario.name, "kind": scenario.kind,
              "senses": scenario.senses, "baseline": scenario.baseline, "sections": job.sections,
              "max_step_ps": job.max_step_ps, "cpu_s": result.cpu_seconds}
    victim = waves[f"v({circuit.receiver_node(net.victim)})"]
    levels = scenario.level(net.victim)
    rising = spice.clock_rises(kit.driver(net.line(net.victim).driver), levels[0])
    record.update(pin_figures(scenario, levels, rising, time, clock, victim, vdd, edge_after, where))
    record["branch_pins"] = {
        branch.name: pin_figures(scenario, levels, rising, time, clock, waves[f"v({circuit.receiver_node(branch.name)})"], vdd,
                                 edge_after, f"{where}, branch {branch.name}")
        for branch in net.branches_of(net.victim)
    }
    return record


# PI STUB AGAINST THE WHOLE BRANCH

# At 1/(2 pi R C_far) the stub's y2 term shows in the real part of Y, which a
# low-frequency run cannot see.
STUB_AC_SHARE = 0.02
STUB_AC_MEASURES = ("whole_real", "whole_imag", "stub_real", "stub_imag")


def branch_elements(circuit, branch):
    resistors, ground = circuit.owned(branch)
    return {"resistors": resistors, "ground": ground, "pin": circuit.receiver_node(branch)}


def stub_check(net, branch, pin_ff, chosen):
    # pin_ff gives each branch's D-pin capacitance, as for nets.build.
    reduced = nets.build(net, PREDICTION, pin_ff=pin_ff)
    if branch not in reduced.stubs:
        raise measure.MeasureError(f"net {net.name}: branch {branch} is kept whole, so it has no stub to check")
    stub = reduced.stubs[branch]
    frequency = 1 / (2 * math.pi * stub.ohms * stub.far_ff * 1e-15)
    full = nets.build(net, FULL)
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
    return [check for check in checks if not check["error_share"] <= STUB_AC_SHARE]


# COMPARISON

# The victim's own receiver is pin "receiver", and a receiver on one of its
# branches is named by the branch.
RECEIVER_PIN = "receiver"


def pins(record):
    return {RECEIVER_PIN: record, **record.get("branch_pins", {})}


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
        if set(pins(predicted)) != set(pins(reference)):
            raise measure.MeasureError(f"net {net}, {scenario_name}: the {form} run measured pins "
                                       f"{sorted(pins(predicted))}, the reference run {sorted(pins(reference))}")
        baseline = None
        if predicted["baseline"]:
            baseline = (table[(net, form, predicted["baseline"], step)], table[(net, REFERENCE, predicted["baseline"], step)])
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
