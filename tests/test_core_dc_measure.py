"""The core DC bench's measurements on an ideal core with known Gm, linearity, offset and Rout."""
import numpy as np
import pytest

from decks import ROOT, run_bench

IDEAL_CORE = ROOT / "tests/cases/ideal_core.spice"


def core_figures(folder, g_diff=3e-6, cubic=0.0, square=0.0, offset=0.0, r_side=1e9):
    params = {"g_diff": g_diff, "cubic": cubic, "square": square, "offset": offset, "r_side": r_side}
    return run_bench("core_dc", folder, params, cells=IDEAL_CORE, kit=True)


def linearity_pct(cubic=0.0, square=0.0, step=0.005, odd=False):
    volts = np.arange(-0.2, 0.2 + step / 2, step)
    current = volts + (0 if odd else square) * volts**2 - cubic * volts**3
    full = 0.2 + (0 if odd else square) * 0.2**2 - cubic * 0.2**3
    return 100 * np.max(np.abs(current / full - volts / 0.2))


def test_linear_core(tmp_path):
    figures = core_figures(tmp_path)
    assert figures["gm_us"] == pytest.approx(3.0, rel=0.001)
    assert figures["k"] == pytest.approx(0.75, rel=0.01)
    assert figures["gm_lin_pct"] < 0.01
    assert figures["gm_odd_lin_pct"] < 0.01
    assert abs(figures["vnull_mv"]) < 0.01
    assert figures["vocm_v"] == pytest.approx(0.85, abs=0.001)
    # Rout times the measured capacitance of one side
    assert figures["rout_c_us"] == pytest.approx(1e9 * figures["cside_pf"] * 1e-12 * 1e6, rel=0.01)
    assert figures["rout_c_min_us"] == pytest.approx(figures["rout_c_us"], rel=0.01)


def test_compressive_core(tmp_path):
    figures = core_figures(tmp_path, cubic=0.5)
    assert figures["gm_us"] == pytest.approx(3.0 * (1 - 0.5 * 0.04), rel=0.001)
    assert figures["gm_lin_pct"] == pytest.approx(linearity_pct(0.5), rel=0.02)
    assert linearity_pct(0.5) > 0.5
    # a cubic term is odd, so both figures agree
    assert figures["gm_odd_lin_pct"] == pytest.approx(linearity_pct(0.5, odd=True), rel=0.02)


def test_offset_gives_null_input_of_opposite_sign(tmp_path):
    figures = core_figures(tmp_path, offset=0.002, r_side=5e8)
    assert figures["vnull_mv"] == pytest.approx(-2.0, abs=0.01)
    assert figures["rout_c_us"] == pytest.approx(5e8 * figures["cside_pf"] * 1e-12 * 1e6, rel=0.01)


@pytest.mark.parametrize("square", [0.5, -0.5])
def test_even_order_worst_on_either_side(tmp_path, square):
    # the worst deviation sits at the negative end, and is larger for a negative term
    figures = core_figures(tmp_path, square=square)
    assert figures["gm_lin_pct"] == pytest.approx(linearity_pct(square=square), rel=0.01)
    assert linearity_pct(square=-0.5) > linearity_pct(square=0.5) * 1.1
    # the odd part leaves out a square term
    assert figures["gm_odd_lin_pct"] < 0.01


def test_odd_part_keeps_the_cubic_beside_a_square(tmp_path):
    figures = core_figures(tmp_path, cubic=0.5, square=0.5)
    assert figures["gm_odd_lin_pct"] == pytest.approx(linearity_pct(0.5, odd=True), rel=0.02)
    assert figures["gm_lin_pct"] > figures["gm_odd_lin_pct"] * 1.5
