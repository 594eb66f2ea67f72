"""Cutoff against temperature at typical process and 1.8 V, transistor ac bench and model bench,
with the res_xhigh_po coefficient restored and held at 1."""
import argparse
import sys
from pathlib import Path

import numpy as np

from tools.sweeps import (MODEL, RANGES, TRANSISTOR, Record, SweepError, check_extracted, corners, number,
                          range_label, run, run_dir, run_figures, sim_command, xhigh_tc)

TEMPERATURES = (-40, -15, 10, 35, 60, 85)
HELD = "_no_tc"


def corner_name(temp_c):
    return f"tt_m{-temp_c}" if temp_c < 0 else f"tt_{temp_c}"


def check_corners(config):
    """Every temperature twice, restored and held, at tt and 1.8 V, with xhigh_tc from the formula."""
    found = {corner["name"]: corner for corner in corners(config)}
    for temp in TEMPERATURES:
        for name, expected in ((corner_name(temp), xhigh_tc(temp)), (corner_name(temp) + HELD, 1.0)):
            corner = found.get(name)
            if corner is None:
                raise SweepError(f"{config} has no corner {name}")
            value = corner.get("params", {}).get("xhigh_tc")
            if (corner.get("process"), corner.get("vdd"), corner.get("temp")) != ("tt", 1.8, temp):
                raise SweepError(f"{config}: corner {name} is not tt, 1.8 V, {temp} C")
            if value is None or abs(value - expected) > 5e-6:
                raise SweepError(f"{config}: corner {name} has xhigh_tc = {value}, the formula gives {expected:.5f}")


