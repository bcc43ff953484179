"""The dem leak bench's measurements on an ideal core with a known Rout and offset."""
import pytest

from decks import ROOT, run_bench

IDEAL_CORE = ROOT / "tests/cases/ideal_core.spice"
STATES_MV = {1: -500, 2: -400, 3: -200, 4: 200, 5: 400, 6: 500}


def leak_figures(folder, r_side=1e9, offset=0.0, edits=()):
    params = {"g_diff": 3e-6, "cubic": 0.0, "square": 0.0, "offset": offset, "r_side": r_side}
    return run_bench("dem_leak", folder, params, edits=edits, cells=IDEAL_CORE, kit=True)


def test_resistor_gives_its_time_constant(tmp_path):
    figures = leak_figures(tmp_path, r_side=1e9)
    assert abs(figures["offset_leak_na"]) < 1e-4
    for index, state in STATES_MV.items():
        assert figures[f"state_mv_{index}"] == pytest.approx(state, abs=2)
        # half the state over 1 Gohm a side; C is the bench's own MIM units, a little
        # over the stand-in's 2 pF
        assert figures[f"leak_na_{index}"] == pytest.approx(-state / 2000, rel=0.03)
        assert figures[f"rout_c_us_{index}"] == pytest.approx(2000, rel=0.01)
    assert figures["rout_c_min_us"] == pytest.approx(2000, rel=0.01)


def test_smaller_resistor_leaks_more(tmp_path):
    figures = leak_figures(tmp_path, r_side=2.5e8)
    assert figures["rout_c_us_5"] == pytest.approx(500, rel=0.01)
    assert figures["leak_na_2"] == pytest.approx(0.8, rel=0.03)


@pytest.mark.parametrize("offset", [0.002, -0.002])
def test_offset_is_read_apart_from_the_leak(tmp_path, offset):
    # 2 mV at 1.5 uS a side charges intp with 3 nA and intn with -3 nA
    figures = leak_figures(tmp_path, offset=offset)
    assert figures["offset_leak_na"] == pytest.approx(1500 * offset, rel=0.03)
    for index in STATES_MV:
        assert figures[f"rout_c_us_{index}"] == pytest.approx(2000, rel=0.02)


def test_lowest_time_constant_on_either_side(tmp_path):
    # a square term leaks more on one side of zero than on the other
    for square, worst in ((0.5, 6), (-0.5, 1)):
        figures = leak_figures(tmp_path, r_side=1e9, edits=((
            "vstate intp mid dc 0", "vstate intp mid dc 0\n"
            f"gsquare intp intn value = {{{square}*1e-9*v(intp, intn)*v(intp, intn)}}"),))
        lowest = min(figures[f"rout_c_us_{index}"] for index in STATES_MV)
        assert figures["rout_c_min_us"] == pytest.approx(lowest, rel=1e-4)
        assert figures["rout_c_min_us"] == pytest.approx(figures[f"rout_c_us_{worst}"], rel=1e-4)
        assert figures["rout_c_min_us"] < 1900


def test_short_run_fails(tmp_path):
    with pytest.raises(RuntimeError):
        leak_figures(tmp_path, edits=(("tran 1n 12.6u 0 2n", "tran 1n 10u 0 2n"),))
