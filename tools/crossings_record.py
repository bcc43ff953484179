#!/usr/bin/env python3
"""Block figures at the crossings of the specification's ranges: python3 tools/crossings_record.py OUT [--config FILE] [--record FILE] [--typical-ib-ua UA]"""
import argparse
import math
import re
import shlex
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

FIGURE_LINE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
FAILED_RUN = re.compile(r"(?mi)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|^Traceback|^model: ")


@dataclass(frozen=True)
class Budget:
    low: float = None
    high: float = None
    below: bool = False
    text: str = ""

    def holds(self, value):
        if self.low is not None and value < self.low:
            return False
        if self.high is not None and (value >= self.high if self.below else value > self.high):
            return False
        return True

    def margin(self, value):
        """Distance inside the budget, negative outside; the worst value has the least."""
        margins = []
        if self.low is not None:
            margins.append(value - self.low)
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins)


@dataclass(frozen=True)
class Figure:
    name: str
    label: str
    form: str
    budget: Budget = None


@dataclass(frozen=True)
class Block:
    name: str
    bench: str
    figures: tuple
    last: str = None


TYPICAL_IB_UA = 2.00
STEP = Budget(0.6, 1.0, text="0.6 to 1.0")


def ib_budget(typical_ua):
    return Budget(0.9 * typical_ua, 1.1 * typical_ua, text=f"{typical_ua:.2f} ± 10 %")


def block_list(typical_ib_ua=TYPICAL_IB_UA):
    return (
        Block("Core", "core_dc", (
            Figure("k", "Integrator step K", ".3f", STEP),
            Figure("gm_us", "Gm (uS)", ".2f"),
            Figure("gm_lin_pct", "Gm linearity, whole curve (%)", ".2f"),
            Figure("gm_odd_lin_pct", "Gm linearity, odd part (%)", ".2f", Budget(high=0.29, text="at most 0.29")),
            Figure("rout_c_min_us", "Rout·C, lowest over the swing (us)", ".0f", Budget(low=1000, text="at least 1000")),
            Figure("vocm_v", "Output common mode (V)", ".3f", Budget(0.8, 0.9, text="0.8 to 0.9")),
            Figure("idd_core_ua", "Core current (uA)", ".1f"),
        )),
        Block("CMFB", "cmfb", (
            Figure("phase_margin_deg", "Phase margin (deg)", ".1f", Budget(low=50, text="at least 50")),
        )),
        Block("Mux", "mux_dc", (
            Figure("ron_max_kohm", "Ron, 0.3 to 0.5 V (kohm)", ".2f", Budget(high=5, below=True, text="under 5")),
            Figure("ron_reset_kohm", "Reset switch Ron, 0.75 to 0.95 V (kohm)", ".1f",
                   Budget(high=100, below=True, text="under 100")),
            Figure("leak_reset_pa", "Reset switch leakage (pA)", ".2f", Budget(high=10, below=True, text="under 10")),
            Figure("gap_min_ns", "Shortest break-before-make gap (ns)", ".2f", Budget(low=2, text="at least 2")),
            Figure("gap_max_ns", "Longest break-before-make gap (ns)", ".2f", Budget(high=5, text="at most 5")),
            Figure("routing_ok", "Routing", "g", Budget(low=1, text="1")),
        )),
        Block("Comparator", "comparator_tran", (
            Figure("t_decide_ns", "Decision for 1 mV (ns)", ".2f", Budget(high=100, text="at most 100")),
            Figure("decisions_ok", "Decisions of both signs held", "g", Budget(low=1, text="1")),
            Figure("kick_mv", "Kickback (mV)", ".3f"),
            Figure("idd_comp_ua", "Current (uA)", ".2f"),
        )),
        Block("Bias", "bias_startup", (
            Figure("settle_us", "Settling from a supply ramp or power-down release (us)", ".2f",
                   Budget(high=10, text="at most 10")),
            Figure("ib_ota_ua", "Transconductor current ib_ota (uA)", ".2f", ib_budget(typical_ib_ua)),
        )),

        # The model bench prints peak_state_mv last. A log without it is of a run that stopped
        # early, so none of its figures count, whatever it printed before.
        Block("Model", "model_blocks", (
            Figure("inl_lsb", "INL at n = 10, with the window edges (LSB)", ".2f",
                   Budget(high=1.5, text="at most 1.5")),
            Figure("inl_dc_lsb", "INL at n = 10, DC curves alone (LSB)", ".2f"),
            Figure("k", "Integrator step K", ".3f", STEP),
            Figure("peak_state_mv", "Largest state at n = 10 (mV)", ".0f", Budget(high=500, text="at most 500")),
        ), last="peak_state_mv"),
    )


