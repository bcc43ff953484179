#!/usr/bin/env python3
"""CMFB loop gain of the core, opened at the gates of the OTA's controlled output sources."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

MOS = re.compile(r"(?i)^(x\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)(.*)$")

DECK = """CMFB loop gain: core common-mode loop opened at cmc
.include "{header}"
.include "{netlist}"
{loads}
vdd vdd 0 {{vdd}}
vpd pd 0 0
vchop chop 0 0
vdem dem 0 0
iota ib_ota 0 2u
icmfb ib_cmfb 0 1u
vcmo vcmo 0 0.85
vcmi otap 0 0.4
vcmin otan 0 0.4

xcore vdd 0 pd chop dem otap otan intp intn ib_ota ib_cmfb vcmo cmc cmc_ota rep core

* real loads on intp and intn: the comparator inputs (strobe low) and the mux, whose reset
* switch is open and whose zero path holds the OTA inputs as in the idle state
icomp ib_comp 0 1u
vstrobe strobe 0 0
xcomparator vdd 0 pd intp intn strobe comp ib_comp comparator
vsel_off sel_off 0 0
vsel_on sel_on 0 {{vdd}}
xmux vdd 0 otap otan refp refn otap sel_off sel_off sel_off sel_on sel_off otap otan intp intn mux
vrefp refp 0 0.5
vrefn refn 0 0.3
* wire estimates between the blocks, as in adc
cw_intp intp 0 15f
cw_intn intn 0 15f

* Loop break: lbreak closes the loop at DC, cinj drives the OTA side in AC.
lbreak cmc cmc_ota 1e9
cinj cmc_ota inj 1u
vinj inj 0 dc 0 ac 1

* The replicas of the OTA's gates on cmc drain into a stiff node near the cascode sources.
vrep rep 0 {{vdd - 0.35}}

* holds the differential output at DC, open in AC
ldiff intp intn 1e9

.control
set num_threads=1
ac dec 20 10 1g
let loop = -v(cmc)/v(cmc_ota)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf when loop_db=0
meas ac phase_at_ugf find loop_deg when loop_db=0
let ugf_mhz = ugf/1e6
let phase_margin_deg = 180 + phase_at_ugf
meas ac dc_gain_db find loop_db at=10
echo "ugf_mhz = $&ugf_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
"""


def subcircuits(text):
    """Name -> (first line index, last line index, port list) of every .subckt."""
    lines = text.splitlines()
    found, name, start, ports = {}, None, 0, []
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name, start, ports = words[1].lower(), index, [word for word in words[2:] if "=" not in word]
        elif words and words[0].lower() == ".ends" and name:
            found[name] = (start, index, ports)
            name = None
    return found


def open_loop_netlist(text):
    """The netlist with the core's cmc split: the OTA's gates move to cmc_ota, and copies of
    them, drains on rep, stay on cmc. Works on the hierarchical schematic (an xota instance)
    and on the flat extraction (devices with a gate on cmc and a drain or source in xota_).
    Returns the new text, the number of OTA connections moved and of gate copies."""
    lines = text.splitlines()
    cells = subcircuits(text)
    if "core" not in cells:
        raise ValueError("the netlist has no core subcircuit")
    start, end, ports = cells["core"]
    if "cmc" in ports:
        raise ValueError("cmc is already a port of the core")
    body, replicas, moved = [], [], 0
    for line in lines[start + 1:end]:
        words = line.split()
        device = MOS.match(line)
        if device and device.group(3) == "cmc" and any(node.startswith("xota_") for node in (device.group(2), device.group(4))):
            name, drain, _, source, bulk, model, rest = device.groups()
            body.append(f"{name} {drain} cmc_ota {source} {bulk} {model}{rest}")
            replicas.append(f"{name}_replica rep cmc {source} {bulk} {model}{rest}")
            moved += 1
        elif words and words[0].lower().startswith("xota") and "cmc" in words[1:-1]:
            nodes, cell = words[1:-1], words[-1].lower()
            if cell not in cells:
                raise ValueError(f"the OTA's subcircuit {cell} is not in the netlist")
            body.append(" ".join([words[0]] + ["cmc_ota" if node == "cmc" else node for node in nodes] + [words[-1]]))
            replicas += ota_gate_replicas(lines, cells[cell], dict(zip(cells[cell][2], nodes)))
            moved += 1
        else:
            body.append(line)
    if not moved:
        raise ValueError("no gate of the OTA sits on cmc in the core")
    header = lines[start].split()
    opened = [" ".join(header[:2] + ports + ["cmc", "cmc_ota", "rep"])] + body + ["* gate loads of the OTA on the CMFB side"] + replicas
    return "\n".join(lines[:start] + opened + lines[end:]) + "\n", moved, len(replicas)


def ota_gate_replicas(lines, cell, port_map):
    """Copies of the devices in the OTA's subcircuit whose gate is its cmc port."""
    start, end, _ = cell
    local = [port for port, node in port_map.items() if node == "cmc"]
    replicas = []
    for line in lines[start + 1:end]:
        device = MOS.match(line)
        if device and device.group(3) in local:
            name, _, _, source, bulk, model, rest = device.groups()
            if source not in port_map or bulk not in port_map:
                raise ValueError(f"{name}: source or bulk is internal to the OTA, so it cannot be copied")
            replicas.append(f"xota_{name.lower()}_replica rep cmc {port_map[source]} {port_map[bulk]} {model}{rest}")
    return replicas


def load_includes(text):
    """The comparator and mux from the netlist if it has them, else from the project's schematics."""
    cells = subcircuits(text)
    return "\n".join(f'.include "{ROOT}/cells/{name}.spice"' for name in ("mux", "comparator") if name not in cells)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    opened, moved, copies = open_loop_netlist(text)
    (folder / "netlist_open.spice").write_text(opened)
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=folder / "netlist_open.spice",
                       loads=load_includes(text))
    (folder / "cmfb.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "cmfb.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "cmfb.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?mi)^\s*(error|fatal)\b|simulation\(s\) aborted", log):
        raise RuntimeError("cmfb.sp failed, see cmfb.log")
    figures = dict(re.findall(r"(?m)^(ugf_mhz|phase_margin_deg|dc_gain_db) = (\S+)\s*$", log))
    if len(figures) != 3:
        raise RuntimeError("cmfb.sp printed no loop gain, see cmfb.log")
    print(f"Loop opened at cmc in a copy of the netlist: {moved} OTA connections moved to the probe, "
          f"{copies} gate copies left on the CMFB side")
    for name in ("ugf_mhz", "phase_margin_deg", "dc_gain_db"):
        print(f"{name} = {float(figures[name]):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        print(f"cmfb: {error}", file=sys.stderr)
        sys.exit(1)
