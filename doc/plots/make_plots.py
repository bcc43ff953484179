#!/usr/bin/env python3
"""Datasheet plots from the conversion runs of a signoff run: python3 doc/plots/make_plots.py [RUN_FOLDER]"""
import math
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
RUN = re.compile(r"(?P<corner>\w+?)_vin_mv_(?P<vin>-?[\d.]+)$")
CORNERS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}


def conversion_runs(folder):
    """(corner, vin_mv, code, run folder) of every conversion run that printed a code."""
    runs = []
    for log in sorted(Path(folder).glob("*_vin_mv_*/run.log")):
        match = RUN.match(log.parent.name)
        codes = re.findall(r"(?m)^code = (\d+)\s*$", log.read_text(errors="replace"))
        if not match or len(codes) != 1:
            raise ValueError(f"{log}: no single code in the run")
        runs.append((match["corner"], float(match["vin"]), int(codes[0]), log.parent))
    if not runs:
        raise FileNotFoundError(f"no conversion runs under {folder}")
    return runs


def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_transfer(runs, path):
    plt = pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 4.2), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    ideal = np.linspace(-200, 199.9, 2000)
    upper.step(ideal, np.floor((ideal + 200) / 6.25), where="post", color="0.7", lw=1, label="ideal")
    for shift, (corner, colour) in zip((-4, 0, 4), CORNERS.items()):
        points = sorted((vin, code) for name, vin, code, _ in runs if name == corner)
        if not points:
            continue
        vin, code = map(np.array, zip(*points))
        error = code - np.floor((vin + 200) / 6.25)
        upper.plot(vin, code, "o", ms=3, color=colour, label=corner)
        lower.plot(vin + shift, error, "o", ms=4, color=colour)
    upper.set_ylabel("code, n = 6")
    upper.set_title("Whole converter on transistors (core extracted)", fontsize=10)
    upper.legend(fontsize=8)
    upper.grid(alpha=0.3)
    lower.axhspan(-1, 1, color="tab:green", alpha=0.1)
    lower.set_ylim(-2, 2)
    lower.set_ylabel("error (LSB)")
    lower.set_xlabel("differential input (mV)")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def read_state(path):
    """intp, intn, comp, strobe and chop, each written by wrdata with its time column."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 10:
        raise ValueError(f"{path}: expected five vectors with their time columns")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 9]


def plot_state(folder, vin_mv, path):
    plt = pyplot()
    time, intp, intn, comp, chop = read_state(Path(folder) / "state.txt")
    window = time > 10.5e-6
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 3.6), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1]})
    upper.plot(1e6 * time[window], 1000 * (intp - intn)[window], lw=0.7)
    upper.set_ylabel("intp - intn (mV)")
    upper.set_title(f"Integrator state at tt, {vin_mv:+g} mV, n = 6 (core extracted)", fontsize=10)
    upper.grid(alpha=0.3)
    lower.plot(1e6 * time[window], comp[window] > comp.max() / 2, lw=0.7, color="tab:green", label="comp")
    lower.plot(1e6 * time[window], 1.2 * (chop[window] > chop.max() / 2), lw=0.9, color="tab:red", label="chop")
    lower.set_ylabel("logic")
    lower.legend(fontsize=7, loc="center left")
    lower.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/adc/spec/conversion")
    runs = conversion_runs(folder)
    plot_transfer(runs, HERE / "transfer_n6.png")
    typical = [(vin, run) for corner, vin, _, run in runs if corner == "tt" and not math.isclose(vin, 0)]
    vin_mv, run = max(typical)
    plot_state(run, vin_mv, HERE / "state_tt.png")


if __name__ == "__main__":
    main()
