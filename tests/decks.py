"""Benches of the project run on the ideal stand-in cells, outside signoff."""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
IDEAL_CELLS = ROOT / "tests/cases/ideal_cells.spice"
CONTROLLER = ROOT / "build/rtl/controller.vvp"


def kit_header(corner="tt"):
    """The kit's device models at one process corner, as signoff includes them."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    names = [f"continuous/parameters_fet_{corner}.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             f"corners/{corner}.spice", f"corners/{corner}/specialized_cells.spice",
             "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice"]
    paths = [root / name for name in names]
    for path in paths:
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing: the SKY130 kit is needed under PDK_ROOT")
    return (".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1\n"
            + "".join(f".include {path}\n" for path in paths))


def run_bench(bench, folder, params=None, edits=(), cells=IDEAL_CELLS, kit=False):
    """Run benches/BENCH.sp on ideal cells at 1.8 V and return its printed figures."""
    if not CONTROLLER.exists():
        raise FileNotFoundError(f"{CONTROLLER} is missing: run make rtl first")
    params = {"vdd": 1.8, "gm_sign": 1, "rout": "100g", "comp_sign": 1, **(params or {})}
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    controller = (ROOT / "benches/controller.inc").read_text().replace("$ROOT", str(ROOT))
    text = text.replace(".include ../cells/adc.spice\n", f".include {ROOT}/cells/adc.spice\n", 1)
    text = text.replace(".include controller.inc\n", controller, 1)
    for name, value in params.items():
        text, count = re.subn(rf"(?m)^\.param {name} = .*$", f".param {name} = {value}", text)
        if not count:
            text = text.replace("\n", f"\n.param {name} = {value}\n", 1)
    for old, new in edits:
        if old not in text:
            raise ValueError(f"{bench}: no line {old!r} to edit")
        text = text.replace(old, new)
    title, body = text.split("\n", 1)
    deck = Path(folder) / f"{bench}.sp"
    header = kit_header() if kit else ""
    deck.write_text(f"{title}\n{header}.include {cells}\n{body}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"(?mi)^\s*error\b", log):
        raise RuntimeError(f"{bench} failed:\n{log[-2000:]}")
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", log)}
