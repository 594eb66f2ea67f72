"""Shared steps of the characterisation sweeps: running signoff sim, reading what it printed and
wrote, and keeping the record in runs/."""
import datetime
import math
import re
import shlex
import subprocess
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "darter_quad.limits.toml"
RANGES = (0, 1)
TRANSISTOR = "transistor (extracted gm_cell)"
MODEL = "model"

# res_xhigh_po coefficient of the kit's model card, which ngspice drops
TNOM_C = 25.0
TC2_PER_K2 = 2.7e-6
RS_TYPICAL = 2000.0


class SweepError(Exception):
    pass


# RESISTOR COEFFICIENT

def xhigh_tc(temp_c, rs=RS_TYPICAL):
    """Length factor that restores the res_xhigh_po temperature coefficient at temp_c."""
    tc1 = -1.47e-3 - 5e-7 * rs
    delta = temp_c - TNOM_C
    return 1 + tc1 * delta + TC2_PER_K2 * delta ** 2


def band_hz(rsel):
    """Top of the noise row's band: ten times the nominal cutoff of the range."""
    return 10 * (2e3 + 18e3 * rsel)


def range_label(rsel):
    return "20 kHz range" if rsel else "2 kHz range"


# CONFIGURATIONS

def corners(path):
    """The [[corner]] tables of a configuration or limits file, in order."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SweepError(f"{path}: {error}") from None
    found = data.get("corner", [])
    if not found:
        raise SweepError(f"{path} has no [[corner]]")
    return found


def model_parameter_file(model_dir, corner, rsel):
    path = Path(model_dir) / "spec" / "model" / f"{corner}_rsel_{rsel}.0" / "model_parameters.txt"
    if not path.is_file():
        raise SweepError(f"{path} is missing; run `make model-parameters` (it writes "
                         f"{Path(model_dir)}/spec/model/CORNER_rsel_R.0/model_parameters.txt), or "
                         f"point MODEL_DIR at a finished run")
    return path


# RUN OUTPUT

RESULT_LINE = re.compile(r"^(?P<bench>\S+) (?P<corner>\S+) rsel=(?P<rsel>[0-9.]+): (?P<rest>.*)$")
FIGURE = re.compile(r"^(?P<name>\w+)=(?P<value>\S+)$")


def result_lines(text, bench):
    """{(corner, rsel): rest of line} from the lines signoff sim prints for each run of a bench."""
    lines = {}
    for line in text.splitlines():
        match = RESULT_LINE.match(line.strip())
        if not match or match["bench"] != bench:
            continue
        key = (match["corner"], round(float(match["rsel"])))
        if key in lines:
            raise SweepError(f"{bench} {key[0]} rsel={key[1]} is printed twice")
        lines[key] = match["rest"]
    return lines


def run_figures(text, bench, corner, rsel, names):
    """The named figures of one run, as floats. A run that is missing, failed or printed a figure
    that is not a finite number raises SweepError with what was printed."""
    where = f"{bench} {corner} rsel={rsel}"
    rest = result_lines(text, bench).get((corner, rsel))
    if rest is None:
        raise SweepError(f"{where}: no result printed")
    pieces = [FIGURE.match(piece.strip()) for piece in rest.split(",")]
    if not all(pieces):
        raise SweepError(f"{where}: {rest}")
    printed = {piece["name"]: piece["value"] for piece in pieces}
    figures = {}
    for name in names:
        if name not in printed:
            raise SweepError(f"{where}: {name} not printed")
        try:
            value = float(printed[name])
        except ValueError:
            raise SweepError(f"{where}: {name} = {printed[name]!r} is not a number") from None
        if not math.isfinite(value):
            raise SweepError(f"{where}: {name} = {value}")
        figures[name] = value
    return figures


def read_table(path, minimum_rows=10):
    """Frequency and value columns written by wrdata, at least minimum_rows finite rows."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = (float(fields[0]), float(fields[1]))
        except (ValueError, IndexError):
            raise SweepError(f"{path}:{number}: not a frequency and value pair: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise SweepError(f"{path}:{number}: {line.strip()!r} is not finite")
        rows.append(row)
    if len(rows) < minimum_rows:
        raise SweepError(f"{path}: {len(rows)} rows, expected at least {minimum_rows}")
    table = np.array(rows)
    if not np.all(np.diff(table[:, 0]) > 0):
        raise SweepError(f"{path}: frequencies do not rise")
    return table


def gm_cell_is_extracted(cells_spice):
    """True when every kit device of gm_cell in a run's cells.spice carries Magic's X<number> name.
    The schematic names its devices by function (xqa1a and so on)."""
    path = Path(cells_spice)
    if not path.is_file():
        raise SweepError(f"{path} was not written")
    inside, devices = False, []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "gm_cell"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            devices.append(words[0])
    if not devices:
        raise SweepError(f"{path} holds no gm_cell")
    return all(re.fullmatch(r"X\d+", name) for name in devices)


def check_extracted(run_dir):
    if not gm_cell_is_extracted(Path(run_dir) / "cells.spice"):
        raise SweepError(f"{run_dir}: gm_cell is its schematic, not the extracted netlist")


# RUNNING

def sim_command(config, benches, corner_names, out, jobs=2, ranges=RANGES):
    command = ["signoff", "sim", str(config), *benches, "--corner", ",".join(corner_names),
               "--at", "rsel=" + ",".join(str(rsel) for rsel in ranges), "-j", str(jobs),
               "--out", str(out)]
    return command


def run(command, log):
    """Run a command from the project root and return its exit code and its output, kept in log."""
    Path(log).parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    Path(log).write_text(result.stdout)
    return result.returncode, result.stdout


def run_dir(out, bench, corner, rsel):
    return Path(out) / "spec" / bench / f"{corner}_rsel_{rsel}.0"


# RECORD

class Record:
    """runs/NAME.txt: the commands, the date, every point with its source, and every failure."""

    def __init__(self, path, title, make_command):
        self.path = Path(path)
        self.failures = []
        self.lines = [f"# {title}",
                      f"# made by `{make_command}` on {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC",
                      "# Every point names its source: model (model/nodal.py on the model bench's parameters) or",
                      f"# {TRANSISTOR}, where bias_gen, tuning, cmfb and node_cap are simulated",
                      "# from their schematics.", ""]

    def command(self, command, code):
        self.lines.append(f"$ {shlex.join(str(word) for word in command)}")
        self.lines.append(f"# exit code {code}")

    def add(self, *lines):
        self.lines.extend(lines)

    def table(self, header, rows):
        self.lines.append("| " + " | ".join(header) + " |")
        self.lines.append("|" + "---|" * len(header))
        for row in rows:
            self.lines.append("| " + " | ".join(str(cell) for cell in row) + " |")
        self.lines.append("")

    def fail(self, message):
        self.failures.append(message)

    def write(self):
        lines = list(self.lines)
        if self.failures:
            lines += ["", f"FAILED: {len(self.failures)} point(s) or step(s)"]
            lines += [f"failed: {message}" for message in self.failures]
        else:
            lines += ["", "Every point ran and was read."]
        self.path.write_text("\n".join(lines) + "\n")
        print(self.path.read_text(), end="")
        return 1 if self.failures else 0


def number(value, digits=5):
    return f"{value:.{digits}g}"
