"""Frequency response at every corner of the specification on both ranges, transistor ac bench
beside the model."""
import argparse
import sys
from pathlib import Path

import numpy as np

from model.nodal import cutoff_hz, dc_gain_db, gain_db
from model.parameters import load_parameters
from tools.sweeps import (LIMITS, MODEL, RANGES, TRANSISTOR, Record, SweepError, check_extracted, corners,
                          model_parameter_file, number, range_label, read_table, result_lines, run, run_dir,
                          run_figures, sim_command)

CONFIG = "signoff/darter_quad.toml"
MODEL_CORNERS = ("tt", "ss_cold", "ff_hot")
AC_FIGURES = ["gain_db", "f3db_hz", "peaking_db", "stopband_db"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model-dir", default="build/model")
    parser.add_argument("--out", default="build/sweeps/response_corners")
    parser.add_argument("--record", default="runs/response_corners.txt")
    parser.add_argument("--png", default="doc/response_corners.png")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    arguments = parser.parse_args()

    try:
        spec_corners = [corner["name"] for corner in corners(LIMITS)]
        parameter_files = {(corner, rsel): model_parameter_file(arguments.model_dir, corner, rsel)
                           for corner in MODEL_CORNERS for rsel in RANGES}
    except SweepError as error:
        sys.exit(f"response_corners: {error}")

    record = Record(arguments.record, f"Frequency response at the corners of the specification, {CONFIG}",
                    f"make response-corners MODEL_DIR={arguments.model_dir}")
    out = Path(arguments.out)

    # TRANSISTOR AC BENCH
    command = sim_command(CONFIG, ["ac"], spec_corners, out, arguments.jobs)
    code, text = run(command, out.with_suffix(".log"))
    record.command(command, code)
    record.add("# signoff sim exits non-zero whenever a row misses at the point it runs, and the 2 kHz",
               "# cutoff row is judged on the 20 kHz run too. Each point is judged by what it printed and",
               "# wrote, not by the exit code.")
    transistor = {}
    for corner in spec_corners:
        for rsel in RANGES:
            try:
                figures = run_figures(text, "ac", corner, rsel, AC_FIGURES)
                folder = run_dir(out, "ac", corner, rsel)
                check_extracted(folder)
                transistor[corner, rsel] = (figures, read_table(folder / "response"))
            except SweepError as error:
                record.fail(str(error))
    try:
        extra = sorted(set(result_lines(text, "ac")) - {(c, r) for c in spec_corners for r in RANGES})
        if extra:
            record.fail(f"runs that no corner asked for: {extra}")
    except SweepError as error:
        record.fail(str(error))

    # MODEL
    model = {}
    record.add("", "# Model parameters:")
    for (corner, rsel), path in parameter_files.items():
        record.add(f"#   {corner} rsel={rsel}: {path}")
        try:
            parameters = load_parameters(path)
            frequency = (transistor[corner, rsel][1][:, 0] if (corner, rsel) in transistor
                         else np.logspace(0, np.log10(2e6), 253))
            model[corner, rsel] = ({"gain_db": dc_gain_db(parameters), "f3db_hz": cutoff_hz(parameters)},
                                   np.column_stack([frequency, gain_db(parameters, frequency)]))
        except (ValueError, np.linalg.LinAlgError) as error:
            record.fail(f"model {corner} rsel={rsel}: {error}")
    record.add("")

    # TABLE
    rows = []
    for rsel in RANGES:
        nominal = 2e3 + 18e3 * rsel
        probes = (nominal / 5, nominal, 10 * nominal)
        for corner in spec_corners + [c for c in MODEL_CORNERS if c not in spec_corners]:
            for source, values in ((TRANSISTOR, transistor), (MODEL, model)):
                if source == MODEL and corner not in MODEL_CORNERS:
                    continue
                if (corner, rsel) not in values:
                    rows.append([range_label(rsel), corner, source, "failed", "", "", "", "", "", ""])
                    continue
                figures, curve = values[corner, rsel]
                at = np.interp(np.log(probes), np.log(curve[:, 0]), curve[:, 1])
                rows.append([range_label(rsel), corner, source, number(figures["gain_db"], 3),
                             number(figures["f3db_hz"]), *(f"{value:.2f}" for value in at),
                             number(figures.get("peaking_db", float("nan")), 3) if source == TRANSISTOR else "",
                             number(figures.get("stopband_db", float("nan")), 4) if source == TRANSISTOR else ""])
    record.add("## Response", "Gains are at the range's nominal cutoff fc (20 kHz or 2 kHz) and at fc/5 and 10 fc,",
               "read from the curves. The transistor curves are the ac bench's wrdata output under",
               f"{arguments.out}/spec/ac/, 40 points a decade from 1 Hz to 2 MHz.", "")
    record.table(["range", "corner", "source", "DC gain (dB)", "f3db (Hz)", "at fc/5 (dB)", "at fc (dB)",
                  "at 10 fc (dB)", "peaking (dB)", "stopband (dB)"], rows)

    # MODEL AGAINST TRANSISTOR
    comparison = []
    for rsel in RANGES:
        for corner in MODEL_CORNERS:
            if (corner, rsel) in transistor and (corner, rsel) in model:
                measured, curve = transistor[corner, rsel]
                modelled, modelled_curve = model[corner, rsel]
                passband = curve[:, 0] <= 2 * measured["f3db_hz"]
                worst = np.max(np.abs(curve[passband, 1] - modelled_curve[passband, 1]))
                error = 100 * (modelled["f3db_hz"] - measured["f3db_hz"]) / measured["f3db_hz"]
                comparison.append([range_label(rsel), corner, f"{error:+.2f}", f"{worst:.3f}"])
    record.add("## Model against transistor")
    record.table(["range", "corner", "cutoff error (%)", "largest gain difference up to 2 f3db (dB)"], comparison)

    # PLOT
    try:
        plot(arguments.png, transistor, model, spec_corners, arguments.record)
    except (OSError, ValueError) as error:
        record.fail(f"plot: {error}")
    sys.exit(record.write())


def plot(png, transistor, model, spec_corners, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.6), dpi=90, sharey=True)
    for axis, rsel in zip(axes, (1, 0)):
        for corner in spec_corners:
            if (corner, rsel) in transistor:
                curve = transistor[corner, rsel][1]
                axis.semilogx(curve[:, 0], curve[:, 1], color=COLOURS.get(corner), linewidth=1.4,
                              label=f"{corner}, transistor")
        for corner in MODEL_CORNERS:
            if (corner, rsel) in model:
                curve = model[corner, rsel][1]
                axis.semilogx(curve[:, 0], curve[:, 1], color=COLOURS.get(corner), linestyle="--",
                              linewidth=1.0, label=f"{corner}, model")
        axis.set_xlim(10, 2e6)
        axis.set_ylim(-90, 5)
        axis.set_title(range_label(rsel), fontsize=9)
        axis.set_xlabel("frequency (Hz)")
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("differential gain (dB)")
    axes[0].legend(fontsize=7, loc="lower left")
    figure.suptitle(f"darter_quad response at the corners ({source}); solid: ac bench, extracted gm_cell; "
                    "dashed: model", fontsize=8)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


if __name__ == "__main__":
    main()
