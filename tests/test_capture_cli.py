from pathlib import Path

import pytest

from idle_aggressor import cli, proof
from idle_aggressor.model import immunity
from idle_aggressor.simulation import capture

CASES = Path(__file__).parent / "cases"
SIGNOFF = Path(__file__).resolve().parent.parent / "signoff"
SHORT_NETS = CASES / "nets_two_short.toml"
ALLOWANCE_NETS = CASES / "nets_allowance.toml"
VDD = 0.70
STEP_V = VDD / 2 ** capture.STEPS


def stand_in_table(volts):
    # One threshold at every width and offset, with one immune offset
    entries = {}
    for cell in ("DHLx1_ASAP7_75t_R", "DLLx1_ASAP7_75t_R", "SDFHx2_ASAP7_75t_R"):
        for sense in immunity.SENSES:
            for width in (40.0, 2500.0):
                entries[(cell, sense, width, -0.1)] = (volts, STEP_V)
                entries[(cell, sense, width, 1.0)] = (None, VDD)
    return immunity.Table("tt", VDD, capture.CLOCK_SLEW_PS, entries)


@pytest.fixture(scope="module")
def glitch_file(setting, tmp_path_factory):
    folder = tmp_path_factory.mktemp("short_run")
    status = cli.main([
        "run", "--nets", str(SHORT_NETS), "--workers", "2", "--report", str(folder / "report.md"),
        "--spef-dir", str(folder / "spef"), "--config", str(SIGNOFF / "crosstalk.toml"),
        "--pending", str(SIGNOFF / "pending"), "--glitches", str(folder / "glitches.json"),
    ])
    assert status == 0
    return folder / "glitches.json"


def stand_in_boundary():
    def probe(length_um, stored, margin_v):
        return proof.Probe(length_um, 0.43, 130e-12, 700e-12, 0.45, margin_v,
                           ({"history_ps": None, "share": 0.3, "captured": stored, "folder": "edge0.3"},), 1.0)
    return proof.Boundary("m4_open_x3_sdf", "glitch_high_fall", "SDFHx2_ASAP7_75t_R", "fall",
                          probe(96, False, 0.027), probe(97, True, 0.025))


def run_capture(tmp_path, monkeypatch, glitch_file, volts, pending_rows="", allowance=ALLOWANCE_NETS):
    # The table, its setting checks and the allowance take stand-ins, so only the direct runs simulate.
    monkeypatch.setattr(capture, "build_table", lambda cells, chosen, workers=None: stand_in_table(volts))
    monkeypatch.setattr(capture, "setting_check", lambda table, chosen, workers=None: [])
    monkeypatch.setattr(proof, "measure_allowance", lambda *arguments: [stand_in_boundary()])
    monkeypatch.setattr(proof, "allowance_check",
                        lambda boundaries, *arguments: (boundaries[0], [boundaries[0].kept, boundaries[0].stored], 1.0))
    pending = tmp_path / "pending"
    pending.write_text((SIGNOFF / "pending").read_text() + pending_rows)
    report = tmp_path / "capture.md"
    status = cli.main([
        "capture", "--glitches", str(glitch_file), "--workers", "2", "--report", str(report),
        "--picture", str(tmp_path / "capture.png"), "--config", str(SIGNOFF / "crosstalk.toml"),
        "--pending", str(pending), "--allowance", str(allowance),
    ])
    return status, report


def test_short_nets_are_not_captured_and_their_direct_runs_agree(tmp_path, monkeypatch, glitch_file):
    status, report = run_capture(tmp_path, monkeypatch, glitch_file, 0.400)
    text = report.read_text()
    assert status == 0
    assert "Verdicts: 0 captured, 0 undecided and 4 not captured, of 4 pins and scenarios." in text
    assert "Direct runs: 2, of which 0 failed and 0 disagree with their verdict." in text
    assert text.count("| value kept | yes |") == 2
    assert "not captured above 48.68 mV" in text
    assert (tmp_path / "capture.png").is_file()


def test_verdict_that_the_direct_run_refutes_fails_unless_listed(tmp_path, monkeypatch, glitch_file, capsys):
    # A threshold of 5 mV calls every glitch captured, which the direct runs refute.
    status, report = run_capture(tmp_path, monkeypatch, glitch_file, 0.005)
    assert status == 1
    assert "verdict captured, and the direct run left the value; it is not listed in" in capsys.readouterr().err
    assert "Direct runs: 2, of which 0 failed and 2 disagree with their verdict." in report.read_text()


def test_listed_capture_miss_that_now_agrees_fails(tmp_path, monkeypatch, glitch_file, capsys):
    row = "missed_capture:m4_l20/glitch_high_fall/receiver  verdict captured, direct run kept, measured by make proof\n"
    status, _ = run_capture(tmp_path, monkeypatch, glitch_file, 0.400, row)
    assert status == 1
    assert "m4_l20/glitch_high_fall/receiver are listed as capture misses" in capsys.readouterr().err


def test_missing_glitch_file_fails(tmp_path, monkeypatch, capsys):
    status, _ = run_capture(tmp_path, monkeypatch, tmp_path / "glitches.json", 0.400)
    assert status == 1
    assert "does not exist; cli run --glitches writes it" in capsys.readouterr().err


def test_missing_allowance_set_fails(tmp_path, monkeypatch, glitch_file, capsys):
    status, _ = run_capture(tmp_path, monkeypatch, glitch_file, 0.400, allowance=tmp_path / "nets_allowance.toml")
    assert status == 1
    assert "nets_allowance.toml does not exist" in capsys.readouterr().err


def test_capture_with_no_glitches_and_no_nets_fails(tmp_path, capsys):
    status = cli.main(["capture", "--report", str(tmp_path / "capture.md"), "--picture", str(tmp_path / "capture.png"),
                       "--allowance", str(ALLOWANCE_NETS)])
    assert status == 1
    assert "capture needs a glitch file of a proof run, a capture set of its own, or both" in capsys.readouterr().err
