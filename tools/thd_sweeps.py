#!/usr/bin/env python3
"""THD of darter_quad against output amplitude and tone frequency: the model at each corner and
range, with a few transistor-level points of the thd bench beside it."""
import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import load_parameters, response, thd_dbc  # noqa: E402

CONFIG = "signoff/darter_quad.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
RANGES = (1, 0)
RANGE_NAMES = {1: "20 kHz range", 0: "2 kHz range"}

# The thd row of the specification: 300 mVpp differential output at 4 kHz on the 20 kHz range.
# The 2 kHz range is read at the same fraction of its cutoff, 400 Hz, as the model bench does.
ROW_VPP = 0.3
TONE_HZ = {1: 4e3, 0: 400.0}
SCALE = {1: 1.0, 0: 0.1}

MODEL_AMPLITUDES_VPP = tuple(round(0.05 * step, 2) for step in range(1, 13))
MODEL_FREQUENCIES_HZ = (1e3, 1.25e3, 1.6e3, 2e3, 2.5e3, 3.15e3, 4e3, 5e3, 6.3e3, 8e3, 10e3)
TRANSISTOR_AMPLITUDES_VPP = (0.1, 0.3, 0.4, 0.5, 0.6)
TRANSISTOR_FREQUENCIES_HZ = (1e3, 10e3)

# The bench's own 0.5 ms of settling is some 25 time constants of the slowest pole on the 20 kHz
# range but only 3 on the 2 kHz range, where the start transient then leaks into the harmonics.
# The 2 kHz range gets 2 ms, about 10 time constants at ss_cold.
SETTLING = {1: "0.5m", 0: "2m"}


class SweepError(Exception):
    pass


# PURE HELPERS

def parameter_path(model_dir, corner, rsel):
    return Path(model_dir) / "spec" / "model" / f"{corner}_rsel_{rsel:.1f}" / "model_parameters.txt"


def missing_parameter_files(model_dir):
    return [path for corner in CORNERS for rsel in RANGES
            if not (path := parameter_path(model_dir, corner, rsel)).is_file()]


def input_peak_v(output_vpp, gain):
    """Peak differential input, the thd bench's amplitude, that gives output_vpp at this gain."""
    if not (output_vpp > 0 and math.isfinite(output_vpp)):
        raise ValueError(f"output amplitude must be positive and finite, got {output_vpp}")
    if not (gain > 0 and math.isfinite(gain)):
        raise ValueError(f"gain must be positive and finite, got {gain}")
    return output_vpp / 2 / gain


def output_vpp(fundamental_mv):
    """The thd bench prints the fundamental as a differential peak in mV."""
    return 2e-3 * fundamental_mv


RUN_LINE = re.compile(r"^thd (\S+)[^:\n]*: (.*)$", re.M)
FIGURE = re.compile(r"^(\w+)=(\S+)$")