BLOCKS = block_list()


def float_or_none(text):
    try:
        number = float(text)
    except ValueError:
        return None
    return number if math.isfinite(number) else None


def read_run(folder, names, last=None):
    """(figures, problem) of one run folder. A deck prints into run.log and a command bench into
    command.log. A figure printed twice with two values, or not as a finite number, is missing.
    A run that never printed its last figure did not finish."""
    logs = [folder / name for name in ("run.log", "command.log", "post.log") if (folder / name).is_file()]
    if not any(log.name != "post.log" for log in logs):
        return {}, "no run log"
    text = "\n".join(log.read_text(errors="replace") for log in logs)
    if FAILED_RUN.search(text):
        return {}, "the simulation failed"
    printed = {}
    for name, value in FIGURE_LINE.findall(text):
        if name in names or name == last:
            printed.setdefault(name, set()).add(value)
    if last and last not in printed:
        return {}, "the run did not finish"
    figures = {}
    for name in names:
        values = printed.get(name, set())
        number = float_or_none(values.pop()) if len(values) == 1 else None
        if number is not None:
            figures[name] = number
    return figures, ""


def read_corners(config):
    """Crossing name -> conditions text, in the order of the configuration."""
    data = tomllib.loads(Path(config).read_text())
    corners = {}
    for corner in data.get("corner", []):
        parts = [corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C"]
        if "res" in corner:
            parts.append(f"res {corner['res']}, cap {corner['cap']}")
        corners[corner["name"]] = ", ".join(parts)
    if not corners:
        raise ValueError(f"{config} has no corners")
    return corners


def collect(out, corners, blocks=BLOCKS):
    """Block name -> figure name -> corner -> (value or None, problem)."""
    results = {}
    for block in blocks:
        names = [figure.name for figure in block.figures]
        table = {name: {} for name in names}
        for corner in corners:
            figures, problem = read_run(Path(out) / "spec" / block.bench / corner, names, block.last)
            for name in names:
                value = figures.get(name)
                table[name][corner] = (value, problem or ("" if value is not None else f"no {name}"))
        results[block.name] = table
    return results


def worst(values, budget):
    """The value with the least margin inside the budget, or None if any is missing."""
    if not values or any(value is None for value in values):
        return None
    return min(values, key=budget.margin)


def misses(results, corners, blocks=BLOCKS):
    """(block, figure label, corner, reason) of every value outside its budget or missing."""
    found = []
    for block in blocks:
        for figure in block.figures:
            for corner in corners:
                value, problem = results[block.name][figure.name][corner]
                if value is None:
                    found.append((block.name, figure.label, corner, problem))
                elif figure.budget and not figure.budget.holds(value):
                    found.append((block.name, figure.label, corner,
                                  f"{format(value, figure.form)} against {figure.budget.text}"))
    return found


def shown(value, problem, figure):
    if value is None:
        return "missing" if problem.startswith("no ") else "failed"
    text = format(value, figure.form)
    if figure.budget and not figure.budget.holds(value):
        return f"**{text}** miss"
    return text


def record(results, corners, command, blocks=BLOCKS,
           typical_ib=f"{TYPICAL_IB_UA:.2f} uA (the writer's default)"):
    missed = misses(results, corners, blocks)
    lines = [
        f"Written by tools/crossings_record.py from the runs of `{command}`.",
        "",
        "# Blocks at the crossings",
        "",
        "The three corners of the specification pair slow transistors with cold, low supply and high "
        "resistors and capacitors, and fast ones with hot, high supply and low passives. Here each "
        "block's own testbench runs at the crossings that those corners leave out. The configuration is "
        "benches/crossings.toml, with the core extracted from its layout as in signoff/adc.toml. "
        "A value outside the block budget is marked as a miss, and a run that failed or left a figure "
        "out counts as a miss too. Figures without a budget are shown for reference. "
        "The model bench runs once at each crossing without an input, and its INL at n = 10 is held to "
        "the stretch row of the specification (1.5 LSB, where the row that gates is 3 LSB). Its INL from "
        "the DC curves alone is shown beside it for comparison. The transconductor current ib_ota must "
        f"stay within 10 % of its typical value, taken here as {typical_ib}. "
        "The three corners of the specification are in doc/datasheet.md.",
        "",
        "| Crossing | Conditions |",
        "|---|---|",
    ]
    lines += [f"| {name} | {conditions} |" for name, conditions in corners.items()]
    lines += ["", "## Misses", ""]
    if missed:
        lines += ["| Block | Figure | Crossing | Value |", "|---|---|---|---|"]
        lines += [f"| {block} | {label} | {corner} | {reason} |" for block, label, corner, reason in missed]
    else:
        lines.append("None. Every block gave every figure within its budget at every crossing.")

    for block in blocks:
        lines += ["", f"## {block.name} ({block.bench})", "",
                  "| Figure | Budget | " + " | ".join(corners) + " | Worst |",
                  "|---" * (len(corners) + 3) + "|"]
        for figure in block.figures:
            entries = results[block.name][figure.name]
            cells = [shown(*entries[corner], figure) for corner in corners]
            if figure.budget:
                extreme = worst([entries[corner][0] for corner in corners], figure.budget)
                last = "missing" if extreme is None else format(extreme, figure.form)
                budget = figure.budget.text
            else:
                last = budget = ""
            lines.append(f"| {figure.label} | {budget} | " + " | ".join(cells) + f" | {last} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the crossings record from the runs of make crossings.")
    parser.add_argument("out", help="out folder of signoff sim on the crossings configuration")
    parser.add_argument("--config", default="benches/crossings.toml")
    parser.add_argument("--record", default="doc/notes/crossings-record.md")
    parser.add_argument("--command", help="command that made the runs, for the first line")
    parser.add_argument("--typical-ib-ua", type=float,
                        help=f"ib_ota at tt in uA, the centre of its budget (default {TYPICAL_IB_UA:.2f})")
    arguments = parser.parse_args(argv)
    command = arguments.command or shlex.join(["python3", "tools/crossings_record.py", *(argv or sys.argv[1:])])

    if not Path(arguments.out).is_dir():
        raise FileNotFoundError(f"{arguments.out} is not a folder")
    typical = TYPICAL_IB_UA if arguments.typical_ib_ua is None else arguments.typical_ib_ua
    if not (math.isfinite(typical) and typical > 0):
        raise ValueError(f"--typical-ib-ua {typical:g} is not a current")
    source = "the writer's default" if arguments.typical_ib_ua is None else "from --typical-ib-ua"
    chosen = block_list(typical)

    corners = read_corners(arguments.config)
    results = collect(arguments.out, corners, chosen)
    Path(arguments.record).write_text(record(results, corners, command, chosen, f"{typical:.2f} uA ({source})"))
    print(f"{arguments.record}: {len(misses(results, corners, chosen))} misses over {len(corners)} crossings")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"crossings_record: {error}", file=sys.stderr)
        sys.exit(1)
