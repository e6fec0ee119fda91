import re
import shutil
from pathlib import Path

import pytest

from idle_aggressor import kit

CASES = Path(__file__).resolve().parent / "cases"
DRIVER = "DFFHQNx1_ASAP7_75t_R"
PLAIN_CELL = "INVx1_ASAP7_75t_R"
WIDTH = re.compile(r"\sW=", re.IGNORECASE)


@pytest.fixture
def build(tmp_path, monkeypatch):
    folder = tmp_path / "build"
    monkeypatch.setenv("IDLE_AGGRESSOR_BUILD", str(folder))
    return folder


@pytest.fixture
def prepared_lines(build):
    return kit.prepare_cell(DRIVER).read_text().splitlines()


@pytest.fixture
def garbled_kit(tmp_path, monkeypatch):
    # The netlist reader is cached per path, so the cache is emptied on both sides.
    def install(name):
        netlist = tmp_path / "pdk" / "asap7" / "netlist" / "asap7sc7p5t_28_R.sp"
        netlist.parent.mkdir(parents=True)
        shutil.copy(CASES / "bad_kit" / name, netlist)
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))

    kit.subcircuits.cache_clear()
    yield install
    kit.subcircuits.cache_clear()


def subcircuit_names(lines):
    return [line.split()[1] for line in lines if line.lower().startswith(".subckt")]


def called_names(lines):
    return {line.split()[-1] for line in lines if line.startswith(("x", "X"))}


def device_lines(lines):
    return [line for line in lines if line.startswith(("n", "N"))]


def kit_device_count(cell):
    body = kit.subcircuits(kit.cell_netlist())[cell][1]
    return sum(1 for line in body if line.startswith(("m", "M")))


# CELL NAMES

def test_pins_refuses_nokit():
    with pytest.raises(kit.KitError, match="'nokit' is not in the kit netlist"):
        kit.pins("nokit")


def test_driver_refuses_nokit():
    with pytest.raises(kit.KitError, match="'nokit' is not in the kit netlist"):
        kit.driver("nokit")


def test_receiver_refuses_nokit():
    with pytest.raises(kit.KitError, match="'nokit' is not in the kit netlist"):
        kit.receiver("nokit")


def test_driver_refuses_kit_cell_that_is_not_a_modelled_driver():
    with pytest.raises(kit.KitError, match=f"{PLAIN_CELL} is not a driver we model yet"):
        kit.driver(PLAIN_CELL)


def test_receiver_refuses_kit_cell_that_is_not_a_modelled_receiver():
    with pytest.raises(kit.KitError, match=f"{PLAIN_CELL} is not a receiver we model yet"):
        kit.receiver(PLAIN_CELL)


def test_driver_role_pins_are_kit_pins():
    role = kit.driver(DRIVER)
    assert {"VSS", "VDD", role.clock, role.data, role.output} <= set(kit.pins(DRIVER))


# PREPARED CELL

def test_prepared_device_lines_start_with_n(prepared_lines):
    assert not [line for line in prepared_lines if line.startswith(("m", "M"))]
    assert len(device_lines(prepared_lines)) == kit_device_count(DRIVER) > 0


def test_prepared_device_lines_carry_no_width(prepared_lines):
    assert not [line for line in device_lines(prepared_lines) if WIDTH.search(line)]


def test_prepared_device_lines_keep_fin_count(prepared_lines):
    assert all(re.search(r"\snfin=\d+", line) for line in device_lines(prepared_lines))


def test_prepared_cell_subcircuit_is_present_once(prepared_lines):
    assert subcircuit_names(prepared_lines).count(DRIVER) == 1


def test_every_called_subcircuit_is_present_once(prepared_lines):
    names = subcircuit_names(prepared_lines)
    called = called_names(prepared_lines)
    assert called and all(name.startswith(f"PM_{DRIVER}%") for name in called)
    assert {name: names.count(name) for name in called} == {name: 1 for name in called}


def test_prepared_file_holds_only_the_cell_and_its_calls(prepared_lines):
    names = subcircuit_names(prepared_lines)
    ends = [line for line in prepared_lines if line.lower().startswith(".ends")]
    assert set(names) == called_names(prepared_lines) | {DRIVER}
    assert len(ends) == len(names)


def test_preparing_twice_gives_the_same_file(build):
    first = kit.prepare_cell(DRIVER)
    text = first.read_text()
    second = kit.prepare_cell(DRIVER)
    assert second == first
    assert second.read_text() == text


# KIT LOCATION

def test_pdk_root_unset_raises(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.pins(DRIVER)


def test_pdk_root_on_empty_folder_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="no ASAP7 kit at"):
        kit.pins(DRIVER)


def test_kit_without_cell_netlist_raises(tmp_path, monkeypatch):
    (tmp_path / "asap7" / "netlist").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="asap7sc7p5t_28_R.sp is missing"):
        kit.pins(DRIVER)


# GARBLED KIT NETLIST

def test_subcircuit_never_closed_raises(garbled_kit):
    garbled_kit("unclosed_subckt.sp")
    with pytest.raises(kit.KitError, match=f".subckt {PLAIN_CELL} is never closed"):
        kit.pins(PLAIN_CELL)


def test_ends_without_subcircuit_raises(garbled_kit):
    garbled_kit("stray_ends.sp")
    with pytest.raises(kit.KitError, match=".ends with no open .subckt"):
        kit.pins(PLAIN_CELL)


def test_subcircuit_opened_inside_another_raises(garbled_kit):
    garbled_kit("nested_subckt.sp")
    with pytest.raises(kit.KitError, match=f"opens inside {PLAIN_CELL}"):
        kit.pins(PLAIN_CELL)


# CONTINUATION LINES

def test_continuation_without_a_space_keeps_its_first_character():
    text = f".subckt {PLAIN_CELL} VSS\n+VDD A\n+ Y\n.ends\n"
    assert kit.logical_lines(text, "cell.sp") == [f".subckt {PLAIN_CELL} VSS VDD A Y", ".ends"]


def test_continuation_after_a_blank_line_joins_the_line_before():
    text = f".subckt {PLAIN_CELL} VSS VDD\n\n+ A Y\n.ends\n"
    assert kit.logical_lines(text, "cell.sp") == [f".subckt {PLAIN_CELL} VSS VDD A Y", "", ".ends"]


def test_leading_continuation_fails_naming_file_and_line(tmp_path):
    path = tmp_path / "leading.sp"
    path.write_text(f"\n+ VSS VDD A Y\n.subckt {PLAIN_CELL} VSS VDD A Y\n.ends\n")
    with pytest.raises(kit.KitError, match=r"leading\.sp, line 2: a '\+' continuation comes before"):
        kit.subcircuits(path)


# CORNERS

def test_unknown_corner_raises():
    with pytest.raises(kit.KitError, match="unknown corner 'nokit'"):
        kit.corner("nokit")


def test_unknown_corner_header_raises(build):
    with pytest.raises(kit.KitError, match="unknown corner 'nokit'"):
        kit.corner_header("nokit")


def test_empty_line_is_not_a_device():
    assert kit.prepared_line("") == ""


# KIT LIBERTY

def test_kit_liberty_of_other_corner_fails():
    with pytest.raises(kit.KitError, match="no Liberty is set for corner 'ss'"):
        kit.kit_liberty("ss")


def test_kit_liberty_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(kit.KitError, match="is missing"):
        kit.kit_liberty("tt")


def test_kit_liberty_without_flow_home_fails(monkeypatch):
    monkeypatch.delenv("FLOW_HOME")
    with pytest.raises(kit.KitError, match="FLOW_HOME is not set"):
        kit.kit_liberty("tt")
