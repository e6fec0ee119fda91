import math
import numbers
import re
import statistics
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import EscapedString

from . import measure

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
DELAY_VARIABLES = (("variable_1", "input_net_transition"), ("variable_2", "total_output_net_capacitance"))

# The groups CharLib 1.0.0 writes inside each kind of group. Any other is
# taken for a damaged file rather than skipped.
LAYOUT = {
    "library": ("lu_table_template", "cell"),
    "cell": ("ff", "pin"),
    "pin": ("internal_power", "timing"),
    "timing": DELAY_TABLES + CONSTRAINT_TABLES,
}
TIMING_ATTRIBUTES = ("related_pin", "timing_type")
TABLE_ATTRIBUTES = ("index_1", "index_2", "values")

# Factors to ps and to fF
TIME_UNITS = {"1ps": 1.0, "1ns": 1000.0}
CAPACITANCE_UNITS = {"1fF": 1.0, "1pF": 1000.0, "(1,ff)": 1.0, "(1,pf)": 1000.0}

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")

# Index values within this relative share of each other are one grid point.
SAME_INDEX = 1e-9


class PeerError(Exception):
    pass


@dataclass(frozen=True)
class PeerTable:
    cell: str
    pin: str
    related_pin: str
    timing_type: str
    name: str
    index_1: tuple
    index_2: tuple
    values: np.ndarray


@dataclass(frozen=True)
class Point:
    what: str
    slew_ps: float
    load_ff: float
    ours_ps: float
    theirs_ps: float

    def __post_init__(self):
        for field in ("slew_ps", "load_ff", "ours_ps", "theirs_ps"):
            value = getattr(self, field)
            if not isinstance(value, numbers.Real) or isinstance(value, bool) or not math.isfinite(value):
                raise PeerError(f"{self.what}: {field} {value!r} is not a finite number")

    @property
    def difference_ps(self):
        return self.theirs_ps - self.ours_ps

    @property
    def difference_pct(self):
        if self.ours_ps == 0:
            raise PeerError(f"{self.what} at {grid_text((self.slew_ps, self.load_ff))}: "
                            f"no share of a zero value of ours")
        return 100.0 * self.difference_ps / abs(self.ours_ps)


@dataclass(frozen=True)
class Summary:
    count: int
    # Both medians are of the signed differences, CharLib minus ours.
    median_ps: float
    median_pct: float
    worst: Point


# READING

