"""The chop gap bench's measurement on ideal drivers with known turn-on delays."""
import pytest

from decks import ROOT, run_bench
from test_mux_measure import turn_on_ns

IDEAL_CHOP = ROOT / "tests/cases/ideal_chop_core.spice"


def gap_figures(folder, tau_direct_ns, tau_crossed_ns):
    params = {"tau_direct": f"{tau_direct_ns}n", "tau_crossed": f"{tau_crossed_ns}n"}
    return run_bench("chop_gap", folder, params, cells=IDEAL_CHOP, kit=True)


@pytest.mark.parametrize("tau_direct, tau_crossed", [(2.0, 4.0), (4.0, 2.0)])
def test_gap_of_each_edge_and_the_smaller(tmp_path, tau_direct, tau_crossed):
    figures = gap_figures(tmp_path, tau_direct, tau_crossed)
    # chop rising turns the crossed switches on, chop falling the direct ones
    assert figures["gap_rise_ns"] == pytest.approx(turn_on_ns(tau_crossed), abs=0.1)
    assert figures["gap_fall_ns"] == pytest.approx(turn_on_ns(tau_direct), abs=0.1)
    assert figures["gap_min_ns"] == pytest.approx(turn_on_ns(2.0), abs=0.1)


def test_overlap_is_negative(tmp_path):
    # an enable that rises at once overlaps the other's 0.2 ns turn-off lag
    figures = gap_figures(tmp_path, 0.001, 3.0)
    assert figures["gap_fall_ns"] < 0.05
    assert figures["gap_min_ns"] == figures["gap_fall_ns"]
