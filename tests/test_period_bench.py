"""Known answers of the period bench's measurements on typed-in waveforms and logs."""
import importlib.util
import sys

import numpy as np
import pytest

from decks import ROOT
from period_wave import write_wave

sys.path.append(str(ROOT / "benches"))
_spec = importlib.util.spec_from_file_location("period_bench", ROOT / "benches/period.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

GM = 3e-6
C_FARAD = 2.5e-12
WINDOW_S = 0.5e-6
VID = np.linspace(-0.25, 0.25, 51)

# excess of each edge kind (V), unequal so that a swap of kinds or signs shows
EXCESS = {"input_after_direct": 8e-3, "input_after_crossed": -7e-3, "direct": -1.5e-3, "crossed": 2.5e-3}


def dc_step(level_mv, chop):
    return GM * level_mv / 1000 * WINDOW_S / C_FARAD


def excess_of(kind, level_mv):
    # level-dependent, so that a mix-up of levels shows
    return EXCESS[kind] * (1 + level_mv / 1000)


# read_edges

def test_edges_of_the_grid_are_read_back(tmp_path):
    levels = bench.grid_levels()
    write_wave(tmp_path / "period_state.txt", bench.sequence(levels), dc_step, excess_of)
    table, _ = bench.read_edges(tmp_path, levels, dc_step)
    for chop in (False, True):
        assert sorted(table[chop]) == sorted(levels)
        for level in levels:
            for kind in bench.EDGES:
                assert table[chop][level][kind] == pytest.approx(excess_of(kind, level), abs=1e-9)


def test_edges_of_one_input_with_its_opposite_and_zero(tmp_path):
    levels = [-120.0, 120.0, 0.0]
    write_wave(tmp_path / "period_state.txt", bench.sequence(levels), dc_step, excess_of)
    table, _ = bench.read_edges(tmp_path, levels, dc_step)
    assert table[True][120.0]["input_after_direct"] == pytest.approx(8e-3 * 1.12, abs=1e-9)
    assert table[True][-120.0]["crossed"] == pytest.approx(2.5e-3 * 0.88, abs=1e-9)


def test_edges_against_a_wrong_dc_curve_differ_by_it(tmp_path):
    # a DC curve twice too steep takes one more DC window off every edge
    levels = [-120.0, 120.0, 0.0]
    write_wave(tmp_path / "period_state.txt", bench.sequence(levels), dc_step, excess_of)
    table, _ = bench.read_edges(tmp_path, levels, lambda level, chop: 2 * dc_step(level, chop))
    assert table[False][120.0]["input_after_direct"] == pytest.approx(8e-3 * 1.12 - dc_step(120.0, False), abs=1e-9)


def test_periods_off_their_edges_fail(tmp_path):
    levels = [-120.0, 120.0, 0.0]
    write_wave(tmp_path / "period_state.txt", bench.sequence(levels), dc_step, excess_of, shift_s=125e-9)
    with pytest.raises(ValueError, match="period edges"):
        bench.read_edges(tmp_path, levels, dc_step)


def test_missing_or_garbled_wave_fails(tmp_path):
    with pytest.raises(OSError):
        bench.read_edges(tmp_path, [120.0], dc_step)
    (tmp_path / "period_state.txt").write_text("0 1 2 3\n")
    with pytest.raises(ValueError):
        bench.read_edges(tmp_path, [120.0], dc_step)


def test_a_short_run_fails(tmp_path):
    levels = [-120.0, 120.0, 0.0]
    write_wave(tmp_path / "period_state.txt", bench.sequence(levels)[:-3], dc_step, excess_of)
    with pytest.raises(ValueError):
        bench.read_edges(tmp_path, levels, dc_step)


def test_edge_table_without_both_references_fails():
    periods = [(0.0, False, False, False), (0.0, True, False, False), (120.0, False, False, True)]
    with pytest.raises(ValueError, match="edges"):
        bench.edge_table(periods, np.zeros(3), np.zeros(3), dc_step)


# sequence and controls

def test_sequence_opens_each_chop_state_with_a_dummy_pair():
    periods = bench.sequence([-30.0, 30.0])
    assert len(periods) == 12
    assert [period[3] for period in periods[:2]] == [False, False]
    assert [period[2] for period in periods] == [False] * 6 + [True] * 6
    # direct then crossed for every level
    assert [period[1] for period in periods] == [False, True] * 6


def test_grid_levels_come_in_pairs_with_zero_last():
    levels = bench.grid_levels((200, 30))
    assert levels == [-200, 200, -30, 30, 0]


def test_controls_follow_the_controller_sequence():
    periods = bench.sequence([120.0])
    controls, input_p, input_n, end = bench.control_sources(periods, 1.8)
    sources = {line.split()[0]: line for line in controls.splitlines() if line.startswith("v")}

    def level_at(name, time):
        values = [float(value) for value in sources[name].split("pwl(")[1].rstrip(")").split()]
        return float(np.interp(time, values[0::2], values[1::2]))

    first = bench.FIRST_PERIOD_S
    assert level_at("vpd_q", 0.1e-6) == 1.8 and level_at("vpd_q", 1e-6) == 0.0
    assert level_at("vint_reset_q", first - 0.5e-6) == 1.8 and level_at("vint_reset_q", first + 0.2e-6) == 0.0
    assert level_at("vsel_in_q", first + 0.2e-6) == 1.8 and level_at("vsel_in_q", first + 0.7e-6) == 0.0
    assert level_at("vstrobe_q", first + 0.43e-6) == 1.8 and level_at("vstrobe_q", first + 0.3e-6) == 0.0
    # period 1 crosses the reference, period 0 does not
    assert level_at("vsel_refd_q", first + 0.7e-6) == 1.8 and level_at("vsel_refx_q", first + 0.7e-6) == 0.0
    assert level_at("vsel_refx_q", first + 1.7e-6) == 1.8 and level_at("vsel_refd_q", first + 1.7e-6) == 0.0
    # chop high from the second half
    half = len(periods) // 2
    assert level_at("vchop_q", first + (half - 0.5) * 1e-6) == 0.0
    assert level_at("vchop_q", first + (half + 0.5) * 1e-6) == 1.8
    assert end == pytest.approx(first + len(periods) * 1e-6)

    # the input of a measured period at +120 mV differentially
    values = [float(value) for value in input_p.split()]
    times, levels = values[0::2], values[1::2]
    assert np.interp(first + 2.2e-6, times, levels) == pytest.approx(0.46)
    values = [float(value) for value in input_n.split()]
    assert np.interp(first + 2.2e-6, values[0::2], values[1::2]) == pytest.approx(0.34)


# DC currents and the step

def test_dc_currents_are_twice_the_state_source_current():
    log = "\n".join([f"dc_current_{index} = {value}" for index, value in enumerate([1e-7, -2e-7])] * 2)
    low, high = bench.read_dc_currents(log, 2)
    assert list(low) == [2e-7, -4e-7] and list(high) == [2e-7, -4e-7]


@pytest.mark.parametrize("log, count", [
    ("dc_current_0 = 1e-7\n", 1),
    ("dc_current_0 = 1e-7\ndc_current_1 = 1e-7\n", 1),
    ("dc_current_1 = 1e-7\ndc_current_0 = 1e-7\ndc_current_1 = 1e-7\ndc_current_0 = 1e-7\n", 2),
    ("dc_current_0 = garbled\ndc_current_0 = 1e-7\n", 1),
])
def test_dc_currents_missing_garbled_or_out_of_order_fail(log, count):
    with pytest.raises(ValueError):
        bench.read_dc_currents(log, count)


def test_step_capacitance_of_a_known_step():
    log = "step_start = 0\nstep_end = 0.12\n"
    assert bench.step_capacitance(log, 0.6e-6) == pytest.approx(0.6e-6 * 500e-9 / 0.12)


@pytest.mark.parametrize("log", ["step_start = 0\nstep_end = -0.12\n", "step_start = 0\n",
                                 "step_start = 0\nstep_end = 0.1\nstep_end = 0.1\n"])
def test_step_down_or_missing_fails(log):
    with pytest.raises(ValueError):
        bench.step_capacitance(log, 0.6e-6)


def test_window_dc_step_interpolates_each_chop_state():
    dc = bench.window_dc_step([-0.2, 0.2], [-1e-6, 1e-6], [-2e-6, 2e-6], 2e-12)
    assert dc(100.0, False) == pytest.approx(0.5e-6 * 0.5e-6 / 2e-12)
    assert dc(100.0, True) == pytest.approx(1e-6 * 0.5e-6 / 2e-12)


# fraction_error_lsb

def test_fraction_error_is_zero_without_edges():
    table = {False: {120.0: {kind: 0.0 for kind in bench.EDGES}}}
    assert bench.fraction_error_lsb(table, dc_step, 120.0, False) == pytest.approx(0.0, abs=1e-12)


def test_fraction_error_of_an_extra_charge_on_every_reference_window():
    # q on both references adds q to every period: N q / (2 K Vref) LSB
    q = 1e-3
    table = {False: {120.0: {"input_after_direct": 0.0, "input_after_crossed": 0.0, "direct": q, "crossed": q}}}
    code_step = 2 * dc_step(200.0, False)
    assert bench.fraction_error_lsb(table, dc_step, 120.0, False) == pytest.approx(64 * q / code_step, rel=1e-9)
    table[False][120.0]["crossed"] = -q
    # -q on the crossed reference shrinks the code step instead
    expected = 64 * ((dc_step(120.0, False) + dc_step(200.0, False) + q) / (code_step + 2 * q) - 0.8)
    assert bench.fraction_error_lsb(table, dc_step, 120.0, False) == pytest.approx(expected, rel=1e-9)


def test_swap_excess_is_the_first_window_after_the_swap(tmp_path):
    levels = [-120.0, 120.0, 0.0]
    periods = bench.sequence(levels)
    write_wave(tmp_path / "period_state.txt", periods, dc_step, excess_of, swap_v=4e-3)
    _, swap = bench.read_edges(tmp_path, levels, dc_step)
    assert swap == pytest.approx(4e-3, abs=1e-9)


def test_swap_after_anything_but_zero_and_the_crossed_reference_fails():
    periods = bench.sequence([0.0, 120.0])
    with pytest.raises(ValueError, match="swap"):
        bench.swap_excess(periods, np.zeros(len(periods)), dc_step)
