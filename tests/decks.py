"""Benches of the project run on the ideal stand-in cells, outside signoff."""
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
IDEAL_CELLS = ROOT / "tests/cases/ideal_cells.spice"
CONTROLLER = ROOT / "build/rtl/controller.vvp"


def run_bench(bench, folder, params=None, edits=()):
    """Run benches/BENCH.sp on the ideal cells at 1.8 V and return its printed figures."""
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
    deck.write_text(f"{title}\n.include {IDEAL_CELLS}\n{body}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"(?mi)^\s*error\b", log):
        raise RuntimeError(f"{bench} failed:\n{log[-2000:]}")
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", log)}
