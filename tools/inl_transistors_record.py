#!/usr/bin/env python3
"""Transistor conversions at n = 8 and 10 against the model: python3 tools/inl_transistors_record.py OUT"""
import argparse
import datetime
import importlib.util
import math
import re
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# the model package first: benches/model.py, the bench, has the same name
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from model.adc import convert  # noqa: E402

CORNERS = ("tt", "ss_cold")
CONVERSIONS = ("10:120", "8:-120", "8:-60", "8:120", "8:137.3")
BENCH = "conversion_long"
MODEL_BENCH = "model_blocks"
AGREEMENT_BITS = 8
AGREEMENT_LSB = 1
RECORD = "doc/notes/inl-transistors.md"

FIGURE_LINE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FAILED_RUN = re.compile(r"(?mi)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|^Traceback|^model: ")


def model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@dataclass(frozen=True)
class Point:
    bits: int
    vin_mv: float
    vin_text: str

    def ideal_code(self):
        return math.floor((self.vin_mv + 200) / (400 / 2 ** self.bits))

    def folder(self, corner):
        return f"{corner}_n{self.bits}_{self.vin_text}"


def parse_points(texts):
    """Conversions written as BITS:VIN_MV, as the Makefile lists them."""
    points = []
    for text in texts:
        bits, separator, vin = text.partition(":")
        try:
            point = Point(int(bits), float(vin), vin)
        except ValueError:
            raise ValueError(f"conversion {text!r}: expected BITS:VIN_MV") from None
        if not separator or not 2 <= point.bits <= 12 or not math.isfinite(point.vin_mv):
            raise ValueError(f"conversion {text!r}: expected BITS:VIN_MV with n from 2 to 12")
        points.append(point)
    return points


@dataclass
class Result:
    code: int = None
    fraction: float = None
    problem: str = ""


