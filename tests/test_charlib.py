import json
import re
from datetime import datetime, timezone
from pathlib import Path

import numpy as np
import pytest

from idle_aggressor import cli, kit
from idle_aggressor.outputs import charlib_report
from idle_aggressor.simulation import charlib, drivers, peer, point, spice

CASES = Path(__file__).resolve().parent / "cases" / "charlib"
SMALL_FLOP = "DFFHQNx1_ASAP7_75t_R"
LARGE_FLOP = "DFFHQNx3_ASAP7_75t_R"
CLOCK_GATE = "ICGx2_ASAP7_75t_R"
WHEN = datetime(2026, 1, 1, 12, 0, tzinfo=timezone.utc)


def charlib_subckt(text, name):
    # CharLib's own lookup: the first line holding SUBCKT and the name, both upper case
    return next(line for line in text.splitlines() if name in line.upper() and "SUBCKT" in line.upper())


# CONFIGURATION

def test_flip_flop_runs_at_one_clock_slew_as_its_whole_ramp(fresh_setting, tmp_path):
    data = charlib.configuration(SMALL_FLOP, fresh_setting, tmp_path, "ngspice-shared", 20.0)
    settings, cells = data["settings"], data["cells"]
    assert list(cells) == ["DFFHQNX1_ASAP7_75T_R"]
    own = cells["DFFHQNX1_ASAP7_75T_R"]
    assert own["clock_slew"] == 25.0
    assert own["slews"] == [spice.DATA_RAMP_PS]
    assert own["loads"] == [0.00072, 0.00144, 0.00288, 0.00576, 0.01152, 0.02304, 0.04608]
    assert own["inputs"] == ["D"] and own["outputs"] == ["QN"] and own["clock"] == "posedge CLK"
    assert own["functions"] == "QN<=!D"
    assert own["setup_time_range"] == [1.0, 400.0] and own["hold_time_range"] == [1.0, 400.0]
    assert settings["logic_thresholds"] == {"low": 0.1, "high": 0.9, "high_to_low": 0.5, "low_to_high": 0.5}
    assert settings["named_nodes"]["vdd"] == {"name": "VDD", "voltage": 0.7}
    assert settings["units"] == {"time": "ps", "voltage": "V", "capacitive_load": "pF"}
    assert settings["simulator"] == "ngspice-shared"


def test_clock_gate_takes_every_slew_as_its_ramp(fresh_setting, tmp_path):
    data = charlib.configuration(CLOCK_GATE, fresh_setting, tmp_path, "ngspice-subprocess")
    own = data["cells"]["ICGX2_ASAP7_75T_R_ENABLED"]
    assert own["slews"] == [6.25, 12.5, 25.0, 50.0, 100.0, 200.0, 400.0]
    assert own["functions"] == "GCLK=CLK" and own["inputs"] == ["CLK"] and "clock" not in own


def test_configuration_refuses_slews_off_the_grid(fresh_setting, tmp_path):
    with pytest.raises(charlib.CharlibError, match="not one of the grid"):
        charlib.configuration(SMALL_FLOP, fresh_setting, tmp_path, "ngspice-shared", 30.0)
    with pytest.raises(charlib.CharlibError, match="not one of the grid"):
        charlib.configuration(SMALL_FLOP, fresh_setting, tmp_path, "ngspice-shared")
    with pytest.raises(charlib.CharlibError, match="every slew in one run"):
        charlib.configuration(CLOCK_GATE, fresh_setting, tmp_path, "ngspice-shared", 20.0)


def test_unknown_cell_is_refused(fresh_setting, tmp_path):
    with pytest.raises(kit.KitError):
        charlib.configuration("nokit_DFF", fresh_setting, tmp_path, "ngspice-shared", 20.0)


@pytest.mark.parametrize("cell", [SMALL_FLOP, LARGE_FLOP])
def test_charlib_finds_the_flip_flop_itself(fresh_setting, cell):
    text = charlib.netlist_text(cell)
    line = charlib_subckt(text, charlib.charlib_name(cell))
    assert line.split()[:2] == [".subckt", cell]
    # The kit file's order would have given CharLib a parasitic block.
    kit_text = Path(kit.prepare_cell(cell)).read_text()
    assert charlib_subckt(kit_text, charlib.charlib_name(cell)).split()[1] != cell


