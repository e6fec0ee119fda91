import math
import os
import re
import tempfile
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    card: str
    vdd: float
    temp: float


# The voltages and temperatures are those of the kit's Liberty operating
# conditions for the same corners. ss and ff wait on the pending list.
CORNERS = {
    "tt": Corner("tt", "7nm_TT.pm", 0.70, 25.0),
}


def build_dir():
    return Path(os.environ.get("IDLE_AGGRESSOR_BUILD", ROOT / "build"))


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the ASAP7 kit cannot be found")
    path = Path(root) / "asap7"
    if not path.is_dir():
        raise KitError(f"no ASAP7 kit at {path}")
    return path


def corner(name):
    if name not in CORNERS:
        raise KitError(f"unknown corner {name!r}; known corners: {', '.join(CORNERS)}")
    return CORNERS[name]


def model_card(corner_name):
    path = pdk_root() / "models" / "ngspice" / corner(corner_name).card
    if not path.is_file():
        raise KitError(f"model card {path} is missing")
    return path


def osdi_model():
    path = pdk_root() / "models" / "osdi" / "bsimcmg.osdi"
    if not path.is_file():
        raise KitError(f"compiled BSIM-CMG model {path} is missing")
    return path


def cell_netlist(flavour="R"):
    path = pdk_root() / "netlist" / f"asap7sc7p5t_28_{flavour}.sp"
    if not path.is_file():
        raise KitError(f"kit cell netlist {path} is missing")
    return path


