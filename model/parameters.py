import dataclasses
import math
import numbers
from dataclasses import dataclass
from pathlib import Path

INPUT = 0


# TOPOLOGY

@dataclass(frozen=True)
class Cell:
    name: str
    source: int  # node the cell senses, INPUT for the filter input
    target: int  # node it drives
    sign: int


@dataclass(frozen=True)
class Topology:
    nodes: int  # numbered from 1, the last one is the output
    cells: tuple

    @property
    def names(self):
        return tuple(cell.name for cell in self.cells)


# A positive sign means that a positive differential input pushes current into the p side of the
# node driven. The terminations and the inverting gyrator halves have their outputs crossed.
LADDER = Topology(3, (
    Cell("xin1", INPUT, 1, +1),
    Cell("xin2", INPUT, 1, +1),
    Cell("xt1", 1, 1, -1),
    Cell("xg12", 2, 1, -1),
    Cell("xg21", 1, 2, +1),
    Cell("xg32", 3, 2, -1),
    Cell("xg23", 2, 3, +1),
    Cell("xt3", 3, 3, -1),
))


# VALUE CHECKS

OPTIONAL = {"pole_hz", "zero_hz", "pole_q"}
POSITIVE = {"capacitances_f", "transconductance_s", "pole_hz", "pole_q"}
NONZERO = {"zero_hz"}  # a negative zero lies in the right half plane
NON_NEGATIVE = {"output_conductance_s", "noise_white_v2_per_hz", "flicker_corner_hz"}


def check_value(key, value):
    name = key.rpartition(".")[2].partition("[")[0]
    if value is None and name in OPTIONAL:
        return
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{key} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{key} must be finite, got {value!r}")
    if name in POSITIVE and value <= 0:
        raise ValueError(f"{key} must be positive, got {value!r}")
    if name in NONZERO and value == 0:
        raise ValueError(f"{key} must not be zero")
    if name in NON_NEGATIVE and value < 0:
        raise ValueError(f"{key} must not be negative, got {value!r}")


# PARAMETERS

@dataclass(frozen=True)
class CellParameters:
    transconductance_s: float  # G
    output_conductance_s: float  # loads the node driven
    pole_hz: float | None  # follower-loop pole, None for none
    zero_hz: float | None  # phase-lead zero, None for none, negative in the right half plane
    pole_q: float | None  # quality factor of a follower-loop pole pair, None for one real pole
    cubic_per_v2: float  # a3 in i = G v (1 - a3 v^2)
    offset_sigma_v: float  # input-referred
    noise_white_v2_per_hz: float  # input-referred
    flicker_corner_hz: float  # S(f) = S_white (1 + corner / f)

    def __post_init__(self):
        for name in CELL_FIELDS:
            check_value(name, getattr(self, name))


CELL_FIELDS = tuple(field.name for field in dataclasses.fields(CellParameters))


@dataclass(frozen=True)
class FilterParameters:
    topology: Topology
    capacitances_f: tuple  # differential capacitance of each node, node 1 first
    shared: CellParameters
    overrides: dict  # instance name: {field: value}

    def __post_init__(self):
        if len(self.capacitances_f) != self.topology.nodes:
            raise ValueError(f"capacitances_f has {len(self.capacitances_f)} values for "
                             f"{self.topology.nodes} nodes")
        for index, value in enumerate(self.capacitances_f):
            check_value(f"capacitances_f[{index}]", value)
        for instance, changes in self.overrides.items():
            if instance not in self.topology.names:
                raise ValueError(f"override for unknown instance {instance}")
            for name, value in changes.items():
                if name not in CELL_FIELDS:
                    raise ValueError(f"unknown cell parameter {instance}.{name}")
                check_value(f"{instance}.{name}", value)

    def cell(self, name):
        return dataclasses.replace(self.shared, **self.overrides.get(name, {}))


# PARAMETER FILE

def parse_value(path, line, key, text):
    if text.lower() == "none" and key.rpartition(".")[2] in OPTIONAL:
        return None
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{path}:{line}: {key} = {text!r} is not a number") from None
    try:
        check_value(key, value)
    except ValueError as error:
        raise ValueError(f"{path}:{line}: {error}") from None
    return value


def load_parameters(path, topology=LADDER):
    """Read 'key = value' lines: capacitances_f (one value a node), every cell field, and
    optional 'instance.field' overrides. Any missing, unknown or repeated key raises ValueError."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: parameter file not found")

    entries = {}
    for line, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.partition("#")[0].strip()
        if not text:
            continue
        key, equals, value = (part.strip() for part in text.partition("="))
        if not equals or not key or not value:
            raise ValueError(f"{path}:{line}: expected 'key = value', got {raw.strip()!r}")
        if key in entries:
            raise ValueError(f"{path}:{line}: {key} is given twice")
        entries[key] = (line, value)

    for key in ("capacitances_f", *CELL_FIELDS):
        if key not in entries:
            raise ValueError(f"{path}: missing key {key}")

    line, text = entries.pop("capacitances_f")
    capacitances = tuple(parse_value(path, line, f"capacitances_f[{index}]", word)
                         for index, word in enumerate(text.split()))
    if len(capacitances) != topology.nodes:
        raise ValueError(f"{path}:{line}: capacitances_f needs {topology.nodes} values, "
                         f"got {len(capacitances)}")
    shared = {}
    for name in CELL_FIELDS:
        line, text = entries.pop(name)
        shared[name] = parse_value(path, line, name, text)

    overrides = {}
    for key, (line, text) in entries.items():
        instance, dot, name = key.partition(".")
        if not dot or instance not in topology.names or name not in CELL_FIELDS:
            raise ValueError(f"{path}:{line}: unknown key {key}")
        overrides.setdefault(instance, {})[name] = parse_value(path, line, key, text)

    return FilterParameters(topology, capacitances, CellParameters(**shared), overrides)


def format_value(value):
    return "none" if value is None else f"{value:.6g}"


def save_parameters(parameters, path, comment=""):
    """Write the file that load_parameters reads, with an optional comment line at the top."""
    lines = [f"# {line}" for line in comment.splitlines()]
    lines.append("capacitances_f = " + " ".join(f"{value:.6g}" for value in parameters.capacitances_f))
    lines += [f"{name} = {format_value(getattr(parameters.shared, name))}" for name in CELL_FIELDS]
    for instance, changes in sorted(parameters.overrides.items()):
        lines += [f"{instance}.{name} = {format_value(value)}" for name, value in sorted(changes.items())]
    Path(path).write_text("\n".join(lines) + "\n")
