#!/usr/bin/env python3
"""Build the gm/ID, switch and inverter tables: python3 sizing/build_tables.py OUTPUT_DIR"""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import tables

PARALLEL_RUNS = 2


def run_corner(corner, output, pdk_root):
    work = output / corner
    work.mkdir(parents=True, exist_ok=True)
    for stale in ("transistors.txt", "switches.txt"):
        (work / stale).unlink(missing_ok=True)
    deck = tables.deck_text(corner, pdk_root, work.resolve())
    (work / "sweeps.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "sweeps.sp"], cwd=work, capture_output=True, text=True)
    (work / "sweeps.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise tables.SweepError(f"{corner}: ngspice exited with {result.returncode}, see {work / 'sweeps.log'}")
    return corner, result.stdout


def write_corner(corner, output, log_text):
    work = output / corner

    # transistors
    names = []
    for device, info in tables.DEVICES.items():
        for length in info["lengths"]:
            for width in tables.WIDTHS:
                names += [tables.op_vector(device, length, width, p) for p in tables.OP_PARAMS]
    columns = tables.read_wrdata(work / "transistors.txt", names)
    vgs = columns["sweep"]
    for device, info in tables.DEVICES.items():
        rows = []
        for length in info["lengths"]:
            for width in tables.WIDTHS:
                op = {p: columns[tables.op_vector(device, length, width, p).lower()] for p in tables.OP_PARAMS}
                keep = np.abs(op["id"]) > 1e-12
                op = {p: v[keep] for p, v in op.items()}
                rows += tables.transistor_rows(vgs[keep], op, length, width)
        tables.write_csv(work / f"gmid_{device}.csv", rows, tables.TRANSISTOR_FIELDS)

    # transmission gates
    tags = {}
    for flavour in tables.SWITCH_FLAVOURS:
        for width in tables.SWITCH_WIDTHS:
            tags[(flavour, width)] = f"i(vsense_{flavour}_w{width:g})".replace(".", "p")
    columns = tables.read_wrdata(work / "switches.txt", list(tags.values()))
    rows = []
    for (flavour, width), name in tags.items():
        nmos, pmos, length = tables.SWITCH_FLAVOURS[flavour]
        for voltage, current in zip(columns["sweep"], columns[name.lower()]):
            if abs(current) < 1e-15:
                raise tables.SweepError(f"{corner}: no current through switch {flavour} W={width}")
            rows.append({"flavour": flavour, "wn_um": width, "wp_um": 2 * width, "length_um": length,
                         "voltage": voltage, "ron_ohm": 1e-3 / abs(current)})
    tables.write_csv(work / "switch_ron.csv", rows, ["flavour", "wn_um", "wp_um", "length_um", "voltage", "ron_ohm"])

    # inverters
    rows = tables.parse_delays(log_text, tables.INVERTER_WIDTHS)
    tables.write_csv(work / "inverter_delay.csv", rows, ["wn_um", "wp_um", "load_f", "tphl_s", "tplh_s", "tpd_s"])


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    output = Path(argv[1])
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        runs = [pool.submit(run_corner, corner, output, pdk_root) for corner in tables.CORNERS]
        results = [run.result() for run in runs]
    for corner, log_text in results:
        write_corner(corner, output, log_text)
        print(f"{corner}: tables in {output / corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
