"""The dem leak bench's measurements on an ideal core with a known Rout and offset."""
import pytest

from decks import ROOT, run_bench

IDEAL_CORE = ROOT / "tests/cases/ideal_core.spice"
STATES_MV = (-400, -200, 0, 200, 400)


def leak_figures(folder, r_side=1e9, offset=0.0, edits=()):
    params = {"g_diff": 3e-6, "cubic": 0.0, "square": 0.0, "offset": offset, "r_side": r_side}
    return run_bench("dem_leak", folder, params, edits=edits, cells=IDEAL_CORE, kit=True)


def test_resistor_gives_its_time_constant(tmp_path):
    figures = leak_figures(tmp_path, r_side=1e9)
    for index, state in enumerate(STATES_MV):
        assert figures[f"state_mv_{index}"] == pytest.approx(state, abs=2)
        # half the state over 1 Gohm a side; C is the bench's own MIM units, a little
        # over the stand-in's 2 pF
        assert figures[f"leak_na_{index}"] == pytest.approx(-state / 2000, rel=0.03, abs=1e-4)
    for index in (0, 1, 3, 4):
        assert figures[f"rout_c_us_{index}"] == pytest.approx(2000, rel=0.01)
    assert "rout_c_us_2" not in figures


def test_smaller_resistor_leaks_more(tmp_path):
    figures = leak_figures(tmp_path, r_side=2.5e8)
    assert figures["rout_c_us_4"] == pytest.approx(500, rel=0.01)
    assert figures["leak_na_0"] == pytest.approx(0.8, rel=0.03)


def test_offset_drifts_the_zero_state_up(tmp_path):
    # 2 mV at 1.5 uS a side charges intp with 3 nA and intn with -3 nA
    figures = leak_figures(tmp_path, offset=0.002)
    assert figures["leak_na_2"] == pytest.approx(3.0, rel=0.03)
    assert figures["rout_c_us_0"] > 0 > figures["rout_c_us_4"]


def test_short_run_fails(tmp_path):
    with pytest.raises(RuntimeError):
        leak_figures(tmp_path, edits=(("tran 1n 12.6u 0 2n", "tran 1n 10u 0 2n"),))
