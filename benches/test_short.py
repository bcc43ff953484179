#!/usr/bin/env python3
"""Test-mode shorted-input code against the code predicted from the OTA's null input in both chop states."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import conversion_fraction

ROOT = Path(__file__).resolve().parent.parent
LSB_MV = 400 / 64
VID_STEP = 0.0025

# The converter with its controls held for a DC or small-signal run; {vdiff} is the
# differential input source, vd, which the two halves of the input follow.
CONVERTER_AT_DC = """.include "{header}"
.include "{netlist}"
.include "{root}/cells/adc.spice"

* the converter comes first, as in the conversion deck, so that both draw the same mismatch
xadc vdd 0 vinp vinn refp refn vcm pd sel_in sel_refd sel_refx sel_zero int_reset chop strobe comp adc

.param chop_state = 0
vchop chop 0 {{chop_state*vdd}}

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

DC_DECK = """* OTA null input with both outputs held at the common mode
""" + CONVERTER_AT_DC.replace("{vdiff}", "vdiff vd 0 0") + """
* outputs held at the common-mode reference; i(vhold_p) is the current into intp
ehold_p hold_p 0 xadc.vcmo 0 1
ehold_n hold_n 0 xadc.vcmo 0 1
vhold_p xadc.intp hold_p 0
vhold_n xadc.intn hold_n 0

.control
set num_threads=1
dc vdiff -0.1 0.1 {step}
let idiff = i(vhold_p) - i(vhold_n)
wrdata null_low.txt idiff

* same mismatch draw, crossings swapped
alterparam chop_state = 1
reset
dc vdiff -0.1 0.1 {step}
let idiff = i(vhold_p) - i(vhold_n)
wrdata null_high.txt idiff
.endc
.end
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


def null_input_mv(vid, idiff):
    """Differential input (mV) at which Iop - Ion crosses zero."""
    return 1000 * zero_crossing(vid, idiff)


def predicted_code(vnull_low_mv, vnull_high_mv, lsb_mv=LSB_MV):
    """Shorted-input code: each chop state integrates for half the periods, its offset
    counts in both halves of a period, and Vnull = -Vos. Without the chop both
    arguments are the null input of the direct state."""
    return math.floor((200 - (vnull_low_mv + vnull_high_mv)) / lsb_mv)


def read_sweep(path):
    """Columns of wrdata: sweep value, then the vector."""
    vid, idiff = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"{path}:{number}: expected two columns, got {line!r}")
        vid.append(float(fields[0]))
        idiff.append(float(fields[1]))
    return vid, idiff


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


def finish(run, folder, timeout=900):
    """Wait for a run from start(); its log, or an error if it failed."""
    name, process = run
    try:
        log, _ = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        process.kill()
        process.communicate()
        raise
    (folder / (Path(name).stem + ".log")).write_text(log)
    if process.returncode != 0 or re.search(r"(?mi)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", log):
        raise RuntimeError(f"{name} failed, see {Path(name).stem}.log")
    return log


def main(chop_enable):
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    # the DC null sweeps and the shorted conversion are independent: two runs side by side
    null_run = start(DC_DECK.format(header=header, netlist=netlist, root=ROOT, step=VID_STEP), "null.sp", folder)
    try:
        shorted_run = start(conversion_deck(header, netlist, chop_enable), "shorted.sp", folder)
    except BaseException:
        null_run[1].kill()
        raise
    try:
        finish(null_run, folder)
    except BaseException:
        shorted_run[1].kill()
        raise
    code = read_code(finish(shorted_run, folder))
    vnull_low_mv = null_input_mv(*read_sweep(folder / "null_low.txt"))
    vnull_high_mv = null_input_mv(*read_sweep(folder / "null_high.txt"))
    if chop_enable:
        predicted = predicted_code(vnull_low_mv, vnull_high_mv)
    else:
        predicted = predicted_code(vnull_low_mv, vnull_low_mv)

    print(f"ota_offset_mv = {vnull_low_mv:.4f}")
    print(f"vnull_high_mv = {vnull_high_mv:.4f}")
    print(f"chopped_offset_mv = {(vnull_low_mv + vnull_high_mv) / 2:.4f}")
    print(f"predicted_code = {predicted}")
    print(f"code = {code}")
    print(f"code_error_lsb = {abs(code - predicted)}")

    # the fraction of the shorted code gives the offset that the chop leaves
    _, error_lsb, _, _, _ = conversion_fraction.fractional_code(conversion_fraction.read_state(folder / "state.txt"), 0.0)
    print(f"residual_offset_mv = {error_lsb * LSB_MV:.4f}")


if __name__ == "__main__":
    try:
        main(chop_enable="--chop-off" not in sys.argv[1:])
    except (OSError, ValueError, RuntimeError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"test_short: {error}", file=sys.stderr)
        sys.exit(1)
