import json
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit
from ..model import thevenin
from . import drivers, peer, point, spice

VERSION = "1.0.0"
PYSPICE_VERSION = "1.5"

# The back ends PySpice offers CharLib on this machine. CharLib also names
# Xyce, which is not installed here.
SIMULATORS = ("ngspice-shared", "ngspice-subprocess")

# Loads go to CharLib in pF, because PySpice has no prefix for 1e-15 F and
# CharLib then writes its capacitance unit as a bare "1".
LOAD_UNIT_FF = 1000.0

# CharLib's slews are linear ramps from 0 to 100% of VDD, so each of our
# 10% to 90% slews is given as its whole ramp.
RAMP_SHARE = spice.SLEW_SHARE

# Setup and hold are searched by CharLib over these ranges in ps. Its default
# of 0.1 to 1 time units is in ps here, inside one search step, so it would
# never simulate and would clock the data 1 ps after it changes.
SETUP_RANGE_PS = (1.0, 400.0)
HOLD_RANGE_PS = (1.0, 400.0)

# Lines CharLib prints that name a cause or the step it reached, kept for the
# report without the logger's time stamp and source
CAUSE = re.compile(r"^Running |Error|Note:|failed|not found|Expected label")
NOISE = re.compile(r"unrecognized parameter|^\.model|^Model issue|^Prefixed unit not found|^Traceback|^raise ")
ESCAPES = re.compile(r"\x1b\[[0-9;]*m")
LOGGER = re.compile(r"^\d{4}-\d\d-\d\d [\d:,]+ - \S+ - [A-Z]+ - ")
KEPT_LINES = 12


class CharlibError(Exception):
    pass


@dataclass(frozen=True)
class Setup:
    cell: str
    # CharLib's own name of the cell, upper case as it writes it
    name: str
    folder: Path
    # our clock slew of a flip-flop run, None where the slews form its index
    slew_ps: float | None
    simulator: str


@dataclass
class Attempt:
    setup: Setup
    returncode: int
    cause: list = field(default_factory=list)
    liberty: Path | None = None

    @property
    def ran(self):
        return self.returncode == 0 and self.liberty is not None


# PEER ENVIRONMENT

def peer_dir():
    return kit.build_dir() / "charlib"


def peer_command():
    path = peer_dir() / "venv" / "bin" / "charlib"
    if not path.is_file():
        raise CharlibError(f"CharLib is not installed at {path}; make charlib builds its environment")
    return path


# MEASURE CHECK

# CharLib reads each figure as a .meas result that PySpice returns, so the
# check runs one .meas through PySpice's shared library before CharLib runs.
MEASURE_CHECK = Path(__file__).resolve().parents[2] / "peers" / "measure_check.py"
MEASURE_KEYS = ("pyspice", "measure", "volts", "ramp_s", "ohms", "farads", "shares", "printed", "returned_s",
                "lookup", "print_command")
# ngspice's printed value against the hand calculation of the same RC
MEASURE_AGREEMENT = 0.01
PRINTED = re.compile(r"^(\S+)\s*=\s*(\S+)")


@dataclass(frozen=True)
class MeasureCheck:
    pyspice: str
    measure: str
    printed_s: float
    hand_s: float
    # None where PySpice returns nothing for the name
    returned_s: float | None
    lookup: str
    print_command: str
    folder: Path

    @property
    def returned(self):
        return self.returned_s is not None


def circuit_is_plain(data):
    def number(value):
        return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)

    pairs = [data["ramp_s"], data["shares"]]
    if not all(isinstance(pair, list) and len(pair) == 2 and all(number(value) for value in pair) for pair in pairs):
        return False
    if not all(number(data[key]) and data[key] > 0 for key in ("volts", "ohms", "farads")):
        return False
    return data["ramp_s"][0] < data["ramp_s"][1] and 0 < data["shares"][0] < data["shares"][1] < 1