def parse_thd_run(text, corner):
    """Figures of the one thd run that signoff sim reports for this corner, as a dict.

    signoff sim prints 'thd CORNER PARAMETERS: name=value, ...' for a run that ngspice finished
    and its reason where it did not."""
    lines = [match.group(2) for match in RUN_LINE.finditer(text) if match.group(1) == corner]
    if len(lines) != 1:
        raise SweepError(f"expected one thd run at {corner} in the output of signoff sim, "
                         f"found {len(lines)}")
    figures = {}
    for item in lines[0].split(", "):
        match = FIGURE.match(item.strip())
        if not match:
            raise SweepError(f"thd run at {corner} gave no figures: {lines[0][:300]}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise SweepError(f"thd run at {corner}: {match.group(1)} = {match.group(2)!r} is not a number") from None
        if not math.isfinite(value):
            raise SweepError(f"thd run at {corner}: {match.group(1)} is {value}")
        figures[match.group(1)] = value
    for name in ("fundamental_mv", "thd_dbc"):
        if name not in figures:
            raise SweepError(f"thd run at {corner} printed no {name}")
    if not figures["fundamental_mv"] > 0:
        raise SweepError(f"thd run at {corner}: fundamental_mv = {figures['fundamental_mv']}")
    return figures


# MODEL

def model_curves(parameters_by_point):
    """THD against output amplitude at the row's tone, and against frequency at the row's amplitude."""
    rows = []
    for (corner, rsel), parameters in parameters_by_point.items():
        tone = TONE_HZ[rsel]
        sweeps = [("amplitude", amplitude, tone) for amplitude in MODEL_AMPLITUDES_VPP]
        sweeps += [("frequency", ROW_VPP, SCALE[rsel] * frequency) for frequency in MODEL_FREQUENCIES_HZ]
        for sweep, amplitude, frequency in sweeps:
            try:
                value, status = thd_dbc(parameters, amplitude, frequency), "ok"
            except (ValueError, RuntimeError) as error:
                value, status = math.nan, f"failed: {error}"
            rows.append(dict(sweep=sweep, corner=corner, rsel=rsel, frequency=frequency,
                             output_vpp=amplitude, thd=value, status=status))
    return rows


# TRANSISTOR POINTS

@dataclass
class Point:
    corner: str
    rsel: int
    frequency: float
    target_vpp: float
    gain: float
    amplitude: float = math.nan
    measured_vpp: float = math.nan
    thd: float = math.nan
    status: str = "not run"
    folder: str = ""
    command: str = ""
    seconds: float = math.nan


def transistor_points(parameters_by_point):
    points = []
    for (corner, rsel), parameters in parameters_by_point.items():
        tone = TONE_HZ[rsel]
        wanted = [(tone, amplitude) for amplitude in TRANSISTOR_AMPLITUDES_VPP]
        wanted += [(SCALE[rsel] * frequency, ROW_VPP) for frequency in TRANSISTOR_FREQUENCIES_HZ]
        for frequency, amplitude in wanted:
            gain = float(abs(response(parameters, frequency)))
            points.append(Point(corner, rsel, frequency, amplitude, gain, input_peak_v(amplitude, gain)))
    return points


def run_point(point, out_root):
    folder = out_root / f"{point.corner}_rsel_{point.rsel}_{point.frequency:g}hz_{1e3 * point.target_vpp:g}mvpp"
    command = ["signoff", "sim", CONFIG, "thd", "--corner", point.corner,
               "--at", f"rsel={point.rsel}", "--at", f"amplitude={point.amplitude:.5g}",
               "--at", f"ftone={point.frequency:g}", "--at", f"tsettle={SETTLING[point.rsel]}",
               "-j", "1", "--out", str(folder)]
    point.folder = str(folder)
    point.command = " ".join(command)
    start = time.monotonic()
    try:
        result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        point.status = f"failed: {error}"
        return point
    point.seconds = time.monotonic() - start
    (out_root / f"{folder.name}.log").write_text(result.stdout)

    # signoff sim exits 1 whenever the stretch row misses, so the run is judged by its figures
    try:
        figures = parse_thd_run(result.stdout, point.corner)
    except SweepError as error:
        point.status = f"failed (exit {result.returncode}): {error}"
        return point
    point.measured_vpp = output_vpp(figures["fundamental_mv"])
    point.thd = figures["thd_dbc"]
    point.status = "ok"
    return point


def run_points(points, out_root, jobs):
    # the 2 kHz range at its lowest tone is the longest run, so it starts first
    order = sorted(points, key=lambda point: (point.rsel, point.frequency))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for point in pool.map(lambda point: run_point(point, out_root), order):
            shown = f"{point.thd:.2f} dBc" if point.status == "ok" else point.status
            print(f"thd-sweeps: {point.corner} rsel={point.rsel} {point.frequency:g} Hz "
                  f"{1e3 * point.target_vpp:g} mVpp: {shown} ({point.seconds:.0f} s)", flush=True)


# RECORD

def git_commit():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, stdout=subprocess.PIPE,
                            stderr=subprocess.DEVNULL, text=True)
    return result.stdout.strip() or "unknown"


def first_comment(path):
    lines = Path(path).read_text().splitlines()
    return lines[0].lstrip("# ") if lines and lines[0].startswith("#") else "no comment line"


def number(value, digits=2, missing="-"):
    return missing if math.isnan(value) else f"{value:.{digits}f}"


