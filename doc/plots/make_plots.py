#!/usr/bin/env python3
"""Datasheet plots from the conversion and model runs of a signoff run:
python3 doc/plots/make_plots.py [CONVERSION_FOLDER [MODEL_FOLDER]]"""
import argparse
import importlib.util
import math
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
RUN = re.compile(r"(?P<corner>\w+?)_vin_mv_(?P<vin>-?[\d.]+)$")
CORNERS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}
INL_BITS = 10
GM_SPAN_V = 0.2

sys.path.insert(0, str(ROOT))
from model.adc import endpoint_inl_lsb, transitions  # noqa: E402


def conversion_runs(folder):
    """(corner, vin_mv, code, run folder) of every conversion run that printed a code."""
    if not Path(folder).is_dir():
        raise FileNotFoundError(f"no conversion folder {folder}")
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


def model_bench():
    """benches/model.py, which is a script and not on the import path."""
    sys.path.append(str(ROOT / "benches"))
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def model_runs(folder):
    """Core and comparator at every corner, from the model runs without an input."""
    if not Path(folder).is_dir():
        raise FileNotFoundError(f"no model folder {folder}")
    bench = model_bench()
    models = {}
    for corner in CORNERS:
        run = Path(folder) / corner
        if not run.is_dir():
            raise FileNotFoundError(f"no model run {run}")
        try:
            core, comparator, _, _ = bench.blocks(run)
        except ValueError as error:
            raise ValueError(f"{run}: {error}") from None
        models[corner] = core, comparator
    return models


def inl_curves(models, n=INL_BITS):
    """Transitions (V) and their endpoint INL (LSB) at every corner."""
    curves = {}
    for corner, (core, comparator) in models.items():
        transition_v = transitions(core, comparator, n)
        _, inl = endpoint_inl_lsb(transition_v, n)
        curves[corner] = transition_v, inl
    return curves


def gm_curve(vid, current, span=GM_SPAN_V):
    """Chord Gm I(v)/v, and the deviation of the odd part's chord from its value at the
    span, weighted by v/span, on the sweep points within the span except v = 0."""
    if vid[0] > -span or vid[-1] < span:
        raise ValueError(f"the I-V sweep {vid[0]:g} to {vid[-1]:g} V does not cover ±{span:g} V")
    v = vid[(np.abs(vid) <= span * (1 + 1e-9)) & (np.abs(vid) > 1e-9 * span)]
    chord = np.interp(v, vid, current) / v
    odd = (np.interp(v, vid, current) - np.interp(-v, vid, current)) / 2
    odd_at_span = (np.interp(span, vid, current) - np.interp(-span, vid, current)) / 2
    deviation = v / span * ((odd / v) / (odd_at_span / span) - 1)
    return v, chord, deviation


def plot_inl(curves, path, n=INL_BITS):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5.5, 4.0), dpi=100)
    for corner, (transition_v, inl) in curves.items():
        axes.plot(1000 * transition_v, inl, lw=0.8, color=CORNERS.get(corner),
                  label=f"{corner}, {np.max(np.abs(inl)):.2f} LSB")
    axes.set_xlabel("differential input (mV)")
    axes.set_ylabel("endpoint INL (LSB)")
    axes.set_title(f"Endpoint INL at n = {n} (model, core extracted)", fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_gm(models, path):
    plt = pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 4.2), dpi=100, sharex=True)
    for corner, (core, _) in models.items():
        v, chord, deviation = gm_curve(core.vid, core.i_low)
        colour = CORNERS.get(corner)
        upper.plot(1000 * v, 1e6 * chord, lw=1, color=colour)
        lower.plot(1000 * v, 100 * deviation, lw=1, color=colour,
                   label=f"{corner}, {100 * np.max(np.abs(deviation)):.3f} %")
    upper.set_ylabel("I(v)/v (uS)")
    upper.set_title("Transconductor Gm, chop low (model bench I-V, core extracted)", fontsize=10)
    upper.grid(alpha=0.3)
    lower.set_ylabel("odd-part deviation (%)")
    lower.set_xlabel("differential input v (mV)")
    lower.legend(fontsize=7)
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from the runs of a signoff run.")
    parser.add_argument("conversion", nargs="?", default="build/signoff/adc/spec/conversion", type=Path)
    parser.add_argument("model", nargs="?", default="build/signoff/adc/spec/model", type=Path)
    parser.add_argument("--out", default=HERE, type=Path, help="folder of the PNG files")
    arguments = parser.parse_args(argv)

    # every input is read before the first file is written
    runs = conversion_runs(arguments.conversion)
    typical = [(vin, run) for corner, vin, _, run in runs if corner == "tt" and not math.isclose(vin, 0)]
    if not typical:
        raise FileNotFoundError(f"no conversion run at tt with a nonzero input under {arguments.conversion}")
    vin_mv, run = max(typical)
    state = Path(run) / "state.txt"
    if not state.is_file():
        raise FileNotFoundError(f"no {state}")
    models = model_runs(arguments.model)
    curves = inl_curves(models, INL_BITS)

    out = arguments.out
    plot_transfer(runs, out / "transfer_n6.png")
    print(f"wrote {out / 'transfer_n6.png'}")
    plot_state(run, vin_mv, out / "state_tt.png")
    print(f"wrote {out / 'state_tt.png'}")
    plot_inl(curves, out / "inl_n10.png", INL_BITS)
    print(f"wrote {out / 'inl_n10.png'}")
    plot_gm(models, out / "gm_curve.png")
    print(f"wrote {out / 'gm_curve.png'}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"make_plots: {error}", file=sys.stderr)
        sys.exit(1)