def read_measure_check(output, folder):
    where = f".measure check in {folder}"
    lines = [line for line in output.splitlines() if line.strip()]
    if not lines:
        raise CharlibError(f"{where}: it printed nothing")
    try:
        data = json.loads(lines[-1])
    except json.JSONDecodeError:
        raise CharlibError(f"{where}: its last line is not a result: {lines[-1]!r}") from None
    if not isinstance(data, dict) or sorted(data) != sorted(MEASURE_KEYS):
        raise CharlibError(f"{where}: the result holds {sorted(data) if isinstance(data, dict) else data!r}, "
                           f"not {', '.join(MEASURE_KEYS)}")
    if not circuit_is_plain(data):
        given = ", ".join(f"{key} {data[key]!r}" for key in ("volts", "ramp_s", "ohms", "farads", "shares"))
        raise CharlibError(f"{where}: the circuit it gives, {given}, is not a positive RC, a rising ramp and two "
                           "rising shares of VDD")
    printed = [PRINTED.match(line) for line in data["printed"]]
    values = [float(found.group(2)) for found in printed if found and found.group(1) == data["measure"]]
    if len(values) != 1 or not math.isfinite(values[0]):
        raise CharlibError(f"{where}: ngspice printed {data['printed']!r}, not one value of {data['measure']}")
    start, end = data["ramp_s"]
    low, high = (thevenin.crossing_s(share, start, end - start, data["ohms"] * data["farads"])
                 for share in data["shares"])
    hand = high - low
    if abs(values[0] - hand) > MEASURE_AGREEMENT * hand:
        raise CharlibError(f"{where}: ngspice printed {data['measure']} = {values[0]:g} s, the hand calculation "
                           f"gives {hand:g} s")
    returned = data["returned_s"]
    if returned is not None and not (isinstance(returned, (int, float)) and math.isfinite(returned)):
        raise CharlibError(f"{where}: PySpice returned {returned!r}, not a number")
    return MeasureCheck(data["pyspice"], data["measure"], values[0], hand, returned, data["lookup"],
                        data["print_command"], folder)


def measure_check():
    python = peer_dir() / "venv" / "bin" / "python"
    if not python.is_file():
        raise CharlibError(f"CharLib's Python is not installed at {python}; make charlib builds its environment")
    folder = spice.runs_dir() / "charlib" / "measure_check"
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "stderr.log", "w") as errors:
        process = subprocess.run([str(python), str(MEASURE_CHECK)], cwd=folder, stdout=subprocess.PIPE,
                                 stderr=errors, text=True, env=environment)
    kit.write_atomic(folder / "stdout.log", process.stdout)
    if process.returncode != 0:
        raise CharlibError(f".measure check in {folder}: it exited with {process.returncode}; see stderr.log")
    return read_measure_check(process.stdout, folder)


def returned_text(check):
    return (f"PySpice {check.pyspice} returns the .measure result {check.measure} = {check.returned_s:g} s, so "
            "CharLib's blocker is gone: the release2:charlib row must come off signoff/pending and CharLib be run")


# CONFIGURATION

def charlib_name(cell):
    # CharLib looks a cell up by comparing its name with each upper-cased
    # .subckt line, so a name with lower-case letters is never found.
    role = kit.driver(cell)
    return f"{cell}_ENABLED".upper() if role.gate else cell.upper()


def netlist_text(cell):
    # The kit netlist as our preparation gives it, with the cell's own block
    # first, because CharLib takes the first .subckt line holding the cell's
    # name and the parasitic blocks before it hold that name too. A clock gate
    # is wrapped with its enable and held pins tied as in our driver runs, since
    # CharLib floats any pin a cell's function does not name.
    role = kit.driver(cell)
    text = Path(kit.prepare_cell(cell)).read_text()
    blocks = re.split(r"(?im)^(?=\.subckt\s)", text)
    head, blocks = blocks[0], blocks[1:]
    own = [block for block in blocks if block.split()[1] == cell]
    if len(own) != 1:
        raise CharlibError(f"{cell}: the prepared netlist holds {len(own)} blocks of the cell, not one")
    rest = [block for block in blocks if block.split()[1] != cell]
    lines = [head.rstrip("\n"), ""]
    if role.gate:
        levels = {role.data: 1, **dict(role.held)}
        nodes = [("VDD" if levels[pin] else "VSS") if pin in levels else pin for pin in kit.pins(cell)]
        lines += [f".subckt {charlib_name(cell)} VSS VDD {role.clock} {role.output}",
                  f"x_cell {' '.join(nodes)} {cell}", ".ends", ""]
    return "\n".join(lines) + "".join(own + rest)