def number_or_none(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def printed_figures(text, names):
    """Figures printed once as name = number; a figure printed twice with two values, or
    not as a finite number, is left out."""
    printed = {}
    for name, value in FIGURE_LINE.findall(text):
        if name in names:
            printed.setdefault(name, set()).add(value)
    figures = {}
    for name in names:
        values = printed.get(name, set())
        value = number_or_none(values.pop()) if len(values) == 1 else None
        if value is not None:
            figures[name] = value
    return figures


def only_folder(root, pattern, what):
    found = sorted(root.glob(pattern))
    if len(found) != 1:
        raise LookupError(f"{len(found)} {what}, not one")
    return found[0]


def read_transistors(out, corner, point):
    """Code and fractional code of one transistor conversion, or the reason it has none."""
    folder = Path(out) / point.folder(corner)
    if not folder.is_dir():
        return Result(problem="no run folder")
    try:
        log = only_folder(folder, f"spec/{BENCH}/*/run.log", "run logs")
    except LookupError as error:
        return Result(problem=str(error))
    post = log.with_name("post.log")
    text = log.read_text(errors="replace") + "\n" + (post.read_text(errors="replace") if post.is_file() else "")
    if FAILED_RUN.search(text):
        return Result(problem="the simulation failed")

    figures = printed_figures(text, ("vin_mv", "code", "wanted_code", "code_error_lsb", "fraction_code"))
    missing = [name for name in ("vin_mv", "code", "wanted_code", "code_error_lsb") if name not in figures]
    if missing:
        return Result(problem=f"no {', '.join(missing)} in the log")
    if abs(figures["vin_mv"] - point.vin_mv) > 0.01:
        return Result(problem=f"ran at {figures['vin_mv']:g} mV")
    if figures["wanted_code"] != point.ideal_code():
        return Result(problem=f"ideal code {figures['wanted_code']:g} in place of {point.ideal_code()}, "
                              "so it ran at another resolution")
    if figures["code_error_lsb"] == 2 ** point.bits:
        return Result(problem="the conversion did not finish")
    code = figures["code"]
    if code != int(code) or not 0 <= code < 2 ** point.bits:
        return Result(problem=f"code {code:g} out of range")
    if "fraction_code" not in figures:
        return Result(int(code), problem="no fraction_code from the post script")
    return Result(int(code), figures["fraction_code"])


def model_folder(out, corner):
    """The run folder of the model bench at one corner, once the bench has finished."""
    folder = Path(out) / f"model_{corner}"
    if not folder.is_dir():
        raise LookupError("no model run folder")
    log = only_folder(folder, f"spec/{MODEL_BENCH}/*/command.log", "model logs")
    text = log.read_text(errors="replace")
    if FAILED_RUN.search(text):
        raise LookupError("the model run failed")
    if "inl_lsb" not in printed_figures(text, ("inl_lsb",)):
        raise LookupError("the model run did not finish")
    return log.parent


def read_model(out, corner, points, blocks):
    """The model's code and fractional code at each point of one corner."""
    try:
        core, comparator, _, _ = blocks(model_folder(out, corner))
    except (LookupError, OSError, ValueError) as error:
        return {point: Result(problem=str(error)) for point in points}
    results = {}
    for point in points:
        try:
            codes, fractions = convert(core, comparator, np.array([point.vin_mv / 1000]), point.bits,
                                       return_fraction=True)
        except ValueError as error:
            results[point] = Result(problem=f"model: {error}")
            continue
        fraction = float(fractions[0])
        results[point] = Result(int(codes[0]), fraction if math.isfinite(fraction) else None,
                                "" if math.isfinite(fraction) else "model: no code step")
    return results


@dataclass
class Row:
    corner: str
    point: Point
    transistors: Result
    model: Result

    def difference(self):
        if self.transistors.code is None or self.model.code is None:
            return None
        return self.transistors.code - self.model.code

    def fraction_difference(self):
        if self.transistors.fraction is None or self.model.fraction is None:
            return None
        return self.transistors.fraction - self.model.fraction

    def failed(self):
        return bool(self.transistors.problem or self.model.problem)


def collect(out, corners=CORNERS, points=None, blocks=None):
    points = parse_points(CONVERSIONS) if points is None else points
    blocks = model_bench().blocks if blocks is None else blocks
    rows = []
    for corner in corners:
        model = read_model(out, corner, points, blocks)
        rows += [Row(corner, point, read_transistors(out, corner, point), model[point]) for point in points]
    return rows


def largest_difference(rows):
    """The row of the largest code difference in magnitude, the first of equals; None if
    no row has both codes."""
    compared = [row for row in rows if row.difference() is not None]
    if not compared:
        return None
    return max(compared, key=lambda row: abs(row.difference()))


def misses(rows):
    """Sentences for every conversion at the agreement resolution that differs by more
    than the allowed LSB or could not be compared."""
    found = []
    for row in rows:
        if row.point.bits != AGREEMENT_BITS:
            continue
        where = f"At {row.corner}, {row.point.vin_mv:+g} mV at n = {row.point.bits}"
        difference = row.difference()
        if difference is None:
            found.append(f"{where} could not be compared: {reason(row)}.")
        elif abs(difference) > AGREEMENT_LSB:
            found.append(f"{where}, the transistors read code {row.transistors.code} and the model "
                         f"{row.model.code}, {abs(difference)} LSB apart.")
    return found


def reason(row):
    parts = []
    if row.transistors.problem and row.transistors.code is None:
        parts.append(f"the transistor run gave no code ({row.transistors.problem})")
    if row.model.problem and row.model.code is None:
        parts.append(f"the model gave no code ({row.model.problem})")
    return " and ".join(parts)


def failures(rows):
    found = []
    for row in rows:
        where = f"{row.corner}, {row.point.vin_mv:+g} mV at n = {row.point.bits}"
        if row.transistors.problem:
            found.append(f"Transistors at {where}: {row.transistors.problem}.")
        if row.model.problem:
            found.append(f"Model at {where}: {row.model.problem}.")
    return found


def cell(value, form):
    if value is None:
        return "failed"
    return "0" if value == 0 and form == "+d" else format(value, form)


def corner_table(rows):
    lines = [
        "| Input (mV) | n | Ideal code | Transistor code | Transistor fraction | Model code | Model fraction "
        "| Difference (LSB) | Fraction difference (LSB) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(" | ".join([
            f"| {row.point.vin_mv:+g}", str(row.point.bits), str(row.point.ideal_code()),
            cell(row.transistors.code, "d"), cell(row.transistors.fraction, ".3f"),
            cell(row.model.code, "d"), cell(row.model.fraction, ".3f"),
            cell(row.difference(), "+d"), cell(row.fraction_difference(), "+.3f"),
        ]) + " |")
    return lines


