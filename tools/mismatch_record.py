#!/usr/bin/env python3
"""Mismatch record of the conversion at n = 6: python3 tools/mismatch_record.py OUT [--seeds N] [--record FILE]"""
import argparse
import math
import re
import shlex
import statistics
import sys
from dataclasses import dataclass, field
from pathlib import Path

INPUTS_MV = (-180, 0, 180)
LSB_MV = 400 / 64
CODE_LIMIT_LSB = 1
VNULL_SIGMA_LIMIT_MV = 4
VNULL_SIGMA_AIM_MV = 3
RESIDUAL_SIGMA_LIMIT_MV = 1
PEAK_LIMIT_MV = 500
CONVERSION_FIGURES = ("code_error_lsb", "fraction_error_lsb", "peak_diff_mv")

RUN_FOLDER = re.compile(r"^tt_(?:vin_mv_(?P<vin>-?\d+(?:\.\d*)?)_)?(?:dem_state_(?P<dem>[01])(?:\.0*)?_)?"
                        r"sample_(?P<seed>\d+)$")
FIGURE_LINE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
FAILED_RUN = re.compile(r"(?mi)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|^Traceback")


@dataclass
class Run:
    figures: dict = field(default_factory=dict)
    problem: str = ""


def read_run(log, names):
    """Figures of one run, or none with the reason. The post script prints into post.log beside
    run.log. A figure printed twice with two values, or not as a finite number, is missing."""
    if not log.is_file():
        return Run(problem="no run log")
    post = log.with_name("post.log")
    text = log.read_text(errors="replace") + "\n" + (post.read_text(errors="replace") if post.is_file() else "")
    if FAILED_RUN.search(text):
        return Run(problem="the simulation failed")

    printed = {}
    for name, value in FIGURE_LINE.findall(text):
        if name in names:
            printed.setdefault(name, set()).add(value)
    figures, absent = {}, []
    for name in names:
        values = printed.get(name, set())
        number = float_or_none(values.pop()) if len(values) == 1 else None
        if number is None:
            absent.append(name)
        else:
            figures[name] = number
    return Run(figures, f"no {', '.join(absent)}" if absent else "")


def float_or_none(text):
    try:
        number = float(text)
    except ValueError:
        return None
    return number if math.isfinite(number) else None


def find_logs(out):
    """Run logs under the out folder by bench: conversion by (seed, vin_mv), core_dc by
    (seed, dem state), the dem state None where the run did not set it. Runs without a
    sample number (the nominal ones) are left out."""
    conversion, core_dc = {}, {}
    for log in Path(out).rglob("run.log"):
        match = RUN_FOLDER.match(log.parent.name)
        if not match:
            continue
        seed, bench = int(match["seed"]), log.parent.parent.name
        if bench == "conversion" and match["vin"] is not None and match["dem"] is None:
            conversion[(seed, round(float(match["vin"])))] = log
        elif bench == "core_dc" and match["vin"] is None:
            core_dc[(seed, None if match["dem"] is None else int(match["dem"]))] = log
    return conversion, core_dc


def read_vnull(core_dc, seed, missing):
    """Vnull of one seed. With runs in both dem states it is their mean, which a conversion
    with dem toggling integrates for equal times; a seed with one dem state alone is a miss."""
    states = {dem: log for (number, dem), log in core_dc.items() if number == seed}
    if 0 not in states and 1 not in states:
        return read_run(states.get(None, missing), ("vnull_mv",))
    low, high = (read_run(states.get(dem, missing), ("vnull_mv",)) for dem in (0, 1))
    problem = "; ".join(f"dem {dem}: {run.problem}" for dem, run in ((0, low), (1, high)) if run.problem)
    if problem:
        return Run(problem=problem)
    return Run({"vnull_mv": (low.figures["vnull_mv"] + high.figures["vnull_mv"]) / 2,
                "vnull_dem_low_mv": low.figures["vnull_mv"], "vnull_dem_high_mv": high.figures["vnull_mv"]})


@dataclass
class Seed:
    number: int
    vnull: Run
    conversions: dict

    def vnull_mv(self):
        return self.vnull.figures.get("vnull_mv")

    def figure(self, vin, name):
        return self.conversions[vin].figures.get(name)

    def converts(self, vin):
        run = self.conversions[vin]
        return not run.problem and run.figures["code_error_lsb"] <= CODE_LIMIT_LSB

    def within_limit(self):
        return all(self.converts(vin) for vin in INPUTS_MV)

    def peak_diff_mv(self):
        return worst([self.figure(vin, "peak_diff_mv") for vin in INPUTS_MV])


