"""The phase margin measurement of the cmfb bench on an ideal loop with a known answer."""
import math

import numpy as np
import pytest

from decks import ROOT, run_bench

IDEAL_LOOP = ROOT / "tests/cases/ideal_core_loop.spice"


def ideal_margin(g_out=1e-3, c_out=2e-9, gain=10, tau=0.2e-6):
    frequency = np.logspace(3, 9, 200001)
    omega = 2 * np.pi * frequency
    loop = g_out * gain / (1j * omega * c_out * (1 + 1j * omega * tau))
    unity = np.argmin(abs(np.abs(loop) - 1))
    return 180 + math.degrees(np.angle(loop[unity])), frequency[unity]


def cmfb_figures(folder, c_sense="0.2p"):
    edits = [(".include ../cells/ota.spice\n", ""), (".include ../cells/cmfb.spice\n", f".include {IDEAL_LOOP}\n")]
    return run_bench("cmfb", folder, {"c_sense": c_sense}, edits=edits, kit=True)


def test_known_phase_margin(tmp_path):
    margin, unity = ideal_margin()
    figures = cmfb_figures(tmp_path)
    assert margin == pytest.approx(52, abs=1)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=1.5)
    assert figures["ugf_mhz"] == pytest.approx(unity / 1e6, rel=0.03)


def test_slower_sense_lowers_the_margin(tmp_path):
    margin, _ = ideal_margin(tau=0.8e-6)
    figures = cmfb_figures(tmp_path, "0.8p")
    assert margin < 35
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=1.5)
