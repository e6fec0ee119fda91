import math
import random
from collections import Counter
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from idle_aggressor import align, cli, measure, nets, proof, spice

CASES = Path(__file__).resolve().parent / "cases"
NETS = {net.name: net for net in nets.read_net_set(CASES / "nets_development.toml")}
DELAY_NET = NETS["m4_l115_dw"]
GLITCH_NET = NETS["m4_l120_pair"]


# DELAY STAND-IN

# The opposite scenario slows the victim most at LATE_PEAK_PS, the same one
# speeds it most at EARLY_DIP_PS; both lie inside the window of -30 to 20 ps.
# The search ends at -11.25 ps, nearer the peak than any reference grid shift,
# and at 13.75 ps, farther from the dip than the grid shift 12.5 ps.
LATE_PEAK_PS = -11.0
EARLY_DIP_PS = 12.0
BUMP_WIDTH_PS = 25.0


def bump(shift_ps, centre_ps):
    return math.exp(-((shift_ps - centre_ps) / BUMP_WIDTH_PS) ** 2)


def smooth_delays(scenario_name, shift_ps):
    # Early and late stage delay in ps
    if scenario_name.endswith("_opposite"):
        return 90.0, 100.0 + 10.0 * bump(shift_ps, LATE_PEAK_PS)
    if scenario_name.endswith("_same"):
        return 80.0 - 8.0 * bump(shift_ps, EARLY_DIP_PS), 85.0
    return 90.0, 92.0


def stage_delay_ps(scenario_name, sense, shift_ps):
    early, late = smooth_delays(scenario_name, shift_ps)
    return late if sense == "late" else early


def steep(slope):
    # Below 40 ps the delay bound is its floor of 2 ps.
    def delays(scenario_name, shift_ps):
        return 20.0, 20.0 + slope * (shift_ps + 30.0)
    return delays


# GLITCH STAND-IN

# Each switching line adds a triangle PULSE_DELAY_PS after its shift, and the
# quiet victim has a small one of its own at the quiet shift given.
PULSE_HALF_WIDTH_PS = 20.0
PULSE_DELAY_PS = 40.0
NORMAL_V, OPPOSED_V, QUIET_V = 0.2, -0.1, 0.05


def triangle(time_ps, centre_ps):
    return np.clip(1.0 - np.abs(time_ps - centre_ps) / PULSE_HALF_WIDTH_PS, 0.0, None)


def glitch_figures(job, table, quiet_shift_ps):
    plan = spice.timing(job.net, table)
    time_ps = np.arange(0.0, plan.stop_ps, 0.5)
    shifts = spice.line_shifts(job.net, dict(job.shifts))

    def centre(shift_ps):
        return plan.measured_edge_ps + shift_ps + PULSE_DELAY_PS

    excursion = QUIET_V * triangle(time_ps, centre(quiet_shift_ps))
    for name in nets.switching(job.net, job.scenario):
        height = OPPOSED_V if job.net.line(name).opposed else NORMAL_V
        excursion = excursion + height * triangle(time_ps, centre(shifts[name]))
    found = {"trace": (time_ps * 1e-12, excursion)}
    if not job.trace_only:
        found.update(peak_v=float(excursion.max()), overshoot_v=max(0.0, -float(excursion.min())),
                     width_s=PULSE_HALF_WIDTH_PS * 1e-12, branch_pins={})
    return found


# SIMULATION STAND-IN

def never_broken(number, folder):
    return None


