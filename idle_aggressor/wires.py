import os
import re
from dataclasses import dataclass
from pathlib import Path

LAYERS = ("M2", "M3", "M4", "M5", "M6", "M7")
FF_PER_PF = 1000.0


class WireError(Exception):
    pass


@dataclass(frozen=True)
class Layer:
    name: str
    resistance_kohm_per_um: float
    coupling_ff_per_um: float
    ground_shielded_ff_per_um: float
    ground_isolated_ff_per_um: float
    setrc_capacitance_ff_per_um: float
    width_um: float
    spacing_um: float
    pitch_um: float
    sources: dict

    def ground_ff_per_um(self, neighbours):
        # A line's open side sees half of the isolated line's ground capacitance,
        # each shielded side half of the shielded value.
        if neighbours not in (0, 1, 2):
            raise WireError(f"a line has 0, 1 or 2 neighbours, not {neighbours}")
        shielded = self.ground_shielded_ff_per_um / 2 * neighbours
        return shielded + self.ground_isolated_ff_per_um / 2 * (2 - neighbours)

    def total_ff_per_um(self, neighbours):
        return self.ground_ff_per_um(neighbours) + neighbours * self.coupling_ff_per_um


def platform_dir():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise WireError("FLOW_HOME is not set, so the asap7 platform files cannot be found")
    return Path(home) / "platforms" / "asap7"


def platform_file(relative):
    path = platform_dir() / relative
    if not path.is_file():
        raise WireError(f"platform file {path} is missing")
    return path


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise WireError(f"{where}: {text!r} is not a number") from None


# SETRC.TCL

def read_setrc(path):
    found = {}
    pattern = re.compile(r"^\s*set_layer_rc\s+-layer\s+(\S+)\s+-resistance\s+(\S+)\s+-capacitance\s+(\S+)\s*$")
    for line_number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not re.match(r"^\s*set_layer_rc\s+-layer\s", line):
            continue
        where = f"{Path(path).name}:{line_number}"
        match = pattern.match(line)
        if not match:
            raise WireError(f"{where}: cannot read {line.strip()!r}")
        found[match.group(1)] = (number(match.group(2), where), number(match.group(3), where), where)
    return found


# RCX_PATTERNS.RULES

def read_rule_table(path, layer_index):
    header = f"Metal {layer_index} OVER {layer_index - 1} UNDER {layer_index + 1}"
    lines = Path(path).read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == header]
    if len(starts) != 1:
        raise WireError(f"{Path(path).name}: expected one table {header!r}, found {len(starts)}")
    start = starts[0]
    count_line = lines[start + 1] if start + 1 < len(lines) else ""
    match = re.match(r"^\s*DIST count (\d+) width (\S+)\s*$", count_line)
    if not match:
        raise WireError(f"{Path(path).name}:{start + 2}: expected 'DIST count N width W' after {header!r}")
    rows = []
    for offset in range(int(match.group(1))):
        index = start + 2 + offset
        where = f"{Path(path).name}:{index + 1}"
        words = lines[index].split() if index < len(lines) else []
        if len(words) != 4:
            raise WireError(f"{where}: a DIST row has four numbers")
        rows.append(tuple(number(word, where) for word in words) + (where,))
    end = start + 2 + len(rows)
    if end >= len(lines) or lines[end].strip() != "END DIST":
        raise WireError(f"{Path(path).name}:{end + 1}: table {header!r} does not end after its {len(rows)} rows")
    return rows


# TECHNOLOGY LEF