def models_text(chosen):
    # CharLib includes each listed model file, so the OSDI load, one thread a
    # run and the flip-flops' operating point options ride in one such file.
    # pre_osdi is read before the circuit in every ngspice mode, where the
    # run folder's .spiceinit is not read by ngspice's server mode.
    return "\n".join([
        f"* models for CharLib at {chosen.corner}",
        ".control",
        f"pre_osdi {kit.osdi_model()}",
        "set num_threads=1",
        ".endc",
        f".include {chosen.header}",
        ".option klu itl1=1000 itl2=1000",
        "",
    ])


def configuration(cell, chosen, folder, simulator, slew_ps=None):
    role = kit.driver(cell)
    grid = drivers.grid(cell, chosen.corner)
    corner = kit.corner(chosen.corner)
    name = charlib_name(cell)
    settings = {
        "lib_name": f"charlib_{chosen.corner}",
        "simulator": simulator,
        "results_dir": "results",
        "units": {"time": "ps", "voltage": "V", "capacitive_load": "pF"},
        "named_nodes": {"vdd": {"name": "VDD", "voltage": chosen.vdd}, "vss": {"name": "VSS", "voltage": 0}},
        "logic_thresholds": {"low": 0.1, "high": 0.9, "high_to_low": 0.5, "low_to_high": 0.5},
        "temperature": corner.temp,
        "cell_defaults": {"models": [str(folder / "models.sp")], "plots": "none"},
    }
    own = {"netlist": str(folder / "netlist.sp"), "loads": [tidy(load / LOAD_UNIT_FF) for load in grid.loads_ff]}
    if role.gate:
        if slew_ps is not None:
            raise CharlibError(f"{cell}: a clock gate takes every slew in one run, not {slew_ps:g} ps")
        own.update(inputs=[role.clock], outputs=[role.output], functions=f"{role.output}={role.clock}",
                   slews=[ramp(slew) for slew in grid.slews_ps])
    else:
        if slew_ps not in grid.slews_ps:
            raise CharlibError(f"{cell}: clock slew {slew_ps!r} ps is not one of the grid's {grid.slews_ps}")
        sense = "!" if role.inverting else ""
        own.update(inputs=[role.data], outputs=[role.output], clock=f"posedge {role.clock}",
                   functions=f"{role.output}<={sense}{role.data}", clock_slew=ramp(slew_ps),
                   slews=[spice.DATA_RAMP_PS], setup_time_range=list(SETUP_RANGE_PS),
                   hold_time_range=list(HOLD_RANGE_PS))
    return {"settings": settings, "cells": {name: own}}


def tidy(value):
    # Unit changes leave a last-digit residue that a grid point must not carry.
    return float(f"{value:.10g}")


def ramp(slew_ps):
    return tidy(slew_ps / RAMP_SHARE)


def setups(cell, chosen, simulator):
    role = kit.driver(cell)
    base = spice.runs_dir() / "charlib" / chosen.corner / simulator
    if role.gate:
        return [Setup(cell, charlib_name(cell), base / cell, None, simulator)]
    grid = drivers.grid(cell, chosen.corner)
    return [Setup(cell, charlib_name(cell), base / f"{cell}_{slew:g}ps", slew, simulator) for slew in grid.slews_ps]


def write_setup(setup, chosen):
    # JSON is YAML to CharLib's reader, so no YAML writer is needed.
    setup.folder.mkdir(parents=True, exist_ok=True)
    for stale in ("results", "debug"):
        shutil.rmtree(setup.folder / stale, ignore_errors=True)
    data = configuration(setup.cell, chosen, setup.folder, setup.simulator, setup.slew_ps)
    kit.write_atomic(setup.folder / "netlist.sp", netlist_text(setup.cell))
    kit.write_atomic(setup.folder / "models.sp", models_text(chosen))
    kit.write_atomic(setup.folder / "library.yml", json.dumps(data, indent=1) + "\n")
    return setup.folder