def stand_in(monkeypatch, delays=smooth_delays, quiet_shift_ps=0.0, broken=never_broken, asked=None):
    """Every round that the runner starts, as the (job, record) pairs it made.

    broken(round number, run folder) gives "run" for a run that fails as
    ngspice fails it, "figures" for one whose pin did not start at its rail,
    or None. Each round's run folders are appended to asked."""
    rounds = []

    def run_parallel(prepared, workers, names=None, heading="", keep_failures=False):
        assert keep_failures
        rounds.append([])
        folders = [arguments[0] for _, arguments in prepared]
        if asked is not None:
            asked.append(folders)
        return [spice.FailedRun(f"{folder / 'deck.sp'}: ngspice exited with 1; see {folder / 'ngspice.log'}")
                if broken(len(rounds), folder) == "run" else None for folder in folders]

    def figures(job, circuit, result, chosen, table):
        if broken(len(rounds), job.folder(chosen)) == "figures":
            measure.check_start(0.35, 0, 0.7, f"{job.folder(chosen)}, pin of victim")
        scenario = job.scenario
        record = {"net": job.net.name, "form": job.form, "scenario": scenario.name, "kind": scenario.kind,
                  "senses": scenario.senses, "baseline": scenario.baseline, "sections": job.sections,
                  "max_step_ps": job.max_step_ps, "cpu_s": 1.0}
        if scenario.kind == "glitch":
            record.update(glitch_figures(job, table, quiet_shift_ps))
        else:
            early, late = delays(scenario.name, spice.line_shifts(job.net, dict(job.shifts))["aggressor"])
            record.update(branch_pins={}, delay_early_s=early * 1e-12, delay_late_s=late * 1e-12)
        rounds[-1].append((job, record))
        return record

    monkeypatch.setattr(spice, "run_parallel", run_parallel)
    monkeypatch.setattr(proof, "figures", figures)
    return rounds


def jobs_of(net, scenario_names, kinds=("delay", "glitch")):
    return [job for job in proof.jobs_for([net], kinds) if job.scenario.name in scenario_names]


def by_scenario(records):
    return {(record["scenario"], record["form"]): record for record in records}


def per_round(rounds, scenario_name, reference):
    return [len([job for job, _ in batch
                 if job.scenario.name == scenario_name and (job.form == proof.REFERENCE) == reference])
            for batch in rounds]


# DELAY

def test_delay_search_finds_the_interior_worst_and_the_reference_runs_its_grid(monkeypatch, setting, made_up_table):
    rounds = stand_in(monkeypatch)
    jobs = jobs_of(DELAY_NET, ("delay_rise_opposite", "delay_rise_same"))
    records = by_scenario(proof.simulate(jobs, setting, made_up_table).records)
    window = {"aggressor": DELAY_NET.line("aggressor").window()}
    final_step = align.first_steps(window)["aggressor"] / 2 ** (align.REFINE_STEPS - 1)
    grid = [shifts["aggressor"] for shifts in align.reference_grid(window)]

    for scenario_name, sense, centre, pick in (("delay_rise_opposite", "late", LATE_PEAK_PS, max),
                                               ("delay_rise_same", "early", EARLY_DIP_PS, min)):
        reduced = records[(scenario_name, proof.PREDICTION)]
        reference = records[(scenario_name, proof.REFERENCE)]
        choice = reduced["shifts"][sense]["aggressor"]
        assert abs(choice - centre) <= final_step
        assert reduced[f"delay_{sense}_s"] == pytest.approx(stage_delay_ps(scenario_name, sense, choice) * 1e-12)
        worst = pick(grid + [choice], key=lambda shift: stage_delay_ps(scenario_name, sense, shift))
        assert reference["shifts"][sense]["aggressor"] == pytest.approx(worst)

        samples = [dict(job.shifts) for job, _ in rounds[0]
                   if job.scenario.name == scenario_name and job.form != proof.REFERENCE]
        assert samples == align.delay_samples(window)
        step = align.first_steps(window)["aggressor"]
        seen = [shifts["aggressor"] for shifts in samples]
        for number, batch in enumerate(rounds[1:1 + align.REFINE_STEPS]):
            asked = [dict(job.shifts)["aggressor"] for job, _ in batch
                     if job.scenario.name == scenario_name and job.form != proof.REFERENCE]
            assert asked or number > 0
            for shift in asked:
                assert min(abs(shift - earlier) for earlier in seen) == pytest.approx(step)
            seen += asked
            step /= 2
        searched = per_round(rounds, scenario_name, reference=False)
        assert searched[0] == align.DELAY_SAMPLES
        assert all(count <= 2 for count in searched[1:1 + align.REFINE_STEPS])
        assert not any(searched[1 + align.REFINE_STEPS:])
        assert reduced["alignment_runs"] == sum(searched)

        checked = per_round(rounds, scenario_name, reference=True)
        assert checked[0] == len(grid)
        assert sum(checked) <= len(grid) + len(reduced["senses"])
        assert reference["alignment_runs"] == sum(checked)


