"""Output noise density from 10 Hz to 1 MHz at tt on both ranges, transistor .noise beside the
model, and the noise integrated over each range's row band."""
import argparse
import math
import sys
from pathlib import Path

import numpy as np

from model.nodal import output_noise_density, output_noise_uv
from model.parameters import load_parameters
from tools.sweeps import (MODEL, RANGES, TRANSISTOR, Record, SweepError, band_hz, check_extracted,
                          model_parameter_file, number, range_label, read_table, run, run_dir, run_figures,
                          sim_command)

CONFIG = "characterise/noise_density.toml"
BENCH = "noise_density"
CORNER = "tt"
F_LOW = 10.0
DECADES = {"10 Hz": 10.0, "100 Hz": 100.0, "1 kHz": 1e3, "10 kHz": 1e4, "100 kHz": 1e5, "1 MHz": 1e6}


def integrated_uv(spectrum, f_low, f_high):
    """rms in uV of a density in V/sqrt(Hz) over f_low to f_high, trapezoids on a fine log axis
    with the density interpolated in log-log."""
    frequency, density = spectrum[:, 0], spectrum[:, 1]
    if not frequency[0] <= f_low < f_high <= frequency[-1]:
        raise SweepError(f"band {f_low:g} to {f_high:g} Hz is outside the spectrum "
                         f"{frequency[0]:g} to {frequency[-1]:g} Hz")
    if np.any(density <= 0):
        raise SweepError("the spectrum has a density at or below zero")
    u = np.linspace(math.log(f_low), math.log(f_high), 4001)
    power = np.exp(2 * np.interp(u, np.log(frequency), np.log(density))) * np.exp(u)
    return 1e6 * math.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(u)))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model-dir", default="build/model")
    parser.add_argument("--out", default="build/sweeps/noise_density")
    parser.add_argument("--record", default="runs/noise_density.txt")
    parser.add_argument("--png", default="doc/noise_density.png")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    arguments = parser.parse_args()

    try:
        parameter_files = {rsel: model_parameter_file(arguments.model_dir, CORNER, rsel) for rsel in RANGES}
    except SweepError as error:
        sys.exit(f"noise_density: {error}")

    record = Record(arguments.record, f"Output noise density at {CORNER}, {CONFIG}",
                    f"make noise-density MODEL_DIR={arguments.model_dir}")
    out = Path(arguments.out)

    # TRANSISTOR NOISE BENCH
    command = sim_command(CONFIG, [BENCH], [CORNER], out, arguments.jobs)
    code, text = run(command, out.with_suffix(".log"))
    record.command(command, code)
    transistor = {}
    for rsel in RANGES:
        try:
            figures = run_figures(text, BENCH, CORNER, rsel, ["noise_uv"])
            folder = run_dir(out, BENCH, CORNER, rsel)
            check_extracted(folder)
            spectrum = read_table(folder / "onoise")
            transistor[rsel] = (figures["noise_uv"], integrated_uv(spectrum, F_LOW, band_hz(rsel)), spectrum)
        except SweepError as error:
            record.fail(str(error))
    if code != 0 and len(transistor) == len(RANGES):
        record.fail(f"signoff sim exited with {code} although every run printed its figures")

    # MODEL
    model = {}
    record.add("", "# Model parameters:")
    for rsel, path in parameter_files.items():
        record.add(f"#   {CORNER} rsel={rsel}: {path}")
        try:
            parameters = load_parameters(path)
            frequency = transistor[rsel][2][:, 0] if rsel in transistor else np.logspace(1, 6, 101)
            density = np.sqrt(output_noise_density(parameters, frequency))
            model[rsel] = (output_noise_uv(parameters, F_LOW, band_hz(rsel)), np.column_stack([frequency, density]))
        except (ValueError, np.linalg.LinAlgError) as error:
            record.fail(f"model {CORNER} rsel={rsel}: {error}")
    record.add("")

    # INTEGRATED NOISE
    rows = []
    for rsel in RANGES:
        band = f"10 Hz to {band_hz(rsel) / 1e3:g} kHz"
        if rsel in transistor:
            ngspice, spectrum, _ = transistor[rsel]
            rows.append([range_label(rsel), band, TRANSISTOR, number(ngspice, 4), number(spectrum, 4)])
        else:
            rows.append([range_label(rsel), band, TRANSISTOR, "failed", "failed"])
        rows.append([range_label(rsel), band, MODEL, number(model[rsel][0], 4) if rsel in model else "failed", ""])
    record.add("## Integrated output noise, uV rms",
               "The transistor figure is ngspice's onoise_total over the row's band (noise_uv), beside the",
               "same band integrated from the 10 Hz to 1 MHz spectrum. The model figure is output_noise_uv.", "")
    record.table(["range", "band", "source", "integrated (uV)", "from the spectrum (uV)"], rows)

    # DENSITY
    rows = []
    for rsel in RANGES:
        for source, values in ((TRANSISTOR, transistor), (MODEL, model)):
            if rsel not in values:
                rows.append([range_label(rsel), source, *(["failed"] * len(DECADES))])
                continue
            curve = values[rsel][-1]
            at = np.exp(np.interp(np.log(list(DECADES.values())), np.log(curve[:, 0]), np.log(curve[:, 1])))
            rows.append([range_label(rsel), source, *(f"{1e9 * value:.4g}" for value in at)])
    record.add("## Output noise density, nV/sqrt(Hz), differential",
               f"The transistor spectra are the deck's wrdata output under {arguments.out}/spec/{BENCH}/,",
               "20 points a decade.", "")
    record.table(["range", "source", *DECADES], rows)

    # PLOT
    try:
        plot(arguments.png, transistor, model, arguments.record)
    except (OSError, ValueError) as error:
        record.fail(f"plot: {error}")
    sys.exit(record.write())


def plot(png, transistor, model, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = {1: "tab:blue", 0: "tab:orange"}
    figure, axis = plt.subplots(figsize=(6.4, 3.8), dpi=90)
    for rsel in (1, 0):
        if rsel in transistor:
            curve = transistor[rsel][-1]
            axis.loglog(curve[:, 0], 1e9 * curve[:, 1], color=colours[rsel], linewidth=1.4,
                        label=f"{range_label(rsel)}, transistor, {transistor[rsel][0]:.0f} uV to "
                              f"{band_hz(rsel) / 1e3:g} kHz")
        if rsel in model:
            curve = model[rsel][-1]
            axis.loglog(curve[:, 0], 1e9 * curve[:, 1], color=colours[rsel], linestyle="--", linewidth=1.0,
                        label=f"{range_label(rsel)}, model, {model[rsel][0]:.0f} uV to {band_hz(rsel) / 1e3:g} kHz")
    axis.set_xlim(10, 1e6)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/sqrt(Hz))")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left")
    axis.set_title(f"darter_quad output noise at tt ({source})\nsolid: .noise, extracted gm_cell; dashed: model",
                   fontsize=8)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


if __name__ == "__main__":
    main()