def test_clock_gate_is_wrapped_enabled(fresh_setting):
    text = charlib.netlist_text(CLOCK_GATE)
    line = charlib_subckt(text, charlib.charlib_name(CLOCK_GATE))
    assert line.split() == [".subckt", "ICGX2_ASAP7_75T_R_ENABLED", "VSS", "VDD", "CLK", "GCLK"]
    call = next(words for words in (line.split() for line in text.splitlines()) if words[:1] == ["x_cell"])
    levels = dict(zip(kit.pins(CLOCK_GATE), call[1:-1]))
    assert call[-1] == CLOCK_GATE
    assert levels == {"VSS": "VSS", "VDD": "VDD", "CLK": "CLK", "ENA": "VDD", "GCLK": "GCLK", "SE": "VSS"}
    assert len(re.findall(rf"(?im)^\.subckt\s+{CLOCK_GATE}\s", text)) == 1


def test_model_file_loads_osdi_before_the_circuit(fresh_setting):
    text = charlib.models_text(fresh_setting)
    lines = text.splitlines()
    assert lines[:5] == ["* models for CharLib at tt", ".control", f"pre_osdi {kit.osdi_model()}",
                         "set num_threads=1", ".endc"]
    assert f".include {fresh_setting.header}" in lines
    assert ".option klu itl1=1000 itl2=1000" in lines


def test_setup_folder_is_written_afresh(fresh_setting):
    setup = charlib.setups(SMALL_FLOP, fresh_setting, "ngspice-shared")[2]
    assert setup.slew_ps == 20.0 and setup.folder.name == f"{SMALL_FLOP}_20ps"
    stale = setup.folder / "results" / "old" / "charlib_tt.lib"
    stale.parent.mkdir(parents=True)
    stale.write_text("old")
    folder = charlib.write_setup(setup, fresh_setting)
    assert not (folder / "results").exists()
    data = json.loads((folder / "library.yml").read_text())
    assert data["cells"]["DFFHQNX1_ASAP7_75T_R"]["netlist"] == str(folder / "netlist.sp")
    assert data["settings"]["cell_defaults"]["models"] == [str(folder / "models.sp")]
    assert (folder / "netlist.sp").is_file() and (folder / "models.sp").is_file()


def test_every_driver_has_one_run_per_flip_flop_slew(fresh_setting):
    assert len(charlib.setups(SMALL_FLOP, fresh_setting, "ngspice-shared")) == 7
    assert [setup.slew_ps for setup in charlib.setups(CLOCK_GATE, fresh_setting, "ngspice-shared")] == [None]


def test_missing_peer_environment_fails(fresh_setting):
    with pytest.raises(charlib.CharlibError, match="make charlib"):
        charlib.peer_command()


# PRINTED CAUSES

SHARED_LOG = """Searching for YAML files in .
Prefixed unit not found for 1e-15 F and power -15
Running input_capacitance for pin D of cell DFFHQNX1_ASAP7_75T_R
\x1b[1;32m2026-12-21 18:04:03,923\x1b[0m - \x1b[1;34mPySpice.Shared._send_char\x1b[0m - \x1b[1;31mERROR\x1b[0m - .model nmos_rvt bsimcmg_va type=1
2026-12-21 18:04:03,924 - PySpice.Shared._send_char - ERROR - unrecognized parameter (version) - ignored
2026-12-21 18:04:04,230 - PySpice.Shared._send_char - ERROR - Note: Starting dynamic gmin stepping
2026-12-21 18:04:04,231 - PySpice.Shared._send_char - ERROR - Note: Starting dynamic gmin stepping
Traceback (most recent call last):
  File "Shared.py", line 851, in exec_command
    raise NgSpiceCommandError("Command '{}' failed".format(command))
PySpice.Spice.NgSpice.Shared.NgSpiceCommandError: Command 'run' failed
"""


def test_cause_lines_keep_the_step_the_notes_and_the_last_line():
    assert charlib.cause_lines(SHARED_LOG) == [
        "Running input_capacitance for pin D of cell DFFHQNX1_ASAP7_75T_R",
        "Note: Starting dynamic gmin stepping",
        "PySpice.Spice.NgSpice.Shared.NgSpiceCommandError: Command 'run' failed",
    ]