def write_record(path, invocation, date, model_dir, out_root, model_rows, points, model_at_measured):
    failures = [row for row in model_rows if row["status"] != "ok"] + [p for p in points if p.status != "ok"]
    ok = [point for point in points if point.status == "ok"]
    gaps = [point.thd - model_at_measured[id(point)] for point in ok
            if math.isfinite(model_at_measured.get(id(point), math.nan))]
    lines = [
        "# THD of darter_quad against differential output amplitude and tone frequency",
        f"# made by tools/thd_sweeps.py on {date} UTC at commit {git_commit()}",
        f"# command: {invocation}",
        f"# model: model.nodal.thd_dbc on {model_dir}/spec/model/CORNER_rsel_R.0/model_parameters.txt",
        "#   (make model-parameters), the cubic term and output conductance of each cell; their first lines:",
        *[f"#   {corner} rsel={rsel}: {first_comment(parameter_path(model_dir, corner, rsel))}"
          for corner in CORNERS for rsel in RANGES],
        "# transistor: signoff sim " + CONFIG + " thd (benches/thd.sp), gm_cell extracted (capacitance",
        "#   only) in all nine places, bias_gen, tuning, cmfb and node_cap from their schematics",
        "",
        "The amplitude axis is the differential output, peak to peak, as in the thd row of the",
        "specification (300 mVpp at 4 kHz on the 20 kHz range). The 2 kHz range is swept at the same",
        "fraction of its cutoff, 400 Hz, and its frequency sweep runs from 100 Hz to 1 kHz, since a",
        "300 mVpp output from 1 to 10 kHz on that range would need an input of up to some 40 Vpp.",
        "The thd bench takes the peak differential input (amplitude), set here to the output target",
        "over twice the model's gain at the tone and corner. The transistor points list the output",
        "that the bench measured (twice fundamental_mv) and are plotted there.",
        f"The 2 kHz range runs the bench with tsettle = {SETTLING[0]} in place of its {SETTLING[1]}, so that",
        "the start transient has died away before the harmonics are read.",
        "",
        "## Limitation of the model",
        "",
        "The model holds only the cubic term of each cell's transconductance. It leaves out the",
        "nonlinearity on the output side of the cells and the loss of headroom at the nodes, so it",
        "reads well below the transistor-level filter. Nothing in the model is fitted to these runs.",
    ]
    if gaps:
        lines.append(f"Here the transistor points read {min(gaps):.1f} to {max(gaps):.1f} dB above the model "
                     "at the same output amplitude, tone, corner and range.")
    lines += ["", "## Transistor points", "",
              "| source | corner | rsel | tone (Hz) | target (mVpp out) | amplitude (V peak in) | "
              "measured (mVpp out) | thd (dBc) | model (dBc) | status |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for point in points:
        model = model_at_measured.get(id(point), math.nan)
        lines.append(f"| transistor, extracted gm_cell | {point.corner} | {point.rsel} | {point.frequency:g} | "
                     f"{1e3 * point.target_vpp:g} | {point.amplitude:.4f} | {number(1e3 * point.measured_vpp, 1)} | "
                     f"{number(point.thd, missing='failed')} | {number(model)} | {point.status} |")
    lines += ["", "Each point is one run of", "", f"    signoff sim {CONFIG} thd --corner CORNER --at rsel=R "
              "--at amplitude=A --at ftone=F --at tsettle=T -j 1 --out DIR", "",
              f"with DIR under {out_root}, one folder a point.", ""]
    for sweep, heading in (("amplitude", "## Model, THD against output amplitude at the row's tone"),
                           ("frequency", f"## Model, THD against tone frequency at {1e3 * ROW_VPP:g} mVpp out")):
        lines += [heading, "", "| source | corner | rsel | tone (Hz) | output (mVpp) | thd (dBc) | status |",
                  "|---|---|---|---|---|---|---|"]
        for row in model_rows:
            if row["sweep"] == sweep:
                lines.append(f"| model | {row['corner']} | {row['rsel']} | {row['frequency']:g} | "
                             f"{1e3 * row['output_vpp']:g} | {number(row['thd'], missing='failed')} | {row['status']} |")
        lines.append("")
    if failures:
        lines.append(f"{len(failures)} points failed, and make thd-sweeps exits non-zero.")
    else:
        lines.append("Every point ran.")
    Path(path).write_text("\n".join(lines) + "\n")


# PLOTS

def hertz(value):
    return f"{value / 1e3:g} kHz" if value >= 1e3 else f"{value:g} Hz"


COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def plot(path, sweep, model_rows, points, date):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.lines import Line2D

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6), dpi=90, sharey=True)
    for axis, rsel in zip(axes, RANGES):
        for corner in CORNERS:
            rows = [row for row in model_rows if row["sweep"] == sweep and row["corner"] == corner
                    and row["rsel"] == rsel]
            x = [1e3 * row["output_vpp"] if sweep == "amplitude" else row["frequency"] for row in rows]
            axis.plot(x, [row["thd"] for row in rows], color=COLOURS[corner], linewidth=1.2)
            chosen = [point for point in points if point.status == "ok" and point.corner == corner
                      and point.rsel == rsel and (point.frequency == TONE_HZ[rsel] if sweep == "amplitude"
                                                  else point.target_vpp == ROW_VPP)]
            x = [1e3 * point.measured_vpp if sweep == "amplitude" else point.frequency for point in chosen]
            axis.plot(x, [point.thd for point in chosen], "o", color=COLOURS[corner], markersize=5)
        if rsel == 1:
            axis.axhline(-40, color="grey", linestyle=":", linewidth=0.8)
            axis.axhline(-50, color="grey", linestyle="--", linewidth=0.6)
        if sweep == "amplitude":
            axis.set_xlabel("differential output (mVpp)")
            axis.set_title(f"{RANGE_NAMES[rsel]}, {hertz(TONE_HZ[rsel])}", fontsize=10)
        else:
            ticks = [SCALE[rsel] * frequency for frequency in (1e3, 2e3, 4e3, 10e3)]
            axis.set_xscale("log")
            axis.set_xticks(ticks, [hertz(tick) for tick in ticks])
            axis.minorticks_off()
            axis.set_xlabel("tone frequency (Hz)")
            axis.set_title(f"{RANGE_NAMES[rsel]}, {1e3 * ROW_VPP:g} mVpp out", fontsize=10)
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("THD (dBc)")

    handles = [Line2D([], [], color=COLOURS[corner], linewidth=1.2, label=corner) for corner in CORNERS]
    handles += [Line2D([], [], color="black", linewidth=1.2, label="model"),
                Line2D([], [], color="black", marker="o", linestyle="none", markersize=5,
                       label="transistor, extracted gm_cell"),
                Line2D([], [], color="grey", linestyle=":", label="thd row limit (20 kHz)"),
                Line2D([], [], color="grey", linestyle="--", label="thd_stretch row")]
    figure.legend(handles=handles, fontsize=8, loc="center right")
    figure.text(0.01, 0.01, f"make thd-sweeps, runs/thd_sweeps.txt, {date} UTC", fontsize=7, color="dimgrey")
    figure.tight_layout(rect=(0, 0.03, 0.76, 1))
    figure.savefig(path)
    plt.close(figure)