def drift(temps, cutoffs):
    """Span from the coldest to the hottest point in percent of their mean, and the slope of a
    straight-line fit in ppm/K of the same mean."""
    temps, cutoffs = np.asarray(temps, float), np.asarray(cutoffs, float)
    mean = cutoffs.mean()
    span = 100 * (cutoffs[np.argmax(temps)] - cutoffs[np.argmin(temps)]) / mean
    slope = np.polyfit(temps, cutoffs, 1)[0]
    return span, 1e6 * slope / mean


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="characterise/temperature.toml")
    parser.add_argument("--model-temperatures", default="-40,35,85",
                        help="temperatures at which the model bench runs, a subset of -40 to 85 in 25 C steps")
    parser.add_argument("--out", default="build/sweeps/cutoff_temperature")
    parser.add_argument("--record", default="runs/cutoff_temperature.txt")
    parser.add_argument("--png", default="doc/cutoff_temperature.png")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    arguments = parser.parse_args()

    model_temps = [int(word) for word in arguments.model_temperatures.split(",") if word]
    unknown = [temp for temp in model_temps if temp not in TEMPERATURES]
    if unknown:
        sys.exit(f"cutoff_temperature: {unknown} are not among the sweep's temperatures {TEMPERATURES}")
    try:
        check_corners(arguments.config)
    except SweepError as error:
        sys.exit(f"cutoff_temperature: {error}")

    record = Record(arguments.record, f"Cutoff against temperature, tt, 1.8 V, {arguments.config}",
                    f"make cutoff-temperature MODEL_TEMPERATURES={arguments.model_temperatures}")
    out = Path(arguments.out)

    # TRANSISTOR AC BENCH
    ac_corners = [corner_name(temp) + suffix for temp in TEMPERATURES for suffix in ("", HELD)]
    command = sim_command(arguments.config, ["ac"], ac_corners, out / "ac", arguments.jobs)
    code, text = run(command, out / "ac.log")
    record.command(command, code)
    ac = {}
    for corner in ac_corners:
        for rsel in RANGES:
            try:
                ac[corner, rsel] = run_figures(text, "ac", corner, rsel, ["f3db_hz"])["f3db_hz"]
                check_extracted(run_dir(out / "ac", "ac", corner, rsel))
            except SweepError as error:
                ac.pop((corner, rsel), None)
                record.fail(str(error))
    if code != 0 and len(ac) == 2 * len(ac_corners):
        record.fail(f"signoff sim ac exited with {code} although every run printed its figures")

    # MODEL BENCH
    model_corners = [corner_name(temp) for temp in model_temps]
    command = sim_command(arguments.config, ["model"], model_corners, out / "model", arguments.jobs)
    code, text = run(command, out / "model.log")
    record.command(command, code)
    model = {}
    for corner in model_corners:
        for rsel in RANGES:
            try:
                model[corner, rsel] = run_figures(text, "model", corner, rsel, ["model_cutoff_hz", "ac_cutoff_hz"])
                check_extracted(run_dir(out / "model", "model", corner, rsel))
            except SweepError as error:
                record.fail(str(error))
    if code != 0 and len(model) == 2 * len(model_corners):
        record.fail(f"signoff sim model exited with {code} although every run printed its figures")
    skipped = [temp for temp in TEMPERATURES if temp not in model_temps]
    if skipped:
        record.add(f"# The model bench was run at {', '.join(map(str, model_temps))} C only, not at "
                   f"{', '.join(map(str, skipped))} C: each run takes 7 to 15 minutes.")
    record.add("")

    # TABLE
    def cell(values, key, name=None):
        if key not in values:
            return "failed"
        return number(values[key] if name is None else values[key][name])

    rows = []
    for rsel in RANGES:
        for temp in TEMPERATURES:
            name = corner_name(temp)
            modelled = temp in model_temps
            rows.append([range_label(rsel), temp, f"{xhigh_tc(temp):.5f}", cell(ac, (name, rsel)),
                         cell(ac, (name + HELD, rsel)),
                         cell(model, (name, rsel), "model_cutoff_hz") if modelled else "not run",
                         cell(model, (name, rsel), "ac_cutoff_hz") if modelled else "not run"])
    record.add("## Cutoff, Hz")
    record.add("Transistor points are the ac bench's f3db_hz. The model column is model_cutoff_hz of the",
               "model bench at that temperature, and the last column is the ac bench that the model bench",
               "runs in its own folder, printed as ac_cutoff_hz.", "")
    record.table(["range", "temp (C)", "xhigh_tc", f"{TRANSISTOR}, restored", f"{TRANSISTOR}, xhigh_tc = 1",
                  f"{MODEL}, restored", "model bench's ac run"], rows)

    # DRIFT
    record.add("## Drift from -40 to 85 C",
               "Span is the cutoff at 85 C less the one at -40 C, in percent of the sweep's mean. Slope is a",
               "straight-line fit in ppm/K of the same mean.", "")
    drift_rows, estimates = [], []
    for rsel in RANGES:
        series = {}
        for label, suffix in (("restored", ""), ("xhigh_tc = 1", HELD)):
            points = [(temp, ac[corner_name(temp) + suffix, rsel]) for temp in TEMPERATURES
                      if (corner_name(temp) + suffix, rsel) in ac]
            if len(points) == len(TEMPERATURES):
                series[label] = drift(*zip(*points))
                drift_rows.append([range_label(rsel), f"{TRANSISTOR}, {label}", f"{series[label][0]:+.2f}",
                                   f"{series[label][1]:+.0f}"])
            else:
                drift_rows.append([range_label(rsel), f"{TRANSISTOR}, {label}", "failed", "failed"])
        points = [(temp, model[corner_name(temp), rsel]["model_cutoff_hz"]) for temp in model_temps
                  if (corner_name(temp), rsel) in model]
        if len(points) == len(model_temps) and len(points) >= 2:
            span, slope = drift(*zip(*points))
            drift_rows.append([range_label(rsel), f"{MODEL}, restored ({len(points)} temperatures)",
                               f"{span:+.2f}", f"{slope:+.0f}"])
        else:
            drift_rows.append([range_label(rsel), f"{MODEL}, restored", "failed", "failed"])
        if len(series) == 2:
            restored, held = series["restored"], series["xhigh_tc = 1"]
            estimates.append(f"{range_label(rsel)}: estimated silicon drift {restored[0]:+.2f}% from -40 to 85 C "
                             f"({restored[1]:+.0f} ppm/K). ngspice without xhigh_tc gives {held[0]:+.2f}% "
                             f"({held[1]:+.0f} ppm/K), off by {held[0] - restored[0]:+.2f} points.")
    record.table(["range", "source", "span (%)", "slope (ppm/K)"], drift_rows)
    record.add("## Silicon estimate",
               "An estimate, not a measurement. The restored series carries the kit's model-card coefficient",
               "of res_xhigh_po (tc1 = -2.47e-3 /K, tc2 = 2.7e-6 /K^2 at rs = 2000) as the resistor's length,",
               "and is taken as what silicon would do. The series with xhigh_tc held at 1 is what ngspice",
               "gives without the parameter, and the difference is the drift that ngspice alone misstates.", "",
               *(estimates or ["not made: a transistor series has failed points"]))

    # PLOT
    try:
        plot(arguments.png, ac, model, model_temps, arguments.record)
    except (OSError, ValueError) as error:
        record.fail(f"plot: {error}")
    sys.exit(record.write())


def plot(png, ac, model, model_temps, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), dpi=90)
    for axis, rsel in zip(axes, (1, 0)):
        for suffix, style, label in (("", "o-", f"{TRANSISTOR}, restored"),
                                     (HELD, "s--", f"{TRANSISTOR}, xhigh_tc = 1")):
            points = [(temp, ac[corner_name(temp) + suffix, rsel]) for temp in TEMPERATURES
                      if (corner_name(temp) + suffix, rsel) in ac]
            if points:
                temps, values = zip(*points)
                axis.plot(temps, np.array(values) / 1e3, style, markersize=4, label=label)
        points = [(temp, model[corner_name(temp), rsel]["model_cutoff_hz"]) for temp in model_temps
                  if (corner_name(temp), rsel) in model]
        if points:
            temps, values = zip(*points)
            axis.plot(temps, np.array(values) / 1e3, "k^:", markersize=6, label=f"{MODEL}, restored")
        axis.set_title(f"{range_label(rsel)}, tt, 1.8 V", fontsize=9)
        axis.set_xlabel("temperature (C)")
        axis.set_ylabel("-3 dB cutoff (kHz)")
        axis.grid(True, linewidth=0.3)
    axes[0].legend(fontsize=7, loc="lower left")
    figure.suptitle(f"darter_quad cutoff against temperature ({source})", fontsize=8)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


if __name__ == "__main__":
    main()
