"""Decks, ngspice runs and readers of the whole converter, for test_short and the model bench."""
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# The converter with its controls held for a DC or small-signal run; {vdiff} is the
# differential input source, vd, which the two halves of the input follow.
CONVERTER_AT_DC = """.include "{header}"
.include "{netlist}"
.include "{root}/cells/adc.spice"

* the converter comes first, as in the conversion deck, so that both draw the same mismatch
xadc vdd 0 vinp vinn refp refn vcm pd sel_in sel_refd sel_refx sel_zero int_reset chop dem strobe comp adc

.param chop_state = 0
vchop chop 0 {{chop_state*vdd}}

* the fold sinks and output sources straight; a run in the swapped state sets dem_state = 1
.param dem_state = 0
vdem dem 0 {{dem_state*vdd}}

vdd vdd 0 {{vdd}}
vcm_input cm 0 0.4
{vdiff}
ediffp vinp cm vd 0 0.5
ediffn vinn cm vd 0 -0.5
vrefp refp 0 0.5
vrefn refn 0 0.3
vvcm vcm 0 0.4
vpd pd 0 0
vsel_in sel_in 0 {{vdd}}
vsel_refd sel_refd 0 0
vsel_refx sel_refx 0 0
vsel_zero sel_zero 0 0
vint_reset int_reset 0 0
vstrobe strobe 0 0
"""


def zero_crossing(x, y):
    """The one x at which y changes sign, by linear interpolation."""
    if len(x) != len(y) or len(x) < 2:
        raise ValueError("the curve needs two or more points of x and y")
    crossings = []
    for index in range(len(x) - 1):
        first, second = y[index], y[index + 1]
        if first == 0:
            crossings.append(x[index])
        elif first * second < 0:
            crossings.append(x[index] - first * (x[index + 1] - x[index]) / (second - first))
    if y[-1] == 0:
        crossings.append(x[-1])
    if len(crossings) != 1:
        raise ValueError(f"the curve crosses zero {len(crossings)} times, not once")
    return crossings[0]


def leg_mean(time, x, y, legs, grid):
    """y on the grid of x, the mean of its up leg and its down leg (time windows, s).
    The current that charges the capacitances has opposite signs on the two legs and
    cancels in the mean."""
    values = []
    for (start, stop), rising in zip(legs, (True, False)):
        inside = (time >= start) & (time <= stop)
        xs, ys = x[inside], y[inside]
        if not rising:
            xs, ys = xs[::-1], ys[::-1]
        if xs.size < 2 or np.any(np.diff(xs) <= 0):
            raise ValueError(f"the {'up' if rising else 'down'} leg does not move steadily {'up' if rising else 'down'}")
        if grid[0] < xs[0] or grid[-1] > xs[-1]:
            raise ValueError(f"the leg spans {xs[0]:.4g} to {xs[-1]:.4g} V, short of the grid's {grid[0]:g} to {grid[-1]:g} V")
        values.append(np.interp(grid, xs, ys))
    return 0.5 * (values[0] + values[1])


def read_code(log):
    """The one code that the conversion deck printed."""
    codes = re.findall(r"(?m)^code = (\d+)\s*$", log)
    if len(codes) != 1:
        raise ValueError(f"the conversion printed {len(codes)} codes, not one")
    return int(codes[0])


def conversion_deck(header, netlist, chop_enable=True, test=True, vin_mv=None):
    """The conversion deck at n = 6, made from the conversion bench, test input set by default."""
    text = (ROOT / "benches/conversion.sp").read_text()
    controller = (ROOT / "benches/controller.inc").read_text().replace("$ROOT", str(ROOT))
    edits = [
        (".include ../cells/adc.spice\n", f'.include "{header}"\n.include "{netlist}"\n.include "{ROOT}/cells/adc.spice"\n'),
        (".include controller.inc\n", controller),
        (".control\n", ".control\nset num_threads=1\n"),
    ]
    if test:
        edits.append(("vtest test 0 0\n", "vtest test 0 {vdd}\n"))
    if not chop_enable:
        edits.append(("vchop_en chop_en 0 {vdd}\n", "vchop_en chop_en 0 0\n"))
    if vin_mv is not None:
        edits.append((".param vin_mv = 0\n", f".param vin_mv = {float(vin_mv):g}\n"))
    lines = text.split("\n", 1)
    body = lines[1]
    for old, new in edits:
        if body.count(old) != 1:
            raise ValueError(f"the conversion bench has {body.count(old)} lines {old.strip()!r}, not one")
        body = body.replace(old, new)
    if test:
        return "Monitor ADC test-mode shorted-input conversion at n = 6\n" + body
    return lines[0] + "\n" + body


def start(deck, name, folder):
    """One ngspice run in the background, one thread, its log captured."""
    path = folder / name
    path.write_text(deck)
    return name, subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=subprocess.PIPE,
                                  stderr=subprocess.STDOUT, text=True)


def finish(run, folder):
    """Wait for a run from start(); its log, or an error if it failed."""
    name, process = run
    log, _ = process.communicate()
    (folder / (Path(name).stem + ".log")).write_text(log)
    if process.returncode != 0 or re.search(r"(?mi)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", log):
        raise RuntimeError(f"{name} failed, see {Path(name).stem}.log")
    return log