def test_cause_lines_keep_a_last_line_that_names_nothing():
    assert charlib.cause_lines("Searching\nResults written to x.lib\n") == ["Results written to x.lib"]
    assert charlib.cause_lines("") == []


# CHARLIB IN OUR TERMS

def attempt(cell, slew, liberty, simulator="ngspice-shared", folder="runs/charlib"):
    setup = charlib.Setup(cell, charlib.charlib_name(cell), Path(folder), slew, simulator)
    return charlib.Attempt(setup, 0, [], Path(liberty))


FLOP_RUNS = [attempt(SMALL_FLOP, 5.0, CASES / "flop_5ps.lib"), attempt(SMALL_FLOP, 10.0, CASES / "flop_10ps.lib")]


def test_flip_flop_delay_is_its_data_delay_less_its_setup():
    # Each value is the case's cell_rise less its setup rise_constraint
    assert charlib.points(SMALL_FLOP, "rise", "delay", FLOP_RUNS) == {
        (5.0, 0.72): 70.0, (5.0, 1.44): 80.0, (10.0, 0.72): 72.0, (10.0, 1.44): 82.0}
    assert charlib.points(SMALL_FLOP, "fall", "delay", FLOP_RUNS) == {
        (5.0, 0.72): 80.0, (5.0, 1.44): 92.0, (10.0, 0.72): 80.0, (10.0, 1.44): 92.0}


def test_flip_flop_transition_is_taken_as_written():
    assert charlib.points(SMALL_FLOP, "rise", "transition", FLOP_RUNS) == {
        (5.0, 0.72): 21.0, (5.0, 1.44): 33.0, (10.0, 0.72): 22.0, (10.0, 1.44): 34.5}
    assert charlib.points(SMALL_FLOP, "fall", "transition", FLOP_RUNS[:1]) == {(5.0, 0.72): 17.0, (5.0, 1.44): 26.0}


def test_clock_gate_slews_come_back_to_ours():
    found = charlib.points(CLOCK_GATE, "fall", "delay", [attempt(CLOCK_GATE, None, CASES / "gate.lib")])
    assert found == {(5.0, 1.44): 19.0, (5.0, 2.88): 22.5, (10.0, 1.44): 23.0, (10.0, 2.88): 26.0}


def test_runs_without_a_liberty_give_no_points():
    failed = charlib.Attempt(FLOP_RUNS[0].setup, 1, ["NameError"], None)
    with pytest.raises(charlib.CharlibError, match="no CharLib run"):
        charlib.points(SMALL_FLOP, "rise", "delay", [failed])


def test_missing_or_garbled_charlib_output_fails(tmp_path):
    with pytest.raises(peer.PeerError, match="no such file"):
        charlib.points(SMALL_FLOP, "rise", "delay", [attempt(SMALL_FLOP, 5.0, tmp_path / "none.lib")])
    garbled = tmp_path / "garbled.lib"
    garbled.write_text((CASES / "flop_5ps.lib").read_text().replace('"101.000000, 112.000000"', '"101.0, x"'))
    with pytest.raises(peer.PeerError, match="not a finite number"):
        charlib.points(SMALL_FLOP, "rise", "delay", [attempt(SMALL_FLOP, 5.0, garbled)])


def test_unknown_edge_or_figure_fails():
    with pytest.raises(charlib.CharlibError, match="unknown edge"):
        charlib.points(SMALL_FLOP, "up", "delay", FLOP_RUNS)
    with pytest.raises(charlib.CharlibError, match="unknown edge"):
        charlib.points(SMALL_FLOP, "rise", "power", FLOP_RUNS)


def our_cell(values):
    # values: {(slew, load): (rise delay, rise transition, fall delay, fall transition) in ps}
    slews = sorted({slew for slew, _ in values})
    loads = sorted({load for _, load in values})
    return {"slews_ps": slews, "index_loads_ff": loads, "points": [
        {"slew_ps": slew, "load_ff": load, "on_grid": True,
         "rise": {"delay_s": figures[0] * 1e-12, "transition_s": figures[1] * 1e-12},
         "fall": {"delay_s": figures[2] * 1e-12, "transition_s": figures[3] * 1e-12}}
        for (slew, load), figures in sorted(values.items())]}


