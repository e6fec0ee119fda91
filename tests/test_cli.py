from pathlib import Path

from idle_aggressor import cli, nets, proof, spice

CASES = Path(__file__).parent / "cases"
SIGNOFF = Path(__file__).resolve().parent.parent / "signoff"
SHORT_NETS = CASES / "nets_two_short.toml"


def test_run_with_an_unknown_cell_fails_and_writes_nothing(tmp_path, capsys):
    report = tmp_path / "report.md"
    status = cli.main([
        "run", "--nets", str(CASES / "bad_nets" / "unknown_cell.toml"), "--report", str(report),
        "--spef-dir", str(tmp_path / "spef"),
    ])
    assert status == 1
    assert "nokit" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_bench_with_garbled_nets_fails(capsys):
    assert cli.main(["bench", "glitch", "--nets", str(CASES / "bad_nets" / "not_toml.toml")]) == 1
    assert "not valid TOML" in capsys.readouterr().err


def test_pending_check_fails_on_an_accuracy_row(capsys):
    status = cli.main([
        "pending", "--check", "--file", str(CASES / "signoff" / "pending_spec_row"),
        "--config", str(CASES / "signoff" / "config.toml"),
    ])
    assert status == 1
    assert "crosstalk:spec:glitch_error" in capsys.readouterr().err


def test_pending_check_passes_on_rows_of_unbuilt_parts(capsys):
    status = cli.main([
        "pending", "--check", "--file", str(CASES / "signoff" / "pending_clean"),
        "--config", str(CASES / "signoff" / "config.toml"),
    ])
    assert status == 0
    assert "release1:quiet_reduction" in capsys.readouterr().out


def test_a_left_out_net_loses_its_earlier_spef(tmp_path, made_up_table):
    # Only the file names matter here, so the cell table's values are made up.
    net_list = nets.read_net_set(CASES / "nets_proof.toml")
    cli.write_spef_set(net_list, [], tmp_path, made_up_table)
    written = cli.write_spef_set(net_list, [net_list[0].name], tmp_path, made_up_table)
    assert written == [net.name for net in net_list[1:]]
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(
        f"{net.name}{suffix}" for net in net_list[1:] for suffix in (".spef", ".v")
    )


def test_bench_whose_reference_plan_passes_the_fixed_count_fails_naming_it(monkeypatch, setting, made_up_table, capsys):
    # The plan is refused before any net run, so the cell table may be made up.
    monkeypatch.setattr(cli, "characterise", lambda *arguments: made_up_table)
    status = cli.main(["bench", "delay", "--nets", str(CASES / "nets_wide_windows.toml"), "--workers", "1"])
    assert status == 1
    assert "up to 219 runs before any bisection, over its fixed count of 120" in capsys.readouterr().err


# FAILED NETS

def run_short_nets(tmp_path, *extra):
    return cli.main([
        "run", "--nets", str(SHORT_NETS), "--workers", "2", "--report", str(tmp_path / "report.md"),
        "--spef-dir", str(tmp_path / "spef"), "--config", str(SIGNOFF / "crosstalk.toml"),
        "--pending", str(SIGNOFF / "pending"), *extra,
    ])


def section(text, heading):
    return text.split(f"## {heading}\n", 1)[1].split("\n## ", 1)[0]


def test_run_with_one_garbled_deck_reports_the_other_net_and_fails(setting, tmp_path, monkeypatch, capsys):
    # A call to a subcircuit that no file defines makes ngspice exit with an error.
    render = spice.coupled_net_deck

    def garbled(circuit, scenario, *arguments):
        text, measures, vectors, plan = render(circuit, scenario, *arguments)
        if circuit.net.name == "m4_l20":
            text = text.replace("\n", "\nx_garbled vdd 0 nokit\n", 1)
        return text, measures, vectors, plan

    monkeypatch.setattr(spice, "coupled_net_deck", garbled)
    # An earlier run's SPEF of the failed net must go.
    (tmp_path / "spef").mkdir()
    (tmp_path / "spef" / "m4_l20.spef").write_text("*SPEF of an earlier run\n")

    status = run_short_nets(tmp_path)
    err = capsys.readouterr().err
    report = (tmp_path / "report.md").read_text()

    assert status == 1
    decks = [spice.runs_dir() / "tt" / "m4_l20" / form / scenario / "deck.sp"
             for form in (proof.FULL, proof.REFERENCE) for scenario in ("glitch_high_fall", "glitch_low_rise")]
    failed = section(report, "Failed nets")
    for deck in decks:
        assert f"| m4_l20 | `{deck}` | ngspice exited with 1; see {deck.parent / 'ngspice.log'} |" in failed
        assert f"failed: net m4_l20, deck {deck}: ngspice exited with 1" in err
    assert "m4_l25" not in failed
    glitch_rows = [line for line in section(report, "Glitch").splitlines() if line.startswith("| nets_two_short")]
    assert sorted(line.split(" | ")[1:3] for line in glitch_rows) == [
        ["m4_l25", "glitch_high_fall"], ["m4_l25", "glitch_low_rise"]]
    assert "Written as SPEF: m4_l25 (left out: m4_l20)." in report
    assert sorted(path.name for path in (tmp_path / "spef").iterdir()) == ["m4_l25.spef", "m4_l25.v"]
    assert "miss:" not in err


def test_run_whose_every_net_failed_writes_the_report_and_fails(setting, tmp_path, monkeypatch, made_up_table, capsys):
    # No ngspice run: the cell table is made up and both nets fail as ngspice would fail them.
    failed = {}
    for name in ("m4_l20", "m4_l25"):
        deck = tmp_path / "runs" / name / "deck.sp"
        failed[name] = [proof.Failure(name, f"{deck}: ngspice exited with 1; see {deck.parent / 'ngspice.log'}", deck)]
    monkeypatch.setattr(cli, "characterise", lambda net_list, chosen, workers: made_up_table)
    monkeypatch.setattr(proof, "simulate",
                        lambda jobs, chosen, table, workers=None, progress=False: proof.Simulation([], failed))

    status = run_short_nets(tmp_path, "--step-check", "m4_l20")
    err = capsys.readouterr().err
    report = (tmp_path / "report.md").read_text()

    assert status == 1
    for name, (failure,) in failed.items():
        reason = f"ngspice exited with 1; see {failure.deck.parent / 'ngspice.log'}"
        assert f"| {name} | `{failure.deck}` | {reason} |" in section(report, "Failed nets")
        assert f"failed: net {name}, deck {failure.deck}: {reason}\n" in err
    assert "No net was measured, so no bound was judged." in report
    assert "Written as SPEF: none (left out: m4_l20, m4_l25)." in report
    assert "Net m4_l20 failed, so its steps are not compared." in section(report, "Time step")
    assert not (tmp_path / "spef").exists() or not list((tmp_path / "spef").iterdir())