def test_reference_delay_moving_past_a_quarter_of_the_bound_between_grid_shifts_raises(
        monkeypatch, setting, made_up_table):
    # 2.5 ps at 0.21 ps a ps moves the delay 0.525 ps, 0.26 of the 2 ps bound
    stand_in(monkeypatch, steep(0.21))
    jobs = jobs_of(DELAY_NET, ("delay_rise_opposite",))
    with pytest.raises(align.AlignmentError, match=r"delay_rise_opposite, reference, late .*0\.26 of the delay bound"):
        proof.simulate(jobs, setting, made_up_table)


def test_reference_delay_moving_just_under_a_quarter_of_the_bound_passes(monkeypatch, setting, made_up_table):
    # 2.5 ps at 0.19 ps a ps moves the delay 0.475 ps, 0.24 of the 2 ps bound
    stand_in(monkeypatch, steep(0.19))
    jobs = jobs_of(DELAY_NET, ("delay_rise_opposite",))
    records = by_scenario(proof.simulate(jobs, setting, made_up_table).records)
    assert records[("delay_rise_opposite", proof.REFERENCE)]["shifts"] == {"late": {"aggressor": 20.0}}


# GLITCH

# With the quiet pulse at 0 ps the worst reference run is the search's choice,
# run after the window ends; at 30 ps it is the third window end.
@pytest.mark.parametrize("quiet_shift_ps", [0.0, 30.0])
def test_glitch_pair_keeps_the_opposed_pulse_apart_and_the_reference_takes_its_worst_run(
        monkeypatch, setting, made_up_table, quiet_shift_ps):
    rounds = stand_in(monkeypatch, quiet_shift_ps=quiet_shift_ps)
    records = by_scenario(proof.simulate(proof.jobs_for([GLITCH_NET], ("glitch",)), setting, made_up_table).records)
    made = [pair for batch in rounds for pair in batch]
    ends = align.combinations({"first": [-30.0, 30.0], "second": [-30.0, 30.0]})
    # Both pulses peak PULSE_DELAY_PS after their shift, so the peak-aligned
    # point is the middle of the windows.
    middle = align.frozen({"first": 0.0, "second": 0.0})

    for scenario_name in ("glitch_high_fall", "glitch_low_rise"):
        reduced = records[(scenario_name, proof.PREDICTION)]
        reference = records[(scenario_name, proof.REFERENCE)]
        shifts = reduced["shifts"]
        assert shifts["first"] == pytest.approx(quiet_shift_ps)
        assert abs(shifts["first"] - shifts["second"]) >= PULSE_HALF_WIDTH_PS
        assert reduced["peak_v"] == pytest.approx(NORMAL_V + QUIET_V)

        runs = [(job, record) for job, record in made
                if job.scenario.name == scenario_name and job.form == proof.REFERENCE]
        expected = [align.frozen(end) for end in ends]
        expected += [item for item in (align.frozen(shifts), middle) if item not in expected]
        assert [job.shifts for job, _ in runs] == expected
        peaks = sorted(record["peak_v"] for _, record in runs)
        assert peaks[-1] > peaks[-2]
        worst_job, worst = max(runs, key=lambda pair: pair[1]["peak_v"])
        assert (reference["peak_v"], reference["shifts"]) == (worst["peak_v"], dict(worst_job.shifts))
        assert reference["alignment_runs"] == len(runs)

        searched = Counter(job.scenario.name for job, _ in made
                           if job.form != proof.REFERENCE and job.scenario.name.startswith(scenario_name))
        assert searched == {f"{scenario_name}_still": 1, f"{scenario_name}_alone_first": 1,
                            f"{scenario_name}_alone_second": 1, scenario_name: 1}
        assert reduced["alignment_runs"] == sum(searched.values())


# ORDER

def test_records_come_back_one_per_job_in_the_order_asked(monkeypatch, setting, made_up_table):
    stand_in(monkeypatch)
    jobs = proof.jobs_for([DELAY_NET, GLITCH_NET], ("delay", "glitch"))
    opposite = next(job for job in jobs if job.scenario.name == "delay_fall_opposite" and job.form == proof.REFERENCE)
    given = replace(opposite, shifts=(("aggressor", 5.0),))
    jobs.append(given)
    random.Random(3).shuffle(jobs)

    records = proof.simulate(jobs, setting, made_up_table).records
    assert [(record["net"], record["scenario"], record["form"]) for record in records] == [
        (job.net.name, job.scenario.name, job.form) for job in jobs]
    aligned = [bool(nets.windowed(job.net, job.scenario)) and not job.shifts for job in jobs]
    assert ["shifts" in record for record in records] == aligned
    assert {False, True} <= set(aligned)
    assert records[jobs.index(given)]["delay_late_s"] == pytest.approx(stage_delay_ps("delay_fall_opposite", "late", 5.0) * 1e-12)


