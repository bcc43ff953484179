"""The comparator testbench's measurements on an ideal comparator with known delays and kickback."""
import math

import pytest

from decks import ROOT, run_bench

IDEAL_COMPARATOR = ROOT / "tests/cases/ideal_comparator.spice"


def comparator_figures(folder, tau_up=5e-9, tau_down=5e-9, kick_p="2f", kick_n="2f", sign=1):
    params = {"r_up": tau_up / 1e-12, "r_down": tau_down / 1e-12, "kick_p": kick_p, "kick_n": kick_n, "sign": sign}
    return run_bench("comparator_tran", folder, params, cells=IDEAL_COMPARATOR, kit=True)


def test_decision_time_and_current(tmp_path):
    figures = comparator_figures(tmp_path)
    # 90 % of the swing after tau ln 10, on 1 pF plus the 10 fF load of the bench
    assert figures["t_decide_ns"] == pytest.approx(5 * 1.01 * math.log(10), rel=0.03)
    assert figures["decisions_ok"] == 1
    assert figures["idd_comp_ua"] == pytest.approx(4.0, rel=0.01)


@pytest.mark.parametrize("tau_up, tau_down", [(8e-9, 3e-9), (3e-9, 8e-9)])
def test_decision_time_takes_the_slower_edge(tmp_path, tau_up, tau_down):
    figures = comparator_figures(tmp_path, tau_up=tau_up, tau_down=tau_down)
    assert figures["t_decide_ns"] == pytest.approx(8 * 1.01 * math.log(10), rel=0.03)


@pytest.mark.parametrize("kick_p, kick_n", [("2f", "4f"), ("4f", "2f")])
def test_kick_takes_the_larger_side(tmp_path, kick_p, kick_n):
    # unequal kicks upset the 1 mV decisions of this stand-in, so only the kick is judged here
    figures = comparator_figures(tmp_path, kick_p=kick_p, kick_n=kick_n)
    # 1.8 V through 4 fF onto 2 pF
    assert figures["kick_mv"] == pytest.approx(1800 * 4e-15 / 2.004e-12, rel=0.02)


def test_inverted_decisions_fail(tmp_path):
    # the edge that a right decision would make never comes, so the run reports a failed
    # measure, which voids it, or else decisions_ok is 0
    try:
        figures = comparator_figures(tmp_path, sign=-1)
    except RuntimeError as error:
        assert "measure" in str(error)
    else:
        assert figures["decisions_ok"] == 0