def read_lef_layer(path, name):
    text = Path(path).read_text().splitlines()
    starts = [index for index, line in enumerate(text) if line.split() == ["LAYER", name]]
    if len(starts) != 1:
        raise WireError(f"{Path(path).name}: expected one LAYER {name}, found {len(starts)}")
    values = {}
    direction = None
    quoted = False
    for index in range(starts[0] + 1, len(text)):
        line = text[index].split("#")[0]
        where = f"{Path(path).name}:{index + 1}"
        # Statements inside a PROPERTY string are not the layer's own rules.
        plain = ""
        for piece_index, piece in enumerate(line.split('"')):
            if piece_index > 0:
                quoted = not quoted
            if not quoted:
                plain += piece
        words = plain.split()
        if words[:2] == ["END", name]:
            break
        if len(words) < 3 or words[-1] != ";":
            continue
        key, arguments = words[0], words[1:-1]
        if key == "DIRECTION":
            direction = arguments[0]
        elif key in ("WIDTH", "SPACING", "PITCH") and key not in values:
            if key != "PITCH" and len(arguments) != 1:
                continue
            values[key] = ([number(word, where) for word in arguments], where)
    else:
        raise WireError(f"{Path(path).name}: LAYER {name} is never closed")
    for key in ("WIDTH", "SPACING", "PITCH"):
        if key not in values:
            raise WireError(f"{Path(path).name}: LAYER {name} has no plain {key}")
    pitch, pitch_where = values["PITCH"]
    if len(pitch) == 2:
        # An x and a y pitch: tracks of a horizontal layer are spaced in y.
        if direction not in ("HORIZONTAL", "VERTICAL"):
            raise WireError(f"{pitch_where}: LAYER {name} has two pitches and no direction")
        pitch = [pitch[1] if direction == "HORIZONTAL" else pitch[0]]
    if len(pitch) != 1:
        raise WireError(f"{pitch_where}: cannot read the PITCH of LAYER {name}")
    return {
        "width": (values["WIDTH"][0][0], values["WIDTH"][1]),
        "spacing": (values["SPACING"][0][0], values["SPACING"][1]),
        "pitch": (pitch[0], pitch_where),
    }


# LAYER TABLE

def at_spacing(rows, spacing, name):
    # The tables of M6 and M7 start at 0.024 um, below their LEF spacing of
    # 0.032 um, so their values are interpolated between the rows either side.
    # Coupling falls with spacing in a convex curve, so the chord overstates it.
    for row in rows:
        if abs(row[0] - spacing) < 1e-9:
            if row[1] <= 0 or row[2] <= 0:
                raise WireError(f"{row[4]}: the {name} row at the minimum spacing has no coupling or no ground capacitance")
            return row[1], row[2], row[4]
    for below, above in zip(rows, rows[1:]):
        if below[0] < spacing < above[0]:
            if min(below[1], below[2], above[1], above[2]) <= 0:
                raise WireError(f"{below[4]}: the {name} rows either side of the spacing {spacing:g} um do not both have coupling")
            share = (spacing - below[0]) / (above[0] - below[0])
            coupling = below[1] + share * (above[1] - below[1])
            ground = below[2] + share * (above[2] - below[2])
            return coupling, ground, f"{below[4]} and {above[4].rsplit(':', 1)[1]}, at {spacing:g} um"
    raise WireError(f"{rows[0][4]}: the {name} table does not reach the LEF spacing {spacing:g} um")


def read_layer(name):
    if name not in LAYERS:
        raise WireError(f"layer {name!r} is not offered; the layers are {', '.join(LAYERS)}")
    index = int(name[1:])
    setrc = read_setrc(platform_file("setRC.tcl"))
    if name not in setrc:
        raise WireError(f"setRC.tcl has no set_layer_rc line for {name}")
    resistance, capacitance, setrc_where = setrc[name]
    rows = read_rule_table(platform_file("rcx_patterns.rules"), index)
    lef = read_lef_layer(platform_file("lef/asap7_tech_1x_201209.lef"), name)
    coupling, shielded, coupling_where = at_spacing(rows, lef["spacing"][0], name)
    isolated = [row for row in rows if row[1] == 0]
    if not isolated:
        raise WireError(f"{rows[0][4]}: the {name} table has no row without coupling")
    return Layer(
        name=name,
        resistance_kohm_per_um=resistance,
        coupling_ff_per_um=coupling * FF_PER_PF,
        ground_shielded_ff_per_um=shielded * FF_PER_PF,
        ground_isolated_ff_per_um=isolated[0][2] * FF_PER_PF,
        setrc_capacitance_ff_per_um=capacitance,
        width_um=lef["width"][0],
        spacing_um=lef["spacing"][0],
        pitch_um=lef["pitch"][0],
        sources={
            "resistance": setrc_where,
            "setrc_capacitance": setrc_where,
            "coupling": coupling_where,
            "ground_shielded": coupling_where,
            "ground_isolated": isolated[0][4],
            "width": lef["width"][1],
            "spacing": lef["spacing"][1],
            "pitch": lef["pitch"][1],
        },
    )