# RUNS

def cause_lines(output):
    lines = [LOGGER.sub("", line.strip()) for line in ESCAPES.sub("", output).splitlines()]
    kept = []
    for line in lines:
        if line and CAUSE.search(line) and not NOISE.search(line) and line not in kept:
            kept.append(line)
    last = next((line for line in reversed(lines) if line), "")
    if last and last not in kept:
        kept.append(last)
    return kept[-KEPT_LINES:]


def run(setup, chosen):
    # CharLib's --debug keeps every deck it runs under debug/, where its
    # definitions can be read off.
    folder = write_setup(setup, chosen)
    command = [str(peer_command()), "--debug", "run", "."]
    environment = dict(os.environ, OMP_NUM_THREADS="1", MPLCONFIGDIR=str(folder / "matplotlib"), MPLBACKEND="Agg")
    log = folder / "charlib.log"
    with open(log, "w") as stream:
        process = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT, env=environment)
    output = log.read_text(errors="replace")
    liberty = folder / "results" / f"charlib_{chosen.corner}.lib"
    attempt = Attempt(setup, process.returncode, cause_lines(output), liberty if liberty.is_file() else None)
    if process.returncode == 0 and attempt.liberty is None:
        attempt.cause.append(f"CharLib exited with 0 and wrote no {liberty.name}")
    return attempt


def first_working(chosen, cells):
    # Each back end is tried on the first run of the first driver. The first
    # that gives a Liberty runs everything; None means none did.
    attempts = []
    for simulator in SIMULATORS:
        attempt = run(setups(cells[0], chosen, simulator)[0], chosen)
        attempts.append(attempt)
        if attempt.ran:
            return simulator, attempts
    return None, attempts


# OUR DEFINITIONS

def points(cell, edge, figure, attempts):
    # CharLib's tables in our terms: our clock slew, the load, and the value
    # in ps. A flip-flop's delay is timed by CharLib from its data edge, and its
    # setup in the same run from the data edge to the clock, so their
    # difference is the clock to output delay. Both tables of a run are kept
    # under the output's edge, and the delay table's related pin is the output
    # itself, as CharLib writes them.
    role = kit.driver(cell)
    found = {}
    for attempt in attempts:
        if not attempt.ran or attempt.setup.cell != cell:
            continue
        tables = peer.read_liberty(attempt.liberty)
        name = attempt.setup.name
        if role.gate:
            table = peer.find_table(tables, name, role.output, role.clock, table_name(edge, figure), "")
            for row, ramp_ps in enumerate(table.index_1):
                for column, load in enumerate(table.index_2):
                    found[(tidy(ramp_ps * RAMP_SHARE), tidy(load))] = float(table.values[row, column])
            continue
        table = peer.find_table(tables, name, role.output, role.output, table_name(edge, figure), "rising_edge")
        if len(table.index_1) != 1:
            raise CharlibError(f"{attempt.liberty}: {cell} has {len(table.index_1)} data slews, not one")
        values = table.values[0]
        if figure == "delay":
            setup = peer.find_table(tables, name, role.data, role.clock, f"{edge}_constraint", "setup_rising")
            if setup.values.shape != table.values.shape:
                raise CharlibError(f"{attempt.liberty}: {cell} has {setup.values.shape} setup values and "
                                   f"{table.values.shape} delay values")
            values = values - setup.values[0]
        for column, load in enumerate(table.index_2):
            found[(attempt.setup.slew_ps, tidy(load))] = float(values[column])
    if not found:
        raise CharlibError(f"{cell} {edge} {figure}: no CharLib run of the cell gave a Liberty")
    return found


def table_name(edge, figure):
    if edge not in drivers.EDGES or figure not in ("delay", "transition"):
        raise CharlibError(f"unknown edge {edge!r} or figure {figure!r}")
    return f"cell_{edge}" if figure == "delay" else f"{edge}_transition"


