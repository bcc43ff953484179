"""The dem overlap bench's measurement on ideal drivers with known delays of the late copy."""
import pytest

from decks import ROOT, run_bench
from test_mux_measure import turn_on_ns

IDEAL_DEM = ROOT / "tests/cases/ideal_dem_core.spice"


def overlap_figures(folder, tau_rise_ns, tau_fall_ns):
    params = {"tau_rise": f"{tau_rise_ns}n", "tau_fall": f"{tau_fall_ns}n"}
    return run_bench("dem_overlap", folder, params, cells=IDEAL_DEM, kit=True)


@pytest.mark.parametrize("tau_rise, tau_fall", [(1.0, 3.0), (3.0, 1.0)])
def test_overlap_of_each_edge_and_the_extremes(tmp_path, tau_rise, tau_fall):
    figures = overlap_figures(tmp_path, tau_rise, tau_fall)
    # dem rising closes the crossed switches at once and opens the straight ones late
    for side in ("sink", "source"):
        assert figures[f"{side}_rise_ns"] == pytest.approx(turn_on_ns(tau_rise), abs=0.1)
        assert figures[f"{side}_fall_ns"] == pytest.approx(turn_on_ns(tau_fall), abs=0.1)
    assert figures["overlap_min_ns"] == pytest.approx(turn_on_ns(1.0), abs=0.1)
    assert figures["overlap_max_ns"] == pytest.approx(turn_on_ns(3.0), abs=0.1)


def test_missing_drivers_fail(tmp_path):
    with pytest.raises(RuntimeError):
        run_bench("dem_overlap", tmp_path, {"tau_rise": "1n", "tau_fall": "1n"},
                  cells=ROOT / "tests/cases/ideal_core.spice", kit=True)
