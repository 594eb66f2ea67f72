#!/usr/bin/env python3
"""Plot the filter's frequency response from the ac bench's wrdata output."""
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tools.sweeps import SweepError, gm_cell_is_extracted  # noqa: E402


def read_response(path):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append((float(fields[0]), float(fields[1])))
        except (ValueError, IndexError):
            raise SystemExit(f"{path}:{number}: not a frequency and gain pair: {line!r}")
    if len(rows) < 10:
        raise SystemExit(f"{path}: only {len(rows)} points")
    return np.array(rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="output folder of signoff sim ... ac")
    parser.add_argument("png")
    arguments = parser.parse_args()
    files = sorted(Path(arguments.run).glob("spec/ac/*/response"))
    ranges = {"rsel_1" in file.parent.name for file in files}
    if len(files) != 2 or ranges != {True, False}:
        sys.exit(f"expected one ac response per range under {arguments.run}, found {len(files)}")

    try:
        kinds = {gm_cell_is_extracted(file.parent / "cells.spice") for file in files}
    except SweepError as error:
        sys.exit(f"plot_response: {error}")
    if len(kinds) != 1:
        sys.exit(f"plot_response: gm_cell is extracted in one range's run and not in the other's ({arguments.run})")
    source = "gm_cell extracted" if kinds == {True} else "gm_cell schematic"

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for file in files:
        data = read_response(file)
        label = "20 kHz range" if "rsel_1" in file.parent.name else "2 kHz range"
        axis.semilogx(data[:, 0], data[:, 1], label=f"{label}, {file.parent.name.split('_')[0]}")
    axis.set_xlim(10, 2e6)
    axis.set_ylim(-80, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("differential gain (dB)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="lower left")
    axis.set_title(f"darter_quad response at tt: {source}, other blocks schematic", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.png)


if __name__ == "__main__":
    main()
