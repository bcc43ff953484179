"""The mux testbench's measurements on an ideal mux with known resistances, leakage and delays."""
import math

import pytest

from decks import ROOT, run_bench

IDEAL_MUX = ROOT / "tests/cases/ideal_mux.spice"


def turn_on_ns(tau_ns, ramp_ns=1.0):
    """Delay from mid-edge of a select to mid-supply of its RC copy, for a linear edge."""
    return tau_ns * math.log(2 * tau_ns / ramp_ns * (math.exp(ramp_ns / tau_ns) - 1)) - ramp_ns / 2


def mux_figures(folder, r_path=2e3, r_zero=3e3, r_reset=50e3, r_leak=1e11,
                tau_ns=(4.0, 4.0, 4.0, 4.0)):
    params = {"r_path": r_path, "r_zero": r_zero, "r_reset": r_reset, "r_leak": r_leak}
    params |= {f"tau_{name}": f"{tau}n" for name, tau in zip(("in", "refd", "refx", "zero"), tau_ns)}
    return run_bench("mux_dc", folder, params, cells=IDEAL_MUX, kit=True)


def test_resistances_leakage_and_routing(tmp_path):
    figures = mux_figures(tmp_path)
    assert figures["ron_max_kohm"] == pytest.approx(3.0, rel=0.01)
    assert figures["ron_reset_kohm"] == pytest.approx(50.0, rel=0.01)
    # 450 mV across 100 Gohm
    assert figures["leak_reset_pa"] == pytest.approx(4.5, rel=0.02)
    assert figures["routing_ok"] == 1


def test_largest_resistance_on_either_path(tmp_path):
    figures = mux_figures(tmp_path, r_path=4e3, r_zero=1e3)
    assert figures["ron_max_kohm"] == pytest.approx(4.0, rel=0.01)


def test_equal_delays_give_one_gap(tmp_path):
    figures = mux_figures(tmp_path)
    assert figures["gap_min_ns"] == pytest.approx(turn_on_ns(4.0), abs=0.1)
    assert figures["gap_max_ns"] == pytest.approx(turn_on_ns(4.0), abs=0.1)


@pytest.mark.parametrize("tau_ns", [(2.0, 4.0, 4.0, 6.0), (6.0, 4.0, 4.0, 2.0)])
def test_gap_extremes_in_both_orders(tmp_path, tau_ns):
    figures = mux_figures(tmp_path, tau_ns=tau_ns)
    assert figures["gap_min_ns"] == pytest.approx(turn_on_ns(2.0), abs=0.1)
    assert figures["gap_max_ns"] == pytest.approx(turn_on_ns(6.0), abs=0.1)
