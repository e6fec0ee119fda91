from datetime import datetime, timezone
from pathlib import Path

import pytest

from idle_aggressor import cli, kit, proof
from idle_aggressor.model import nets
from idle_aggressor.outputs import report
from idle_aggressor.simulation import measure, spice

from test_spice import longest_net_job

CASES = Path(__file__).resolve().parent / "cases"
DEVELOPMENT = CASES / "nets_development.toml"
NETS = {net.name: net for net in nets.read_net_set(DEVELOPMENT)}
WHEN = datetime(2026, 1, 2, 3, 4, tzinfo=timezone.utc)


def scenario_named(net, name):
    return next(scenario for scenario in nets.scenarios(net) if scenario.name == name)


# JOBS

def test_a_job_at_another_tolerance_runs_in_a_folder_of_its_own(setting):
    net = NETS["m4_l100"]
    scenario = scenario_named(net, "glitch_high_fall")
    own, default = proof.Job(net, nets.FULL, scenario), proof.Job(net, nets.FULL, scenario, abstol_a=1e-12)
    assert own.folder(setting).name == "glitch_high_fall"
    assert default.folder(setting).name == "glitch_high_fall_abstol1e-12"
    assert own.key() != default.key()


def test_deck_takes_the_tolerance_it_is_given(setting, made_up_table):
    net = NETS["m4_l100"]
    circuit = nets.build(net, nets.FULL)
    scenario = scenario_named(net, "glitch_high_fall")
    own = spice.coupled_net_deck(circuit, scenario, setting, made_up_table)[0]
    default = spice.coupled_net_deck(circuit, scenario, setting, made_up_table, abstol_a=1e-12)[0]
    assert f" abstol={spice.ABSTOL_A:g}\n" in own
    assert " abstol=1e-12\n" in default
    assert own.replace(f" abstol={spice.ABSTOL_A:g}\n", " abstol=1e-12\n") == default


# PAIRS

def asked_pairs(monkeypatch, net_names, forms):
    asked = []

    def run_pairs(pairs, labels, chosen, table, workers):
        asked.extend(pairs)
        return [], []

    monkeypatch.setattr(proof, "run_pairs", run_pairs)
    proof.tolerance_study([NETS[name] for name in net_names], forms, None, None)
    return asked


def test_every_scenario_and_form_runs_at_both_tolerances(monkeypatch):
    # m4_l140_avq has a reduced quiet line, so its reduced form is a form of its own.
    pairs = asked_pairs(monkeypatch, ["m4_l140_avq"], (nets.PREDICTION, nets.REFERENCE))
    scenarios = [scenario.name for scenario in nets.scenarios(NETS["m4_l140_avq"])]
    assert [(first.form, first.scenario.name) for first, _ in pairs] == [
        (form, name) for form in (nets.PREDICTION, nets.REFERENCE) for name in scenarios]
    assert {(first.abstol_a, second.abstol_a) for first, second in pairs} == {(spice.DEFAULT_ABSTOL_A, None)}
    assert all(first.key()[:-1] == second.key()[:-1] for first, second in pairs)


def test_a_reduced_form_equal_to_its_full_form_is_left_to_it(monkeypatch):
    both = asked_pairs(monkeypatch, ["m4_l100"], (nets.PREDICTION, nets.FULL))
    assert {first.form for first, _ in both} == {nets.FULL}
    alone = asked_pairs(monkeypatch, ["m4_l100"], (nets.PREDICTION,))
    assert {first.form for first, _ in alone} == {nets.PREDICTION}


@pytest.mark.parametrize("net_names, forms, words", [
    ([], (nets.FULL,), "at least one net and one form"),
    (["m4_l100"], (), "at least one net and one form"),
    (["m4_l100"], (nets.FULL, "nokit"), "has no form nokit"),
])
def test_a_study_of_nothing_or_of_an_unknown_form_raises(monkeypatch, net_names, forms, words):
    with pytest.raises(measure.MeasureError, match=words):
        asked_pairs(monkeypatch, net_names, forms)


def record(form, scenario, peak_v, width_s, cpu_s, side=None):
    found = {"net": "m6_l600_vbr", "form": form, "scenario": scenario, "kind": "glitch", "peak_v": peak_v,
             "width_s": width_s, "cpu_s": cpu_s}
    if side is not None:
        found["branch_pins"] = {"side": {"peak_v": side, "width_s": width_s}}
    return found