# MAIN

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model-dir", required=True, help="output folder of make model-parameters")
    parser.add_argument("--out", default="build/thd_sweeps", help="folder for the transistor runs")
    parser.add_argument("--record", default="runs/thd_sweeps.txt")
    parser.add_argument("--amplitude-png", default="doc/thd_amplitude.png")
    parser.add_argument("--frequency-png", default="doc/thd_frequency.png")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="transistor runs at a time, one core each")
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")

    missing = missing_parameter_files(arguments.model_dir)
    if missing:
        listed = "\n  ".join(str(path) for path in missing)
        sys.exit(f"thd-sweeps: model parameters missing:\n  {listed}\n"
                 f"Run make model-parameters first (or set MODEL_DIR to its output folder).")
    invocation = " ".join(["python3", Path(sys.argv[0]).as_posix(), *sys.argv[1:]])
    if os.environ.get("MAKELEVEL"):
        invocation = f"make thd-sweeps MODEL_DIR={arguments.model_dir}, which runs {invocation}"
    date = time.strftime("%Y-%m-%d %H:%M", time.gmtime())

    parameters_by_point = {}
    for corner in CORNERS:
        for rsel in RANGES:
            try:
                parameters_by_point[corner, rsel] = load_parameters(parameter_path(arguments.model_dir, corner, rsel))
            except ValueError as error:
                sys.exit(f"thd-sweeps: {error}")

    model_rows = model_curves(parameters_by_point)
    points = transistor_points(parameters_by_point)
    out_root = (ROOT / arguments.out).resolve()
    out_root.mkdir(parents=True, exist_ok=True)
    run_points(points, out_root, arguments.jobs)

    model_at_measured = {}
    for point in points:
        if point.status == "ok":
            try:
                model_at_measured[id(point)] = thd_dbc(parameters_by_point[point.corner, point.rsel],
                                                       point.measured_vpp, point.frequency)
            except (ValueError, RuntimeError):
                model_at_measured[id(point)] = math.nan

    write_record(ROOT / arguments.record, invocation, date, arguments.model_dir, arguments.out, model_rows,
                 points, model_at_measured)
    plot(ROOT / arguments.amplitude_png, "amplitude", model_rows, points, date)
    plot(ROOT / arguments.frequency_png, "frequency", model_rows, points, date)
    failed = sum(row["status"] != "ok" for row in model_rows) + sum(point.status != "ok" for point in points)
    if failed:
        sys.exit(f"thd-sweeps: {failed} points failed, see {arguments.record}")


if __name__ == "__main__":
    main()