def test_our_figures_at_the_index_in_ps():
    cell = our_cell({(5.0, 1.0): (10, 11, 12, 13), (5.0, 2.0): (20, 21, 22, 23)})
    cell["points"].append({"slew_ps": 5.0, "load_ff": 1.5, "on_grid": True, "rise": {"delay_s": 1.0, "transition_s": 1.0}})
    assert charlib.ours(cell, "fall", "transition") == pytest.approx({(5.0, 1.0): 13.0, (5.0, 2.0): 23.0})


def test_our_table_with_a_missing_or_bad_point_fails():
    cell = our_cell({(5.0, 1.0): (10, 11, 12, 13), (5.0, 2.0): (20, 21, 22, 23)})
    cell["index_loads_ff"].append(4.0)
    with pytest.raises(charlib.CharlibError, match="lacks"):
        charlib.ours(cell, "rise", "delay")
    cell = our_cell({(5.0, 1.0): (10, 11, 12, 13), (5.0, 2.0): (-20, 21, 22, 23)})
    with pytest.raises(charlib.CharlibError, match="ps"):
        charlib.ours(cell, "rise", "delay")


# COMPARISON

GATE_GRID = drivers.Grid(CLOCK_GATE, (5.0, 10.0), (1.44, 2.88), 2.88)
# Ours against gate.lib: one rise delay 4 ps off (third run), one 1.5 ps off
# (under 2 ps), every other figure equal.
GATE_OURS = {
    (5.0, 1.44): (20.0, 10.0, 19.0, 9.0),
    (5.0, 2.88): (27.0, 14.0, 22.5, 12.0),
    (10.0, 1.44): (25.5, 11.0, 23.0, 9.5),
    (10.0, 2.88): (27.0, 15.0, 26.0, 12.5),
}


def third_run(calls, value):
    def run(cell, slew, load, edge, fresh_setting):
        calls.append((cell, slew, load, edge))
        return point.PointRun(cell, slew, load, edge, value, 99.0, "runs/point")
    return run


def gate_comparison(fresh_setting, monkeypatch, value):
    monkeypatch.setattr(drivers, "grid", lambda cell, corner: GATE_GRID)
    calls = []
    data = {"cells": {CLOCK_GATE: our_cell(GATE_OURS)}}
    runs = [attempt(CLOCK_GATE, None, CASES / "gate.lib")]
    return charlib.compare(fresh_setting, data, runs, third_run(calls, value)), calls


def test_only_a_point_past_the_bound_gets_a_third_run(fresh_setting, monkeypatch):
    found, calls = gate_comparison(fresh_setting, monkeypatch, 22.0)
    assert calls == [(CLOCK_GATE, 5.0, 2.88, "rise")]
    rise = next(item for item in found if (item.edge, item.figure) == ("rise", "delay"))
    assert rise.thirds == {(5.0, 2.88): (22.0, "CharLib", "runs/point")}
    assert [round(item.difference_ps, 6) for item in rise.points] == [0.0, -4.0, -1.5, 0.0]
    assert rise.summary.worst.load_ff == 2.88 and rise.summary.count == 4
    assert len(found) == 4 and all(not item.thirds for item in found if item is not rise)


def test_third_run_near_ours_supports_ours(fresh_setting, monkeypatch):
    found, _ = gate_comparison(fresh_setting, monkeypatch, 26.5)
    rise = next(item for item in found if (item.edge, item.figure) == ("rise", "delay"))
    assert rise.thirds[(5.0, 2.88)][1] == "ours"


def test_grid_that_differs_from_ours_fails(fresh_setting, monkeypatch):
    monkeypatch.setattr(drivers, "grid", lambda cell, corner: GATE_GRID)
    values = dict(GATE_OURS)
    values[(20.0, 1.44)] = values[(20.0, 2.88)] = (1.0, 1.0, 1.0, 1.0)
    data = {"cells": {CLOCK_GATE: our_cell(values)}}
    with pytest.raises(peer.PeerError, match="grids differ"):
        charlib.compare(fresh_setting, data, [attempt(CLOCK_GATE, None, CASES / "gate.lib")], third_run([], 1.0))


def test_a_driver_with_a_failed_run_is_not_compared(fresh_setting, monkeypatch):
    failed = charlib.Attempt(FLOP_RUNS[0].setup, 1, ["NameError"], None)
    found = charlib.compare(fresh_setting, {"cells": {}}, [failed, FLOP_RUNS[1]], third_run([], 1.0))
    assert found == []