def test_paired_rows_give_each_figure_at_each_pin_with_its_difference():
    rows = proof.paired_rows(record("reduced", "glitch_high_fall", 0.1090, 1341e-12, 320.0, side=0.1085),
                             record("reduced", "glitch_high_fall", 0.1091, 1342e-12, 20.0, side=0.1084),
                             spice.TOLERANCES)
    assert [(row["pin"], row["figure"]) for row in rows] == [
        ("receiver", "peak_v"), ("receiver", "width_s"), ("side", "peak_v"), ("side", "width_s")]
    assert rows[0]["default"] == 0.1090 and rows[0]["decks"] == 0.1091
    assert rows[0]["difference"] == pytest.approx(0.0001)
    assert rows[2]["difference"] == pytest.approx(-0.0001)
    assert rows[1]["difference"] == pytest.approx(1e-12)
    assert {(row["default_cpu_s"], row["decks_cpu_s"]) for row in rows} == {(320.0, 20.0)}


def test_paired_runs_with_other_pins_raise():
    with pytest.raises(measure.MeasureError, match="the default run measured pins .* the decks run"):
        proof.paired_rows(record("full", "glitch_low_rise", 0.1, 1e-9, 1.0, side=0.1),
                          record("full", "glitch_low_rise", 0.1, 1e-9, 1.0), spice.TOLERANCES)


# REPORT

def row(form, scenario, figure, default, decks, default_cpu_s, decks_cpu_s, pin=spice.RECEIVER_PIN):
    return {"net": "m6_l600_vbr", "form": form, "scenario": scenario, "pin": pin, "figure": figure,
            "default": default, "decks": decks, "difference": decks - default,
            "default_cpu_s": default_cpu_s, "decks_cpu_s": decks_cpu_s}


# Unequal differences, the larger first in one scenario and last in the other
ROWS = [
    row("reduced", "glitch_high_fall", "peak_v", 0.10900, 0.10902, 320.0, 20.0),
    row("reduced", "glitch_high_fall", "peak_v", 0.10800, 0.10799, 320.0, 20.0, pin="side"),
    row("reduced", "glitch_high_fall", "width_s", 1341.00e-12, 1341.03e-12, 320.0, 20.0),
    row("reduced", "delay_rise_quiet", "delay_early_s", 571.20e-12, 571.21e-12, 400.0, 30.0),
    row("reduced", "delay_rise_quiet", "delay_late_s", 571.20e-12, 571.16e-12, 400.0, 30.0),
    row("reference", "delay_rise_quiet", "delay_late_s", 576.80e-12, 576.81e-12, 900.0, 45.0),
    row("reference", "delay_rise_quiet", "delay_early_s", 576.80e-12, 576.78e-12, 900.0, 45.0),
]


@pytest.mark.parametrize("rows", [ROWS, ROWS[::-1]])
def test_tolerance_report_gives_the_largest_difference_by_net_and_form(rows):
    study = proof.ToleranceStudy(rows, [], proof.agreement(rows), (nets.PREDICTION, nets.REFERENCE))
    text = report.tolerance_report("make tolerance", WHEN, spice.setting("tt"), study)
    assert text.startswith("# Newton's current tolerance at tt\n\n")
    assert "written by `make tolerance` on 2026-01-02 at 03:04 UTC" in text
    assert ("| Net | Form | Scenarios | Peak glitch (mV) | Glitch width (ps) | Stage delay (ps) | CPU at 1 pA (s) | "
            "CPU at 10 pA (s) | CPU, 1 pA over 10 pA |") in text
    assert "| m6_l600_vbr | reduced | 2 | 0.0200 | 0.0300 | 0.0400 | 720.0 | 50.0 | 14.40 |" in text
    assert "| m6_l600_vbr | reference | 1 |  |  | 0.0200 | 900.0 | 45.0 | 20.00 |" in text
    assert ("Largest differences: +0.0200 mV of peak on m6_l600_vbr, reduced form, glitch_high_fall, pin receiver; "
            "-0.0400 ps of delay_late on m6_l600_vbr, reduced form, delay_rise_quiet, pin receiver.") in text
    assert text.endswith("Every figure agrees within 0.05 mV and 0.05 ps; the largest differences are 0.0200 mV, "
                         "0.0400 ps.\n")