def write_atomic(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise
    return path


# NETLIST READING

def logical_lines(text, path):
    # A continuation joins the last line that holds anything.
    lines = []
    last = None
    for number, raw in enumerate(text.splitlines(), start=1):
        if raw.startswith("+"):
            if last is None:
                raise KitError(f"{path}, line {number}: a '+' continuation comes before any line it could continue")
            lines[last] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
            if raw.strip():
                last = len(lines) - 1
    return lines


@lru_cache(maxsize=4)
def subcircuits(path):
    blocks = {}
    current = None
    for line in logical_lines(Path(path).read_text(), path):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise KitError(f"{path}: .subckt {words[1]} opens inside {current[0]}")
            current = (words[1], words[2:], [line])
        elif keyword == ".ends":
            if current is None:
                raise KitError(f"{path}: .ends with no open .subckt")
            name, ports, body = current
            body.append(".ends")
            blocks[name] = (tuple(ports), tuple(body))
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise KitError(f"{path}: .subckt {current[0]} is never closed")
    return blocks


def pins(cell, flavour="R"):
    blocks = subcircuits(cell_netlist(flavour))
    if cell not in blocks:
        raise KitError(f"cell {cell!r} is not in the kit netlist {cell_netlist(flavour).name}")
    return blocks[cell][0]


def transistor_gates(cell, flavour="R"):
    # The gate node of each transistor in the cell's own subcircuit, in
    # ngspice's lower case.
    blocks = subcircuits(cell_netlist(flavour))
    pins(cell, flavour)
    gates = set()
    for line in blocks[cell][1]:
        words = line.split()
        if words and words[0][0] in "mM":
            if len(words) < 5:
                raise KitError(f"{cell}: transistor line {line!r} has no drain, gate, source and bulk")
            gates.add(words[2].lower())
    if not gates:
        raise KitError(f"{cell} has no transistor of its own")
    return gates


def called_subcircuits(body):
    names = []
    for line in body:
        words = line.split()
        if words and words[0][0] in "xX":
            plain = [word for word in words[1:] if "=" not in word and not word.startswith("$")]
            names.append(plain[-1])
    return names


# PREPARATION

DEVICE_WIDTH = re.compile(r"\s[wW]=\S+")


def prepared_line(line):
    # BSIM-CMG through OSDI takes nfin, not W, and OSDI devices are N elements.
    if line[:1] in ("m", "M"):
        return "N" + DEVICE_WIDTH.sub("", line)
    return line


def cell_text(cell, flavour="R"):
    blocks = subcircuits(cell_netlist(flavour))
    pins(cell, flavour)
    order, stack, seen = [], [cell], set()
    while stack:
        name = stack.pop()
        if name in seen:
            continue
        if name not in blocks:
            raise KitError(f"subcircuit {name!r}, called from {cell}, is not in the kit netlist")
        seen.add(name)
        order.append(name)
        stack.extend(called_subcircuits(blocks[name][1]))
    lines = [f"* {cell} from {cell_netlist(flavour).name}, prepared for ngspice with OSDI"]
    for name in reversed(order):
        lines.extend(prepared_line(line) for line in blocks[name][1])
        lines.append("")
    return "\n".join(lines)


def prepare_cell(cell, flavour="R"):
    path = build_dir() / "kit" / flavour / f"{cell}.sp"
    text = cell_text(cell, flavour)
    if path.is_file() and path.read_text() == text:
        return path
    return write_atomic(path, text)


def corner_header(corner_name):
    chosen = corner(corner_name)
    text = "\n".join([
        f"* corner {chosen.name}",
        f".include {model_card(corner_name)}",
        f".temp {chosen.temp:g}",
        ".option seed=1",
        f".param vdd={chosen.vdd:g}",
        "",
    ])
    return write_atomic(build_dir() / "kit" / f"header_{chosen.name}.sp", text)


# CELL ROLES

SUPPLY_PINS = {"VSS": "0", "VDD": "vdd"}
RAILS = {0: "0", 1: "vdd"}


@dataclass(frozen=True)
class Driver:
    cell: str
    clock: str
    data: str
    output: str
    inverting: bool
    # A clock gate's output is its clock and the enable on its data pin,
    # latched while the clock is low.
    gate: bool = False
    # Pins tied to a rail for the whole run, as (pin, level).
    held: tuple = ()

    def connections(self, clock, data, output):
        return role_connections(self, {self.clock: clock, self.data: data, self.output: output})


@dataclass(frozen=True)
class Receiver:
    cell: str
    clock: str
    data: str
    output: str
    # The clock level at which a latch is transparent; None for a flip-flop,
    # which is never transparent and holds its clock low.
    transparent_clock: int | None
    held: tuple = ()
    # An inverting output stores the complement of the D level.
    inverting: bool = False

    def connections(self, clock, data, output):
        return role_connections(self, {self.clock: clock, self.data: data, self.output: output})


def role_connections(role, signals):
    found = dict(SUPPLY_PINS)
    found.update({pin: RAILS[level] for pin, level in role.held})
    found.update(signals)
    return found


DRIVERS = {
    "DFFHQNx1_ASAP7_75t_R": Driver("DFFHQNx1_ASAP7_75t_R", "CLK", "D", "QN", True),
    "DFFHQNx3_ASAP7_75t_R": Driver("DFFHQNx3_ASAP7_75t_R", "CLK", "D", "QN", True),
    "ICGx2_ASAP7_75t_R": Driver("ICGx2_ASAP7_75t_R", "CLK", "ENA", "GCLK", False, gate=True, held=(("SE", 0),)),
}

RECEIVERS = {
    "DHLx1_ASAP7_75t_R": Receiver("DHLx1_ASAP7_75t_R", "CLK", "D", "Q", 1),
    "DLLx1_ASAP7_75t_R": Receiver("DLLx1_ASAP7_75t_R", "CLK", "D", "Q", 0),
    "SDFHx2_ASAP7_75t_R": Receiver("SDFHx2_ASAP7_75t_R", "CLK", "D", "QN", None, held=(("SE", 0), ("SI", 0)),
                                   inverting=True),
}


def check_role(role):
    # A role connects every pin of its cell, each once, and no other.
    named = ["VSS", "VDD", role.clock, role.data, role.output] + [pin for pin, _ in role.held]
    repeated = sorted({pin for pin in named if named.count(pin) > 1})
    if repeated:
        raise KitError(f"the role of {role.cell} names pin {', '.join(repeated)} twice")
    if any(isinstance(level, bool) or level not in RAILS for _, level in role.held):
        raise KitError(f"the role of {role.cell} ties a pin to a level other than 0 or 1: {role.held}")
    ports = pins(role.cell)
    unknown = [pin for pin in named if pin not in ports]
    if unknown:
        raise KitError(f"cell {role.cell} has no pin {', '.join(unknown)}; its pins are {' '.join(ports)}")
    loose = [pin for pin in ports if pin not in named]
    if loose:
        raise KitError(f"the role of {role.cell} leaves pin {', '.join(loose)} unconnected")
    return role


def driver(cell):
    if cell not in DRIVERS:
        pins(cell)
        raise KitError(f"{cell} is not a driver we model yet; drivers: {', '.join(DRIVERS)}")
    return check_role(DRIVERS[cell])


def receiver(cell):
    if cell not in RECEIVERS:
        pins(cell)
        raise KitError(f"{cell} is not a receiver we model yet; receivers: {', '.join(RECEIVERS)}")
    return check_role(RECEIVERS[cell])


# KIT LIBERTY

LIBERTY = {
    "tt": "asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib",
}
LIBERTY_COMMENT = re.compile(r"/\*.*?\*/", re.DOTALL)
LIBERTY_TOKEN = re.compile(r"\b(\w+)\s*\(([^(){}]*)\)\s*\{|\{|\}")
LIBERTY_MAX_CAPACITANCE = re.compile(r"\bmax_capacitance\s*:\s*([^;]*);")


def kit_liberty(corner):
    if corner not in LIBERTY:
        raise KitError(f"no Liberty is set for corner {corner!r}; corners with one: {', '.join(LIBERTY)}")
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise KitError("FLOW_HOME is not set, so the kit's Liberty cannot be found")
    path = Path(home) / "platforms" / "asap7" / "lib" / "NLDM" / LIBERTY[corner]
    if not path.is_file():
        raise KitError(f"kit Liberty {path} is missing")
    return path


def top_groups(text, where):
    # The groups at the top level of text, as (kind, name, body, own text),
    # where the own text leaves out the body's nested groups.
    found, depth, current = [], 0, None
    for token in LIBERTY_TOKEN.finditer(text):
        if token.group(0) == "}":
            depth -= 1
            if depth < 0:
                raise KitError(f"{where}: a brace closes no group")
            if depth == 0:
                kind, name, start, own = current
                own.append(text[own.pop():token.start()])
                found.append((kind, name.strip().strip('"'), text[start:token.start()], "".join(own)))
            elif depth == 1:
                current[3].append(token.end())
            continue
        depth += 1
        if depth == 1:
            if token.group(1) is None:
                raise KitError(f"{where}: a brace opens no group")
            current = (token.group(1), token.group(2), token.end(), [token.end()])
        elif depth == 2:
            own = current[3]
            own.append(text[own.pop():token.start()])
    if depth:
        raise KitError(f"{where}: {current[0]} ({current[1]}) is never closed")
    return found


def liberty_group(text, kind, name, where):
    found = [group for group in top_groups(text, where) if group[0] == kind and (name is None or group[1] == name)]
    if len(found) != 1:
        raise KitError(f"{where}: expected one {kind} ({name or 'any'}), found {len(found)}")
    return found[0]


@lru_cache(maxsize=4)
def liberty_cells(path, modified):
    text = LIBERTY_COMMENT.sub(" ", Path(path).read_text())
    library = liberty_group(text, "library", None, Path(path).name)[2]
    return top_groups(library, Path(path).name)


def max_capacitance(liberty, cell, pin):
    # Read from the kit's Liberty at each run, never copied into a table.
    path = Path(liberty)
    if not path.is_file():
        raise KitError(f"kit Liberty {path} is missing")
    where = f"{path.name}, cell {cell}"
    cells = [group for group in liberty_cells(str(path), path.stat().st_mtime_ns) if group[:2] == ("cell", cell)]
    if len(cells) != 1:
        raise KitError(f"{path.name}: expected one cell ({cell}), found {len(cells)}")
    own = liberty_group(cells[0][2], "pin", pin, where)[3]
    values = LIBERTY_MAX_CAPACITANCE.findall(own)
    if len(values) != 1:
        raise KitError(f"{where}, pin {pin}: expected one max_capacitance, found {len(values)}")
    try:
        value = float(values[0].strip())
    except ValueError:
        raise KitError(f"{where}, pin {pin}: max_capacitance {values[0].strip()!r} is not a number") from None
    if not math.isfinite(value) or not value > 0:
        raise KitError(f"{where}, pin {pin}: max_capacitance {value} is not finite and positive")
    return value


LIBERTY_ATTRIBUTE = r"\b{}\s*:\s*([^;]*);"
LIBERTY_INDEX = re.compile(r"\b(index_[12])\s*\(\s*\"([^\"]*)\"\s*\)\s*;")
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
DELAY_VARIABLES = {"variable_1": "input_net_transition", "variable_2": "total_output_net_capacitance"}
UNITS = {"time_unit": '"1ps"', "capacitive_load_unit": "(1,ff)"}


def liberty_units(text, where):
    # Only picoseconds and femtofarads are read, so any other unit is an error.
    for name, wanted in UNITS.items():
        found = re.findall(rf"\b{name}\s*(?::\s*([^;]*)|(\([^)]*\)))\s*;", text)
        values = ["".join(value).replace(" ", "") for value in found]
        if values != [wanted]:
            raise KitError(f"{where}: expected one {name} of {wanted}, found {values or 'none'}")


def delay_index(liberty, cell, pin, related_pin):
    # The clock slews in ps and the loads in fF of the delay and transition
    # tables from related_pin to pin, which must all share one index.
    path = Path(liberty)
    if not path.is_file():
        raise KitError(f"kit Liberty {path} is missing")
    text = LIBERTY_COMMENT.sub(" ", path.read_text())
    library = liberty_group(text, "library", None, path.name)
    liberty_units(library[3], path.name)
    templates = {name: own for kind, name, _, own in top_groups(library[2], path.name) if kind == "lu_table_template"}
    where = f"{path.name}, cell {cell}, pin {pin}"
    cells = [group for group in liberty_cells(str(path), path.stat().st_mtime_ns) if group[:2] == ("cell", cell)]
    if len(cells) != 1:
        raise KitError(f"{path.name}: expected one cell ({cell}), found {len(cells)}")
    body = liberty_group(cells[0][2], "pin", pin, f"{path.name}, cell {cell}")[2]
    related = re.compile(LIBERTY_ATTRIBUTE.format("related_pin"))
    indexes = set()
    for kind, _, timing, own in top_groups(body, where):
        if kind != "timing" or [value.strip().strip('"') for value in related.findall(own)] != [related_pin]:
            continue
        for table_kind, template, _, table in top_groups(timing, where):
            if table_kind not in DELAY_TABLES:
                continue
            check_template(templates, template, f"{where}, {table_kind}")
            found = dict(LIBERTY_INDEX.findall(table))
            if set(found) != {"index_1", "index_2"}:
                raise KitError(f"{where}: a {table_kind} table lacks index_1 or index_2")
            indexes.add(tuple(parsed_index(found[name], f"{where}, {table_kind}, {name}")
                              for name in ("index_1", "index_2")))
    if len(indexes) != 1:
        raise KitError(f"{where}: expected one index of the delay and transition tables from {related_pin}, "
                       f"found {len(indexes)}")
    return indexes.pop()


def check_template(templates, name, where):
    # The first index must be the clock slew and the second the load.
    if name not in templates:
        raise KitError(f"{where}: template {name!r} is not defined")
    for variable, wanted in DELAY_VARIABLES.items():
        found = [value.strip() for value in re.findall(LIBERTY_ATTRIBUTE.format(variable), templates[name])]
        if found != [wanted]:
            raise KitError(f"{where}: template {name} gives {variable} as {found or 'nothing'}, not {wanted}")


def parsed_index(words, where):
    try:
        values = tuple(float(word) for word in words.split(","))
    except ValueError:
        raise KitError(f"{where}: {words!r} is not a list of numbers") from None
    if len(values) < 2 or not all(math.isfinite(value) and value > 0 for value in values):
        raise KitError(f"{where}: {words!r} needs two or more finite positive numbers")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise KitError(f"{where}: {words!r} does not increase")
    return values