def worst(values, key=abs):
    """The value farthest from zero, or None if any is missing."""
    if not values or any(value is None for value in values):
        return None
    return max(values, key=key)


def collect(out, seeds):
    if not Path(out).is_dir():
        raise FileNotFoundError(f"{out} is not a folder")
    conversion, core_dc = find_logs(out)
    found = []
    for number in range(1, seeds + 1):
        vnull = read_vnull(core_dc, number, Path(out) / "missing")
        runs = {vin: read_run(conversion.get((number, vin), Path(out) / "missing"), CONVERSION_FIGURES)
                for vin in INPUTS_MV}
        found.append(Seed(number, vnull, runs))
    return found


def misses(seeds):
    """(seed, place, reason) of every conversion over the limit and every run without a value."""
    found = []
    for seed in seeds:
        if seed.vnull.problem:
            found.append((seed.number, "core_dc", seed.vnull.problem))
        for vin in INPUTS_MV:
            run = seed.conversions[vin]
            place = f"conversion at {vin:+d} mV"
            if run.problem:
                found.append((seed.number, place, run.problem))
            elif run.figures["code_error_lsb"] > CODE_LIMIT_LSB:
                found.append((seed.number, place, f"code error {run.figures['code_error_lsb']:g} LSB"))
    return found


def mean_and_sigma(values):
    """Mean and sample standard deviation of the values present; None where too few."""
    present = [value for value in values if value is not None]
    mean = statistics.fmean(present) if present else None
    sigma = statistics.stdev(present) if len(present) > 1 else None
    return mean, sigma, len(present)


def summary(seeds):
    vnull_mean, vnull_sigma, vnull_count = mean_and_sigma([seed.vnull_mv() for seed in seeds])
    residual_mean, residual_sigma, residual_count = mean_and_sigma(
        [seed.figure(0, "fraction_error_lsb") if not seed.conversions[0].problem else None for seed in seeds])
    return {
        "seeds": len(seeds),
        "within": sum(seed.within_limit() for seed in seeds),
        "vnull_mean_mv": vnull_mean,
        "vnull_sigma_mv": vnull_sigma,
        "vnull_count": vnull_count,
        "residual_mean_lsb": residual_mean,
        "residual_sigma_lsb": residual_sigma,
        "residual_count": residual_count,
        "range_n10_mv": None if vnull_sigma is None else 200 - 2 * 3 * vnull_sigma,
        "peak_mv": worst([seed.peak_diff_mv() for seed in seeds]),
    }


def number(value, form, missing="missing"):
    return missing if value is None else format(value, form)


def verdict(value, limit):
    if value is None:
        return "missed (no value)"
    return "met" if value < limit else "missed"


