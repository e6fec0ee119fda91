import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROW = re.compile(r"^(\S+)\s+(\S.*)$")


class SpecificationError(Exception):
    pass


def read_config(path):
    path = Path(path)
    if not path.is_file():
        raise SpecificationError(f"configuration {path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpecificationError(f"{path}: not valid TOML: {error}") from None
    included = data.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        for key, value in read_config(Path(name)).items():
            if isinstance(value, list) and isinstance(data.get(key), list):
                data[key] = value + data[key]
            else:
                data.setdefault(key, value)
    return data


def spec_rows(config):
    rows = read_config(config).get("spec", [])
    for row in rows:
        if not {"name", "figure", "max"} <= set(row):
            raise SpecificationError(f"{config}: spec row {row.get('name', row)} needs name, figure and max")
    return rows


def bound(config, figure):
    # Benches may each have a row on the same figure. make proof gates every
    # net by one bound, so their rows must agree.
    found = {row["figure"]: float(row["max"]) for row in spec_rows(config) if row["figure"].split(".", 1)[-1] == figure}
    if not found:
        raise SpecificationError(f"{config}: no spec row on {figure}")
    if len(set(found.values())) != 1:
        rows = ", ".join(f"{name} at most {value:g}" for name, value in sorted(found.items()))
        raise SpecificationError(f"{config}: the spec rows on {figure} disagree ({rows})")
    return next(iter(found.values()))


def figure_bound(config, figure):
    # The one spec row on a whole figure name, bench and all
    found = [float(row["max"]) for row in spec_rows(config) if row["figure"] == figure]
    if len(found) != 1:
        raise SpecificationError(f"{config}: expected one spec row on {figure}, found {len(found)}")
    return found[0]


# PENDING LIST

def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise SpecificationError(f"pending list {path} does not exist")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = ROW.match(line)
        if not match or ":" not in match.group(1):
            raise SpecificationError(f"{path}:{number}: a row is a KEY with a colon, then its reason")
        rows.append((match.group(1), match.group(2).strip()))
    return rows


def accuracy_rows(rows, config):
    # Every spec row of this project bounds an accuracy figure, and so does
    # signoff's kit-median check.
    names = {"reference"}
    for row in spec_rows(config):
        names.add(row["name"])
        names.update(row["figure"].split("."))
    standing = []
    for key, reason in rows:
        parts = set(re.split(r"[:/.]", key))
        if parts & names:
            standing.append((key, reason))
    return standing


# LISTED MISSES

MISSED_NET = "missed_net"
MISSED_DRIVER = "missed_driver"
MISS = re.compile(
    r"^(?P<figure>[a-z_]+) (?P<value>\S+) over (?P<bound>\S+), measured by (?P<run>[^:]+?)(?:: (?P<reason>\S.*))?$"
)
DRIVER_NAME = re.compile(r"^[A-Za-z0-9_]+/(rise|fall)$")
# The word and the name's form of each kind of listed miss
LISTED = {MISSED_NET: ("net", "NET"), MISSED_DRIVER: ("driver", "CELL/EDGE")}


@dataclass(frozen=True)
class Miss:
    # A net's name, or a driver's cell and edge as CELL/EDGE
    name: str
    figure: str
    value: float
    bound: float
    run: str
    reason: str


def read_misses(path, limits, prefix=MISSED_NET):
    # A row reads "PREFIX:NAME  FIGURE VALUE over BOUND, measured by RUN: reason",
    # where a missed driver's NAME is CELL/EDGE.
    if prefix not in LISTED:
        raise SpecificationError(f"{path}: {prefix!r} is not a kind of listed miss; kinds: {', '.join(LISTED)}")
    word, form = LISTED[prefix]
    found = {}
    for key, text in read_pending(path):
        kind, _, name = key.partition(":")
        if kind != prefix:
            continue
        where = f"{path}, row {key}"
        match = MISS.match(text)
        if not name or ":" in name or not match or (prefix == MISSED_DRIVER and not DRIVER_NAME.match(name)):
            raise SpecificationError(f"{where}: a missed {word} reads '{prefix}:{form}  FIGURE VALUE over BOUND, "
                                     f"measured by RUN'")
        figure = match.group("figure")
        if figure not in limits:
            raise SpecificationError(f"{where}: {figure} is not one of the bounded figures {', '.join(sorted(limits))}")
        try:
            value, bound = float(match.group("value")), float(match.group("bound"))
        except ValueError:
            raise SpecificationError(f"{where}: the measured value and the bound must be numbers") from None
        if bound != limits[figure]:
            raise SpecificationError(f"{where}: the bound of {figure} is {limits[figure]:g}, not {bound:g}")
        if not value > bound:
            raise SpecificationError(f"{where}: {figure} {value:g} does not miss its bound {bound:g}")
        if name in found:
            raise SpecificationError(f"{where}: {word} {name} is listed twice")
        found[name] = Miss(name, figure, value, bound, match.group("run").strip(), match.group("reason") or "")
    return found


# CAPTURE MISSES

MISSED_CAPTURE = "missed_capture"
CAPTURE_NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*/[A-Za-z0-9_]+/[A-Za-z][A-Za-z0-9_]*$")


def read_capture_misses(path):
    # A row reads "missed_capture:NET/SCENARIO/PIN  reason", and the reason
    # gives the verdict, the direct run's stored value and the run that found them.
    found = {}
    for key, text in read_pending(path):
        kind, _, name = key.partition(":")
        if kind != MISSED_CAPTURE:
            continue
        where = f"{path}, row {key}"
        if not CAPTURE_NAME.match(name) or "measured by" not in text:
            raise SpecificationError(f"{where}: a capture miss reads '{MISSED_CAPTURE}:NET/SCENARIO/PIN  verdict ..., "
                                     f"direct run ..., measured by RUN'")
        if name in found:
            raise SpecificationError(f"{where}: {name} is listed twice")
        found[name] = text
    return found