def ours(cell_data, edge, figure):
    # Our own figures at the kit Liberty's index, in ps
    key = "delay_s" if figure == "delay" else "transition_s"
    grid = {(slew, load) for slew in cell_data["slews_ps"] for load in cell_data["index_loads_ff"]}
    found = {}
    for point in cell_data["points"]:
        where = (point["slew_ps"], point["load_ff"])
        if where in grid:
            value = point[edge][key] * 1e12
            if not math.isfinite(value) or value <= 0:
                raise CharlibError(f"our {edge} {figure} at {where} is {value!r} ps")
            found[where] = value
    missing = sorted(grid - set(found))
    if missing:
        raise CharlibError(f"our table lacks {edge} {figure} at {missing}")
    return found


# COMPARISON

@dataclass
class Comparison:
    cell: str
    edge: str
    figure: str
    points: list
    summary: object
    # (slew_ps, load_ff): CharLib's run folder
    peer_runs: dict
    # (slew_ps, load_ff): our transistor run folder
    our_runs: dict
    # (slew_ps, load_ff): (third determination in ps, the side it supports, its folder)
    thirds: dict


def run_all(chosen, cells, simulator):
    return [run(setup, chosen) for cell in cells for setup in setups(cell, chosen, simulator)]


def compare(chosen, data, attempts, third=point.run_point):
    # Every driver with a Liberty from each of its runs, edge by edge. A
    # point where the two differ by more than the larger of 5% and 2 ps gets
    # a third determination, a plain ngspice run of its own.
    found = []
    for cell in sorted({attempt.setup.cell for attempt in attempts}):
        own = [attempt for attempt in attempts if attempt.setup.cell == cell]
        if not all(attempt.ran for attempt in own):
            continue
        if cell not in data["cells"]:
            raise CharlibError(f"our driver table holds no {cell}")
        grid = drivers.grid(cell, chosen.corner)
        folders = {}
        for attempt in own:
            for slew in ([attempt.setup.slew_ps] if attempt.setup.slew_ps is not None else grid.slews_ps):
                for load in grid.loads_ff:
                    folders[(slew, load)] = str(attempt.setup.folder)
        for edge in drivers.EDGES:
            for figure in ("delay", "transition"):
                paired = peer.pair(f"{cell} {edge} {figure}", ours(data["cells"][cell], edge, figure),
                                   points(cell, edge, figure, own))
                thirds = {}
                for point in paired:
                    if peer.disagrees(point):
                        result = third(cell, point.slew_ps, point.load_ff, edge, chosen)
                        value = result.delay_ps if figure == "delay" else result.transition_ps
                        thirds[(point.slew_ps, point.load_ff)] = (value, peer.supported(point, value), result.folder)
                our_runs = {(point.slew_ps, point.load_ff):
                            str(drivers.run_folder(cell, point.slew_ps, point.load_ff, chosen, "transistor"))
                            for point in paired}
                found.append(Comparison(cell, edge, figure, paired, peer.summary(paired), folders, our_runs, thirds))
    return found


def constraints(attempts):
    # CharLib's setup and hold of each flip-flop run, as it writes them, with
    # the loads of its delay table, since it writes a constraint table's loads
    # in the file's unit under a transition variable.
    found = []
    for attempt in attempts:
        if not attempt.ran or attempt.setup.slew_ps is None:
            continue
        role = kit.driver(attempt.setup.cell)
        tables = peer.read_liberty(attempt.liberty)
        for kind in ("setup_rising", "hold_rising"):
            for edge in drivers.EDGES:
                delay = peer.find_table(tables, attempt.setup.name, role.output, role.output, f"cell_{edge}",
                                        "rising_edge")
                table = peer.find_table(tables, attempt.setup.name, role.data, role.clock, f"{edge}_constraint", kind)
                if table.values.shape != delay.values.shape:
                    raise CharlibError(f"{attempt.liberty}: {kind} {edge} has {table.values.shape} values, its "
                                       f"delay table {delay.values.shape}")
                loads = tuple(tidy(load) for load in delay.index_2)
                found.append((attempt, kind.split("_")[0], edge, loads, table.values[0]))
    return found