def record(rows, command, date):
    corners = list(dict.fromkeys(row.corner for row in rows))
    lines = [
        f"Generated by tools/inl_transistors_record.py from the runs of `{command}` on {date}. Do not edit.",
        "",
        "# Transistor conversions against the model at n = 8 and 10",
        "",
        "The INL row is judged on the model of the converter (model/adc.py), which benches/model.py builds "
        "from block sweeps of the converter netlist at one corner. Here whole conversions on transistors at "
        "n = 8 and 10 are set against the model's codes at the same inputs and corner, and the model is "
        "built from a run of the model bench without an input at that corner (bench model_blocks). The "
        "conversions run the conversion deck with bits set (bench conversion_long). The netlist is the "
        "same for model / transistors (core extracted, rest schematic).",
        "",
        "The ideal code is floor((Vin + 200 mV)/LSB), with one LSB of 400 mV/2^n. The fractional code is the "
        "up count plus the residue state over one code of state, which benches/conversion_fraction.py reads "
        "from the transistor waveform and the model reads from its own state in the same way. The "
        "differences are transistor less model. The model draws the comparator's noise with seed 0, as the "
        f"model bench does. A code difference of more than {AGREEMENT_LSB} LSB at n = {AGREEMENT_BITS} "
        "is a miss, and at n = 10 the difference is only recorded. A run that failed or did not finish "
        "reads failed.",
    ]
    for corner in corners:
        own = sorted((row for row in rows if row.corner == corner), key=lambda row: (row.point.bits, row.point.vin_mv))
        worst = largest_difference([row for row in own if row.point.bits == AGREEMENT_BITS])
        lines += ["", f"## {corner}", ""] + corner_table(own) + [""]
        if worst is None:
            lines.append(f"No conversion at n = {AGREEMENT_BITS} could be compared at {corner}.")
        else:
            lines.append(f"The largest code difference at n = {AGREEMENT_BITS} is {worst.difference():+d} LSB, "
                         f"at {worst.point.vin_mv:+g} mV.")

    lines += ["", "## Misses", ""]
    missed = misses(rows)
    if missed:
        lines += [f"- {line}" for line in missed]
    else:
        lines.append(f"None. Every conversion at n = {AGREEMENT_BITS} is within {AGREEMENT_LSB} LSB of the model.")
    failed = failures(rows)
    if failed:
        lines += ["", "## Failed runs", ""] + [f"- {line}" for line in failed]
    return "\n".join(lines) + "\n"


def run_date(out):
    """Date of the newest log under the out folder, or today's if there is none."""
    logs = [path for path in Path(out).rglob("*.log") if path.is_file()] if Path(out).is_dir() else []
    if not logs:
        return datetime.date.today().isoformat()
    newest = max(path.stat().st_mtime for path in logs)
    return datetime.datetime.fromtimestamp(newest, datetime.timezone.utc).date().isoformat()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the record of transistor conversions against the model.")
    parser.add_argument("out", help="folder that holds one --out folder per run")
    parser.add_argument("--corners", default=" ".join(CORNERS), help="corners, separated by spaces")
    parser.add_argument("--conversions", default=" ".join(CONVERSIONS), help="BITS:VIN_MV, separated by spaces")
    parser.add_argument("--record", default=RECORD)
    parser.add_argument("--command", help="command that made the runs, for the first line")
    arguments = parser.parse_args(argv)
    command = arguments.command or shlex.join(["python3", "tools/inl_transistors_record.py",
                                               *(sys.argv[1:] if argv is None else argv)])

    rows = collect(arguments.out, arguments.corners.split(), parse_points(arguments.conversions.split()))
    Path(arguments.record).write_text(record(rows, command, run_date(arguments.out)))
    failed = [row for row in rows if row.failed()]
    print(f"{arguments.record}: {len(rows)} conversions, {len(failed)} with a failed run, "
          f"{len(misses(rows))} misses at n = {AGREEMENT_BITS}")
    for line in failures(rows):
        print(line)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"inl_transistors_record: {error}", file=sys.stderr)
        sys.exit(1)