# FAILED NETS

# Each case: the net that fails, the other net, how its runs fail, the round
# in which they fail, and which of its run folders of that round fail.
FAILED_NETS = {
    # A reference run at the ends of the windows, in the glitch search's first round
    "first_round_run": (GLITCH_NET, DELAY_NET, "run", 1,
                        lambda folder: folder.parent.name == proof.REFERENCE
                        and folder.name == "glitch_high_fall_first_-30ps_second_-30ps"),
    # The full form at the glitch search's choice, in its second round
    "search_choice_run": (GLITCH_NET, DELAY_NET, "run", 2,
                          lambda folder: folder.parent.name == proof.FULL and folder.name.startswith("glitch_low_rise_")),
    # A quiet delay run, which no search asks for
    "plain_figures": (DELAY_NET, GLITCH_NET, "figures", 1,
                      lambda folder: folder.parent.name == proof.REFERENCE and folder.name == "delay_rise_quiet"),
    # The delay search's refinements, run in the full form as the reduced form's twin
    "refinement_figures": (DELAY_NET, GLITCH_NET, "figures", 2, lambda folder: folder.parent.name == proof.FULL),
}


def comparable(record):
    # Traces as lists, since arrays do not compare as one truth value.
    return {key: [list(part) for part in value] if key == "trace" else value for key, value in record.items()}


@pytest.mark.parametrize("case", sorted(FAILED_NETS))
def test_a_failed_net_is_dropped_and_the_other_net_keeps_its_records(monkeypatch, setting, made_up_table, case):
    failing, other, stage, failing_round, matches = FAILED_NETS[case]
    jobs = proof.jobs_for([GLITCH_NET, DELAY_NET], ("delay", "glitch"))
    stand_in(monkeypatch)
    clean = proof.simulate(jobs, setting, made_up_table)
    alone = stand_in(monkeypatch)
    proof.simulate([job for job in jobs if job.net == other], setting, made_up_table)

    def broken(number, folder):
        return stage if number == failing_round and failing.name in folder.parts and matches(folder) else None

    asked = []
    stand_in(monkeypatch, broken=broken, asked=asked)
    simulation = proof.simulate(jobs, setting, made_up_table)

    assert clean.failed == {} and list(simulation.failed) == [failing.name]
    expected = [folder for folder in asked[failing_round - 1] if broken(failing_round, folder)]
    failures = simulation.failed[failing.name]
    assert expected and sorted(failure.deck for failure in failures) == sorted(folder / "deck.sp" for folder in expected)
    for failure in failures:
        start = str(failure.deck) if stage == "run" else f"{failure.deck.parent}, pin of victim: 0.3500 V at the start"
        assert failure.error.startswith(start)

    # No run of the failed net is asked for after its failure, and the other net's search runs to its end.
    assert not any(failing.name in folder.parts for batch in asked[failing_round:] for folder in batch)
    assert len(asked) == max(failing_round, len(alone))
    assert [comparable(record) for record in simulation.records] == [
        comparable(record) for record in clean.records if record["net"] == other.name]


def test_bench_with_a_failed_run_fails_naming_the_net_its_deck_and_error(monkeypatch, setting, made_up_table, capsys):
    monkeypatch.setattr(cli, "characterise", lambda net_list, chosen, workers: made_up_table)
    asked = []

    def broken(number, folder):
        return "run" if folder.parent.name == proof.REFERENCE and folder.name == "delay_fall_quiet" else None

    stand_in(monkeypatch, broken=broken, asked=asked)
    status = cli.main(["bench", "delay", "--nets", str(CASES / "nets_development.toml"), "--net", DELAY_NET.name])
    output = capsys.readouterr()
    (deck,) = [folder / "deck.sp" for batch in asked for folder in batch if broken(0, folder)]
    assert status == 1
    assert output.out == ""
    assert f"error: bench delay: net {DELAY_NET.name}, deck {deck}: ngspice exited with 1" in output.err
