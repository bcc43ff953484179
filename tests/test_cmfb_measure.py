"""The cmfb bench: opening the loop in a copy of the netlist, and the phase margin of an ideal loop."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from decks import ROOT, kit_header

sys.path.insert(0, str(ROOT / "benches"))
import cmfb  # noqa: E402

IDEAL_LOOP = ROOT / "tests/cases/ideal_core_loop.spice"
IDEAL_CELLS = ROOT / "tests/cases/ideal_cells.spice"

FLAT_CORE = """* core, extracted
.subckt core vdd vss pd chop dem otap otan intp intn ib_ota ib_cmfb vcmo
X1 xota_t1 cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=6
X2 cmc cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=6
X3 cmc vcmo xcmfb_sb2 vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X4 vdd cmc xota_t2 vdd sky130_fd_pr__pfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=6
Cw40 cmc gp 1.25414e-15
.ends
"""

SCHEMATIC_CORE = """.subckt ota vdd vss pd inp inn outp outn cmc ib
xmp1b t1 cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=6
xmp2b t2 cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=6
xmp1a t1 vbt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=12
.ends ota
.subckt core vdd vss pd chop dem otap otan intp intn ib_ota ib_cmfb vcmo
xota vdd vss pd gp gn op on cmc ib_ota ota
xcmfb vdd vss pd intp intn vcmo cmc ib_cmfb cmfb
.ends core
"""


def test_flat_core_moves_only_the_ota_gates():
    text, moved, copies = cmfb.open_loop_netlist(FLAT_CORE)
    assert (moved, copies) == (2, 2)
    assert "X1 xota_t1 cmc_ota vdd vdd" in text
    assert "X4 vdd cmc_ota xota_t2 vdd" in text
    assert "X2 cmc cmc vdd vdd" in text
    assert "X3 cmc vcmo xcmfb_sb2 vss" in text
    assert "X1_replica rep cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt" in text
    assert ".subckt core vdd vss pd chop dem otap otan intp intn ib_ota ib_cmfb vcmo cmc cmc_ota rep" in text
    assert "Cw40 cmc gp" in text


def test_schematic_core_moves_the_ota_instance():
    text, moved, copies = cmfb.open_loop_netlist(SCHEMATIC_CORE)
    assert (moved, copies) == (1, 2)
    assert "xota vdd vss pd gp gn op on cmc_ota ib_ota ota" in text
    assert "xcmfb vdd vss pd intp intn vcmo cmc ib_cmfb cmfb" in text
    assert "xota_xmp1b_replica rep cmc vdd vdd" in text
    assert "xmp1a" not in text.split("gate loads")[1]


def test_core_without_ota_on_cmc_fails():
    with pytest.raises(ValueError, match="no gate"):
        cmfb.open_loop_netlist(FLAT_CORE.replace("xota_", "xcmfb_"))


def test_netlist_without_core_fails():
    with pytest.raises(ValueError, match="no core"):
        cmfb.open_loop_netlist(SCHEMATIC_CORE.replace("core", "kern"))


def ideal_margin(g_out=1e-3, c_out=2e-9, gain=10, tau=0.2e-6):
    frequency = np.logspace(3, 9, 200001)
    omega = 2 * np.pi * frequency
    loop = g_out * gain / (1j * omega * c_out * (1 + 1j * omega * tau))
    unity = np.argmin(abs(np.abs(loop) - 1))
    return 180 + math.degrees(np.angle(loop[unity])), frequency[unity]


def cmfb_figures(folder, c_sense="0.2p", netlist_text=None):
    netlist = folder / "netlist.spice"
    ideal = IDEAL_CELLS.read_text().split(".subckt mux", 1)[1]
    netlist.write_text(netlist_text if netlist_text is not None else
                       f".param c_sense = {c_sense}\n" + IDEAL_LOOP.read_text() + "\n.subckt mux" + ideal)
    header = folder / "header.spice"
    header.write_text(kit_header() + ".param vdd = 1.8 comp_sign = 1\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(header))
    done = subprocess.run([sys.executable, str(ROOT / "benches/cmfb.py")], env=environment,
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return done.returncode, figures


def test_known_phase_margin(tmp_path):
    margin, unity = ideal_margin()
    status, figures = cmfb_figures(tmp_path)
    assert status == 0
    assert margin == pytest.approx(52, abs=1)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=1.5)
    assert figures["ugf_mhz"] == pytest.approx(unity / 1e6, rel=0.03)


def test_slower_sense_lowers_the_margin(tmp_path):
    margin, _ = ideal_margin(tau=0.8e-6)
    status, figures = cmfb_figures(tmp_path, "0.8p")
    assert status == 0
    assert margin < 35
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=1.5)


def test_missing_netlist_fails(tmp_path):
    status, figures = cmfb_figures(tmp_path, netlist_text="* empty\n")
    assert status != 0
    assert not figures
