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

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


@lru_cache(maxsize=4)
def subcircuits(path):
    blocks = {}
    current = None
    for line in logical_lines(Path(path).read_text()):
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


def check_pins(cell, wanted, flavour="R"):
    ports = pins(cell, flavour)
    missing = [pin for pin in wanted if pin not in ports]
    if missing:
        raise KitError(f"cell {cell} has no pin {', '.join(missing)}; its pins are {' '.join(ports)}")
    return ports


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

@dataclass(frozen=True)
class Driver:
    cell: str
    clock: str
    data: str
    output: str
    inverting: bool


@dataclass(frozen=True)
class Receiver:
    cell: str
    clock: str
    data: str
    output: str
    transparent_clock: int


DRIVERS = {
    "DFFHQNx1_ASAP7_75t_R": Driver("DFFHQNx1_ASAP7_75t_R", "CLK", "D", "QN", True),
}

RECEIVERS = {
    "DHLx1_ASAP7_75t_R": Receiver("DHLx1_ASAP7_75t_R", "CLK", "D", "Q", 1),
}


def driver(cell):
    if cell not in DRIVERS:
        pins(cell)
        raise KitError(f"{cell} is not a driver we model yet; drivers: {', '.join(DRIVERS)}")
    role = DRIVERS[cell]
    check_pins(cell, ["VSS", "VDD", role.clock, role.data, role.output])
    return role


def receiver(cell):
    if cell not in RECEIVERS:
        pins(cell)
        raise KitError(f"{cell} is not a receiver we model yet; receivers: {', '.join(RECEIVERS)}")
    role = RECEIVERS[cell]
    check_pins(cell, ["VSS", "VDD", role.clock, role.data, role.output])
    return role