def test_tolerance_report_names_a_failed_run_from_the_project_root_and_does_not_agree():
    folder = kit.ROOT / "build" / "runs" / "tt" / "m6_l600_vbr" / "reference" / "glitch_low_rise"
    failure = proof.Failure("m6_l600_vbr", f"{folder}/deck.sp: ngspice reported 'timestep too small'; see "
                            f"{folder}/ngspice.log", folder / "deck.sp")
    rows = ROWS[:3]
    study = proof.ToleranceStudy(rows, [failure], proof.agreement(rows, [failure]), (nets.PREDICTION,))
    text = report.tolerance_report("make tolerance", WHEN, spice.setting("tt"), study)
    assert ("| m6_l600_vbr | reference | glitch_low_rise | ngspice reported 'timestep too small'; see "
            "build/runs/tt/m6_l600_vbr/reference/glitch_low_rise/ngspice.log |") in text
    assert "and 1 of the runs failed." in text


def test_tolerance_report_of_no_row_says_so():
    failure = proof.Failure("m4_l100", "deck.sp: ngspice exited with 1", Path("/runs/m4_l100/full/glitch_high_fall/deck.sp"))
    study = proof.ToleranceStudy([], [failure], proof.agreement([], [failure]), (nets.FULL,))
    text = report.tolerance_report("make tolerance", WHEN, spice.setting("tt"), study)
    assert "No scenario ran at both tolerances." in text
    assert "no glitch figure, no figure in ps, and 1 of the runs failed." in text


# COMMAND

def made_up_study(rows):
    def study(net_list, forms, chosen, table, workers=None):
        assert [net.name for net in net_list] == ["m4_l100"]
        return proof.ToleranceStudy(rows, [], proof.agreement(rows), tuple(forms))
    return study


@pytest.mark.parametrize("rows, status", [(ROWS, 0), (ROWS + [row("full", "glitch_low_rise", "peak_v", 0.1, 0.10006,
                                                                  1.0, 1.0)], 1)])
def test_tolerance_command_writes_its_report_and_fails_on_a_difference_past_a_bound(
        tmp_path, monkeypatch, made_up_table, capsys, rows, status):
    monkeypatch.setattr(cli, "characterise", lambda *arguments: made_up_table)
    monkeypatch.setattr(proof, "tolerance_study", made_up_study(rows))
    path = tmp_path / "tolerance.md"
    assert cli.main(["tolerance", "--nets", str(DEVELOPMENT), "--net", "m4_l100", "--net", "m4_l100",
                     "--report", str(path), "--command-line", "make tolerance"]) == status
    assert "written by `make tolerance`" in path.read_text()
    assert ("Not every figure agrees" in capsys.readouterr().err) == bool(status)


def test_tolerance_command_with_a_net_in_no_set_fails(tmp_path, capsys):
    status = cli.main(["tolerance", "--nets", str(DEVELOPMENT), "--net", "nosuch", "--report", str(tmp_path / "t.md")])
    assert status == 1
    assert "--net names nosuch, which is in none of the net sets" in capsys.readouterr().err
    assert not (tmp_path / "t.md").exists()


def test_tolerance_command_with_garbled_nets_fails(tmp_path, capsys):
    status = cli.main(["tolerance", "--nets", str(CASES / "bad_nets" / "not_toml.toml"), "--net", "m4_l100",
                       "--report", str(tmp_path / "t.md")])
    assert status == 1
    assert "not valid TOML" in capsys.readouterr().err


# LONGEST NET

# The run at ngspice's default tolerance holds one core for minutes, and each
# pytest worker takes whole files, so it stands beside short tests only.

def test_newton_current_tolerance_keeps_the_glitch_of_the_longest_net(setting, cell_table):
    # Reduced-form runs at ngspice's default 1 pA and at the decks' tolerance
    pair = [longest_net_job(abstol) for abstol in (spice.DEFAULT_ABSTOL_A, None)]
    rows, failures = proof.run_pairs([pair], spice.TOLERANCES, setting, cell_table, workers=2)

    assert failures == []
    assert " abstol=1e-12\n" in (pair[0].folder(setting) / "deck.sp").read_text()
    assert f" abstol={spice.ABSTOL_A:g}\n" in (pair[1].folder(setting) / "deck.sp").read_text()
    assert spice.ABSTOL_A != spice.DEFAULT_ABSTOL_A
    assert sorted((row["pin"], row["figure"]) for row in rows) == [
        ("receiver", "peak_v"), ("receiver", "width_s"), ("side", "peak_v"), ("side", "width_s")]
    assert proof.agreement(rows, failures).agrees