# MEASURE CHECK

# The line the check printed with the published PySpice 1.5
CHECKED = {"pyspice": "1.5", "measure": "tr", "volts": 0.7, "ramp_s": [1e-11, 2e-11], "ohms": 1000.0, "farads": 1e-14,
           "shares": [0.1, 0.63], "printed": ["tr                  =  1.052404e-11 targ=  2.535580e-11 trig=  "
                                              "1.483177e-11"],
           "returned_s": None, "lookup": "IndexError: tr", "print_command": "vector tr is not available"}


def check_output(**changes):
    return "Unsupported Ngspice version 45\n" + json.dumps({**CHECKED, **changes}) + "\n"


def measure_check(**changes):
    return charlib.read_measure_check(check_output(**changes), kit.ROOT / "build" / "runs" / "check")


def test_measure_check_reads_a_value_printed_and_not_returned():
    check = measure_check()
    assert not check.returned
    assert check.printed_s == 1.052404e-11
    assert check.hand_s == pytest.approx(1.052404e-11, rel=1e-4)
    assert check.lookup == "IndexError: tr"


def test_hand_calculation_agrees_with_a_stepped_rc():
    # Backward Euler at 1 fs on the same ramp into 1 kOhm and 10 fF
    step = 1e-15
    times = np.arange(0.0, 100e-12, step)
    source = np.clip((times - 10e-12) / 10e-12, 0.0, 1.0) * 0.7
    volts = np.empty_like(times)
    level = 0.0
    for index, value in enumerate(source):
        level = (level + step / 10e-12 * value) / (1 + step / 10e-12)
        volts[index] = level
    crossings = [times[np.argmax(volts >= share * 0.7)] for share in (0.1, 0.63)]
    # a share reached before and after the ramp ends
    assert crossings[0] < 20e-12 < crossings[1]
    assert measure_check().hand_s == pytest.approx(crossings[1] - crossings[0], abs=5e-15)


def test_measure_check_that_returns_the_value_says_the_row_must_come_off():
    check = measure_check(returned_s=1.052404e-11, lookup="returned")
    assert check.returned
    assert "the release2:charlib row must come off signoff/pending" in charlib.returned_text(check)


@pytest.mark.parametrize("output, message", [
    ("", "printed nothing"),
    ("Traceback (most recent call last):\n", "its last line is not a result"),
    (json.dumps({key: value for key, value in CHECKED.items() if key != "lookup"}), "the result holds"),
    (check_output(printed=[]), "not one value of tr"),
    (check_output(printed=CHECKED["printed"] * 2), "not one value of tr"),
    (check_output(printed=["tr = nan"]), "not one value of tr"),
    (check_output(printed=["tr = 2.104808e-11"]), "the hand calculation gives 1.05239e-11"),
    (check_output(printed=["tr = 1.064e-11"]), "the hand calculation gives"),
    (check_output(returned_s="1e-11"), "PySpice returned '1e-11', not a number"),
    (check_output(ohms="1k"), "is not a positive RC"),
    (check_output(ramp_s=[2e-11, 1e-11]), "is not a positive RC"),
    (check_output(shares=[0.63, 0.1]), "is not a positive RC"),
    (check_output(farads=0.0), "is not a positive RC"),
    (check_output(shares=0.1), "is not a positive RC"),
])
def test_missing_or_garbled_measure_check_fails(output, message):
    with pytest.raises(charlib.CharlibError, match=message):
        charlib.read_measure_check(output, Path("check"))


def test_measure_check_just_inside_its_agreement_passes():
    assert measure_check(printed=["tr = 1.062e-11"]).printed_s == 1.062e-11


def stand_in_python(fresh_setting, text):
    python = charlib.peer_dir() / "venv" / "bin" / "python"
    python.parent.mkdir(parents=True)
    python.write_text("#!/bin/sh\n" + text)
    python.chmod(0o755)


def test_measure_check_runs_in_the_peer_environment(fresh_setting):
    stand_in_python(fresh_setting, f"cat <<'END'\n{check_output()}END\n")
    check = charlib.measure_check()
    assert not check.returned
    assert (check.folder / "stdout.log").read_text() == check_output()