def record(seeds, command, netlist="the core extracted from its layout, the rest as schematic"):
    figures = summary(seeds)
    missed = misses(seeds)
    residual_mean_mv = None if figures["residual_mean_lsb"] is None else figures["residual_mean_lsb"] * LSB_MV
    residual_sigma_mv = None if figures["residual_sigma_lsb"] is None else figures["residual_sigma_lsb"] * LSB_MV
    range_mv = figures["range_n10_mv"]
    lines = [
        f"Written by tools/mismatch_record.py from the runs of `{command}`.",
        "",
        "# Conversion under mismatch",
        "",
        "The chop cancels the transconductor's offset in the code but not in the input range, so we convert "
        f"at n = 6 at tt with chop_en high over {figures['seeds']} fixed mismatch seeds at -180, 0 and +180 mV, "
        "and read the raw offset Vnull of each seed from the core_dc bench, as the mean of its two dem states "
        "where core_dc ran in both. The core is the first instance "
        "in both decks, so seed k of core_dc draws the same core as seed k of the conversion. "
        f"Netlist: {netlist}. "
        "The fraction error is the fractional code from the final state less the ideal fraction, "
        f"and one LSB is {LSB_MV:g} mV.",
        "",
        "## Results",
        "",
        "| Figure | Value | Budget | State |",
        "|---|---|---|---|",
        f"| Seeds with all three inputs within {CODE_LIMIT_LSB} LSB | {figures['within']} of {figures['seeds']} "
        f"| every seed | {'met' if figures['within'] == figures['seeds'] else 'missed'} |",
        f"| Vnull mean over {figures['vnull_count']} seeds (mV) | {number(figures['vnull_mean_mv'], '+.2f')} | | |",
        f"| Vnull sigma over {figures['vnull_count']} seeds (mV) | {number(figures['vnull_sigma_mv'], '.2f')} "
        f"| under {VNULL_SIGMA_LIMIT_MV:g}, aim {VNULL_SIGMA_AIM_MV:g} "
        f"| {verdict(figures['vnull_sigma_mv'], VNULL_SIGMA_LIMIT_MV)} |",
        f"| Residual offset, mean fraction error at 0 mV over {figures['residual_count']} seeds "
        f"| {number(figures['residual_mean_lsb'], '+.3f')} LSB ({number(residual_mean_mv, '+.2f')} mV) | | |",
        f"| Residual offset sigma (mV) | {number(residual_sigma_mv, '.2f')} | under {RESIDUAL_SIGMA_LIMIT_MV:g} "
        f"| {verdict(residual_sigma_mv, RESIDUAL_SIGMA_LIMIT_MV)} |",
        f"| Input range at n = 10, ±(200 mV - 2 x 3 sigma of Vnull) (mV) | ±{number(range_mv, '.1f')} | | |",
        f"| Largest peak state abs(intp - intn) (mV) | {number(figures['peak_mv'], '.0f')} | under {PEAK_LIMIT_MV} "
        f"| {verdict(figures['peak_mv'], PEAK_LIMIT_MV)} |",
        "",
        "Sigmas are sample standard deviations over the seeds that gave a value. "
        "A run that failed or left a figure out counts as a miss, never as a pass.",
        "",
        "## Misses",
        "",
    ]
    if missed:
        lines += ["| Seed | Run | Reason |", "|---|---|---|"]
        lines += [f"| {seed} | {place} | {reason} |" for seed, place, reason in missed]
    else:
        lines.append(f"None. Every conversion gave its figures and a code within {CODE_LIMIT_LSB} LSB.")

    head = " | ".join(f"Code error {vin:+d} mV (LSB)" for vin in INPUTS_MV)
    fractions = " | ".join(f"Fraction error {vin:+d} mV (LSB)" for vin in INPUTS_MV)
    lines += [
        "",
        "## Seeds",
        "",
        f"| Seed | Vnull (mV) | Vnull, dem low and high (mV) | {head} | {fractions} | Peak state (mV) |",
        "|---" * (4 + 2 * len(INPUTS_MV)) + "|",
    ]
    for seed in seeds:
        low, high = (seed.vnull.figures.get(name) for name in ("vnull_dem_low_mv", "vnull_dem_high_mv"))
        states = "not run" if low is None and high is None else f"{number(low, '+.2f')} and {number(high, '+.2f')}"
        cells = [str(seed.number), cell(seed.vnull, "vnull_mv", "+.2f"), states]
        cells += [cell(seed.conversions[vin], "code_error_lsb", "g") for vin in INPUTS_MV]
        cells += [cell(seed.conversions[vin], "fraction_error_lsb", "+.3f") for vin in INPUTS_MV]
        cells.append(number(seed.peak_diff_mv(), ".0f"))
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def cell(run, name, form):
    if run.problem == "no run log":
        return "no run"
    if run.problem == "the simulation failed":
        return "failed"
    return number(run.figures.get(name), form)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the mismatch record from the runs of make mismatch.")
    parser.add_argument("out", help="folder that holds the conversion and core_dc runs")
    parser.add_argument("--seeds", type=int, default=30)
    parser.add_argument("--record", default="doc/notes/mismatch-record.md")
    parser.add_argument("--command", help="command that made the runs, for the first line")
    parser.add_argument("--netlist", default="the core extracted from its layout, the rest as schematic",
                        help="which netlist the runs simulated, for the text")
    arguments = parser.parse_args(argv)
    command = arguments.command or shlex.join(["python3", "tools/mismatch_record.py", *(argv or sys.argv[1:])])

    seeds = collect(arguments.out, arguments.seeds)
    Path(arguments.record).write_text(record(seeds, command, arguments.netlist))
    found = summary(seeds)
    print(f"{arguments.record}: {found['within']} of {found['seeds']} seeds within {CODE_LIMIT_LSB} LSB, "
          f"{len(misses(seeds))} misses")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"mismatch_record: {error}", file=sys.stderr)
        sys.exit(1)