def read_liberty(path):
    path = Path(path)
    if not path.is_file():
        raise PeerError(f"{path}: no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PeerError(f"{path}: cannot be read ({error})") from None
    try:
        library = parse_liberty(text)
    except LibertyParserError as error:
        raise PeerError(f"{path}: not readable as Liberty ({error})") from None
    if library.group_name != "library":
        raise PeerError(f"{path}: no library group, the file holds a {library.group_name} group")

    time_factor = unit_factor(library, "time_unit", TIME_UNITS, path)
    capacitance_factor = unit_factor(library, "capacitive_load_unit", CAPACITANCE_UNITS, path)
    templates = template_variables(library, path)

    tables = []
    for cell in inner_groups(library, "cell", f"{path}, library"):
        cell_name = group_name(cell, f"{path}, a cell")
        for pin in inner_groups(cell, "pin", f"{path}, cell {cell_name}"):
            pin_name = group_name(pin, f"{path}, cell {cell_name}, a pin")
            where = f"{path}, cell {cell_name}, pin {pin_name}"
            for timing in inner_groups(pin, "timing", where):
                known_attributes(timing, TIMING_ATTRIBUTES, f"{where}, timing")
                related_pin = text_attribute(timing, "related_pin", where, required=True)
                timing_type = text_attribute(timing, "timing_type", where, required=False)
                timing_where = f"{where}, timing from {related_pin} {timing_type}".rstrip()
                for table in inner_groups(timing, None, timing_where):
                    tables.append(read_table(table, templates, time_factor, capacitance_factor,
                                             (cell_name, pin_name, related_pin, timing_type),
                                             f"{timing_where}, {table.group_name}"))
    if not tables:
        raise PeerError(f"{path}: no timing tables")
    return tables


def read_table(table, templates, time_factor, capacitance_factor, owner, where):
    known_attributes(table, TABLE_ATTRIBUTES, where)
    template = group_name(table, f"{where}, its template")
    if template not in templates:
        raise PeerError(f"{where}: template {template} is not defined")
    if table.group_name in DELAY_TABLES:
        for variable, wanted in DELAY_VARIABLES:
            found = templates[template].get(variable)
            if found != wanted:
                raise PeerError(f"{where}: template {template} gives {variable} as {found or 'nothing'}, not {wanted}")

    index_1 = index_values(table, "index_1", where)
    index_2 = index_values(table, "index_2", where)
    rows = [number_list(row, f"{where}, values") for row in quoted_strings(table, "values", where)]
    count = sum(len(row) for row in rows)
    if count != len(index_1) * len(index_2):
        raise PeerError(f"{where}: {count} values for {len(index_1)} x {len(index_2)} index points")
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise PeerError(f"{where}: values are not {len(index_1)} rows of {len(index_2)}")

    # CharLib 1.0.0 fills a constraint table's index_2 with the output loads
    # although its template names constrained_pin_transition, so constraint
    # indexes are kept as written and only their values are scaled.
    values = np.array(rows, dtype=float) * time_factor
    values.setflags(write=False)
    if table.group_name in DELAY_TABLES:
        index_1 = tuple(value * time_factor for value in index_1)
        index_2 = tuple(value * capacitance_factor for value in index_2)
    return PeerTable(*owner, table.group_name, index_1, index_2, values)


def inner_groups(group, kind, where):
    for inner in group.groups:
        if inner.group_name not in LAYOUT[group.group_name]:
            raise PeerError(f"{where}: unexpected group {inner.group_name}")
    return [inner for inner in group.groups if kind is None or inner.group_name == kind]


def known_attributes(group, known, where):
    for attribute in group.attributes:
        if attribute.name not in known:
            raise PeerError(f"{where}: unexpected attribute {attribute.name}")


def unit_factor(library, attribute, known, path):
    found = library.get_attributes(attribute)
    if len(found) != 1:
        raise PeerError(f"{path}: expected one {attribute}, found {len(found)}")
    value = found[0]
    if isinstance(value, EscapedString):
        spelling = value.value.strip()
    elif isinstance(value, list):
        spelling = "(" + ",".join(str(part).strip().lower() for part in value) + ")"
    else:
        spelling = str(value)
    if spelling not in known:
        raise PeerError(f"{path}: {attribute} {spelling!r} is not one of {', '.join(known)}")
    return known[spelling]


def template_variables(library, path):
    # CharLib names templates by kind and size only, so two grids of one size
    # give two templates of one name; they must agree on their variables.
    templates = {}
    for template in library.get_groups("lu_table_template"):
        name = group_name(template, f"{path}, a lu_table_template")
        where = f"{path}, lu_table_template {name}"
        variables = {variable: text_attribute(template, variable, where, required=False)
                     for variable in ("variable_1", "variable_2")}
        if templates.setdefault(name, variables) != variables:
            raise PeerError(f"{where}: defined twice with different variables")
    return templates


def group_name(group, where):
    if len(group.args) != 1:
        raise PeerError(f"{where}: expected one name, found {len(group.args)}")
    return plain_text(group.args[0])


def plain_text(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def text_attribute(group, attribute, where, required):
    found = [plain_text(value).strip() for value in group.get_attributes(attribute)]
    if len(found) > 1 or (required and not found):
        raise PeerError(f"{where}: expected one {attribute}, found {len(found)}")
    if found and not found[0]:
        raise PeerError(f"{where}: {attribute} is empty")
    return found[0] if found else ""


def quoted_strings(table, attribute, where):
    found = table.get_attributes(attribute)
    if len(found) != 1:
        raise PeerError(f"{where}: expected one {attribute}, found {len(found)}")
    value = found[0]
    if not isinstance(value, list) or not value or not all(isinstance(part, EscapedString) for part in value):
        raise PeerError(f"{where}: {attribute} is not a list of quoted numbers")
    return [part.value for part in value]


def index_values(table, attribute, where):
    strings = quoted_strings(table, attribute, where)
    if len(strings) != 1:
        raise PeerError(f"{where}: {attribute} has {len(strings)} strings, not one")
    values = number_list(strings[0], f"{where}, {attribute}")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise PeerError(f"{where}, {attribute}: {strings[0]!r} does not increase")
    return values


def number_list(text, where):
    values = []
    for word in text.split(","):
        word = word.strip()
        if not NUMBER.fullmatch(word) or not math.isfinite(float(word)):
            raise PeerError(f"{where}: {word!r} is not a finite number")
        values.append(float(word))
    return tuple(values)


# LOOKUP

def find_table(tables, cell, pin, related_pin, name, timing_type=None):
    # CharLib 1.0.0 gives its clock-to-output timing groups the output pin
    # itself as related_pin, so a flip-flop's arc to QN is found from QN.
    found = [table for table in tables
             if table.cell.casefold() == cell.casefold() and table.pin == pin
             and table.related_pin == related_pin and table.name == name
             and (timing_type is None or table.timing_type == timing_type)]
    if len(found) != 1:
        wanted = f"{name} of {cell} pin {pin} from {related_pin}"
        if timing_type is not None:
            wanted += f" ({timing_type or 'no timing_type'})"
        raise PeerError(f"expected one {wanted}, found {len(found) or 'none'}")
    return found[0]


# COMPARISON

def pair(what, ours, theirs):
    if not ours and not theirs:
        raise PeerError(f"{what}: neither side has a point")
    matches = {}
    for key in ours:
        found = [other for other in theirs if same_point(key, other)]
        if len(found) > 1:
            raise PeerError(f"{what}: {grid_text(key)} of ours matches {len(found)} points of CharLib")
        if found:
            matches[key] = found[0]
    if len(set(matches.values())) != len(matches):
        raise PeerError(f"{what}: two points of ours match one point of CharLib")

    theirs_lacks = [key for key in ours if key not in matches]
    ours_lacks = [key for key in theirs if key not in matches.values()]
    if theirs_lacks or ours_lacks:
        raise PeerError(f"{what}: the grids differ; CharLib lacks {points_text(theirs_lacks)}, "
                        f"ours lacks {points_text(ours_lacks)}")

    points = [Point(what, key[0], key[1], ours[key], theirs[other]) for key, other in matches.items()]
    return sorted(points, key=lambda point: (point.slew_ps, point.load_ff))


def same_point(key, other):
    return all(math.isclose(mine, yours, rel_tol=SAME_INDEX, abs_tol=0.0) for mine, yours in zip(key, other))


def grid_text(key):
    return f"({key[0]:g} ps, {key[1]:g} fF)"


def points_text(keys):
    return ", ".join(grid_text(key) for key in sorted(keys)) or "nothing"


def summary(points):
    if not points:
        raise PeerError("no points to summarise")

    # Sorting first makes the worst of two equal differences independent of
    # the order the points came in.
    ordered = sorted(points, key=lambda point: (point.what, point.slew_ps, point.load_ff))
    worst = max(ordered, key=lambda point: abs(point.difference_ps))
    return Summary(count=len(points),
                   median_ps=statistics.median(point.difference_ps for point in points),
                   median_pct=statistics.median(point.difference_pct for point in points),
                   worst=worst)


def disagrees(point, share=measure.DELAY_SHARE, floor_ps=measure.DELAY_FLOOR_PS):
    if not (math.isfinite(share) and share >= 0 and math.isfinite(floor_ps) and floor_ps >= 0):
        raise PeerError(f"share {share} and floor {floor_ps} ps must be finite and not negative")
    return abs(point.difference_ps) > max(share * abs(point.ours_ps), floor_ps)


def supported(point, third_ps):
    if not math.isfinite(third_ps):
        raise PeerError(f"{point.what}: third determination {third_ps} is not a finite number")
    ours = abs(point.ours_ps - third_ps)
    theirs = abs(point.theirs_ps - third_ps)
    if ours == theirs:
        raise PeerError(f"{point.what} at {grid_text((point.slew_ps, point.load_ff))}: undecided, "
                        f"ours {point.ours_ps} and CharLib {point.theirs_ps} lie equally far from {third_ps}")
    return "ours" if ours < theirs else "CharLib"