def test_measure_check_that_crashes_fails(fresh_setting):
    stand_in_python(fresh_setting, "echo 'NgSpiceCommandError' >&2\nexit 1\n")
    with pytest.raises(charlib.CharlibError, match="exited with 1"):
        charlib.measure_check()


def test_command_stops_when_pyspice_returns_the_value(fresh_setting, monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(charlib, "measure_check", lambda: measure_check(returned_s=1.05e-11, lookup="returned"))
    monkeypatch.setattr(charlib, "first_working", lambda *_: pytest.fail("CharLib ran"))
    report = tmp_path / "charlib_tt.md"
    assert cli.main(["charlib", "--corner", "tt", "--report", str(report)]) == 1
    assert "row must come off" in capsys.readouterr().err
    assert not report.exists()


def test_report_refuses_a_returned_value(fresh_setting):
    with pytest.raises(charlib.CharlibError, match="must come off"):
        charlib_report.report("make proof", WHEN, fresh_setting, measure_check(returned_s=1e-11), [], [], [], [])


# REPORT

def test_report_of_a_run_that_wrote_nothing(fresh_setting):
    failed = [charlib.Attempt(charlib.Setup(SMALL_FLOP, "DFFHQNX1_ASAP7_75T_R", kit.ROOT / "build" / "runs" / "a",
                                            5.0, simulator), 1, ["Note: x", "NameError: y"], None)
              for simulator in charlib.SIMULATORS]
    text = charlib_report.report("make proof", WHEN, fresh_setting, measure_check(), failed, failed, [], [])
    assert "written by `make proof` on 2026-01-01 at 12:00 UTC" in text
    assert "| ngspice-shared | DFFHQNx1_ASAP7_75t_R | 5 ps | 1 | no | `Note: x`<br>`NameError: y` | build/runs/a |" in text
    assert "## Outcome" in text and "CharLib wrote no Liberty with either back end" in text
    assert ("| 1.5 | tr | 10.524 | 10.524 | nothing, `IndexError: tr` | `vector tr is not available` | "
            "build/runs/check |") in text
    assert text.count(charlib_report.NOT_CHECKED) == len(charlib_report.READINGS)
    assert "## Medians and worsts" not in text


def test_report_of_a_comparison(fresh_setting, monkeypatch):
    found, _ = gate_comparison(fresh_setting, monkeypatch, 22.0)
    runs = [attempt(CLOCK_GATE, None, CASES / "gate.lib", folder=str(kit.ROOT / "build" / "runs" / "gate"))]
    text = charlib_report.report("make proof", WHEN, fresh_setting, measure_check(), runs, runs, found,
                                 charlib.constraints(FLOP_RUNS))
    assert "## Outcome" not in text
    assert "| ICGx2_ASAP7_75t_R | rise | delay | 4 | -0.75 | -2.9 | -4.00 at 5 ps and 2.88 fF | -14.8 |" in text
    assert "| 5 | 2.88 | 27.00 | 23.00 | -4.00 | -14.8 | 22.00 ps supports CharLib (runs/point) |" in text
    assert "| DFFHQNx1_ASAP7_75t_R | setup | rise | 5 | 0.72, 1.44 | 31.00, 32.00 |" in text
    assert text.count(charlib_report.NOT_CHECKED_RAN) == len(charlib_report.READINGS)


def test_setup_table_of_another_shape_fails(tmp_path):
    text = (CASES / "flop_5ps.lib").read_text()
    wider = text.replace('''          index_2 ("0.00072, 0.00144");
          values ("31.000000, 32.000000");''', '''          index_2 ("0.00072, 0.00144, 0.00288");
          values ("31.000000, 32.000000, 33.000000");''')
    assert wider != text
    path = tmp_path / "wider.lib"
    path.write_text(wider)
    with pytest.raises(charlib.CharlibError, match="setup values"):
        charlib.points(SMALL_FLOP, "rise", "delay", [attempt(SMALL_FLOP, 5.0, path)])


def test_command_without_the_peer_environment_fails(fresh_setting, tmp_path, capsys):
    report = tmp_path / "charlib_tt.md"
    assert cli.main(["charlib", "--corner", "tt", "--report", str(report)]) == 1
    assert "make charlib builds its environment" in capsys.readouterr().err
    assert not report.exists()
