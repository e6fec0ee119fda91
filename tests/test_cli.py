from pathlib import Path

from idle_aggressor import cli, nets

CASES = Path(__file__).parent / "cases"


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
