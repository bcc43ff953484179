#!/usr/bin/env python3
"""Test-mode shorted-input code against the code predicted from the OTA's null input in both chop states."""
import math
import os
import sys
from pathlib import Path

import conversion_fraction
import converter_runs

ROOT = Path(__file__).resolve().parent.parent
LSB_MV = 400 / 64
VID_STEP = 0.0025

DC_DECK = """* OTA null input with both outputs held at the common mode
""" + converter_runs.CONVERTER_AT_DC.replace("{vdiff}", "vdiff vd 0 0") + """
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


def null_input_mv(vid, idiff):
    """Differential input (mV) at which Iop - Ion crosses zero."""
    return 1000 * converter_runs.zero_crossing(vid, idiff)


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


def main(chop_enable):
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    # the DC null sweeps and the shorted conversion are independent: two runs side by side
    null_deck = DC_DECK.format(header=header, netlist=netlist, root=ROOT, step=VID_STEP)
    null_run = converter_runs.start(null_deck, "null.sp", folder)
    try:
        shorted_deck = converter_runs.conversion_deck(header, netlist, chop_enable)
        shorted_run = converter_runs.start(shorted_deck, "shorted.sp", folder)
    except BaseException:
        null_run[1].kill()
        raise
    try:
        converter_runs.finish(null_run, folder)
    except BaseException:
        shorted_run[1].kill()
        raise
    code = converter_runs.read_code(converter_runs.finish(shorted_run, folder))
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
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        print(f"test_short: {error}", file=sys.stderr)
        sys.exit(1)
