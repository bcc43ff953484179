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
EXCESS = {"input_after_direct": 8e-3, "input_after_crossed": -7e-3, "direct_after_direct": -1.5e-3,
          "direct_after_crossed": -1.1e-3, "crossed_after_direct": 2.5e-3, "crossed_after_crossed": 2.9e-3}


def dc_step(level_mv, chop):
    return GM * level_mv / 1000 * WINDOW_S / C_FARAD


def excess_of(kind, level_mv):
    # level-dependent, so that a mix-up of levels shows
    return EXCESS[kind] * (1 + level_mv / 1000)


# read_edges

def measured_kinds(periods):
    """{(chop, level): kinds} that the sequence measures."""
    kinds = {}
    for index, (level, crossed, chop, measured) in enumerate(periods):
        if measured:
            before = "crossed" if periods[index - 1][1] else "direct"
            own = "crossed" if crossed else "direct"
            kinds.setdefault((chop, level), set()).update({f"input_after_{before}", f"{own}_after_{before}"})
    return kinds


def test_edges_of_the_grid_are_read_back(tmp_path):
    levels = bench.grid_levels()
    periods = bench.sequence(levels)
    write_wave(tmp_path / "period_state.txt", periods, dc_step, excess_of)
    table, _ = bench.read_edges(tmp_path, levels, dc_step)
    measured = measured_kinds(periods)
    for chop in (False, True):
        assert sorted(table[chop]) == sorted(levels)
        for level in levels:
            for kind in measured[(chop, level)]:
                assert table[chop][level][kind] == pytest.approx(excess_of(kind, level), abs=1e-9)
    # the loop takes both references at 0 mV and crosses far more often than not at +120 mV
    assert {"direct_after_crossed", "crossed_after_direct"} <= measured[(False, 0.0)]
    assert {"crossed_after_crossed", "input_after_crossed"} <= measured[(False, 120.0)]
    assert "direct_after_direct" not in measured[(False, 120.0)]


def test_split_levels_deal_the_pairs_forth_and_back_with_zero_first():
    assert bench.split_levels(bench.grid_levels(), 4) == [
        [-200.0, 200.0, 0.0], [-180.0, 180.0, -30.0, 30.0], [-150.0, 150.0, -60.0, 60.0], [-120.0, 120.0, -90.0, 90.0]]
    assert bench.split_levels([-120.0, 120.0, 0.0], 1) == [[-120.0, 120.0, 0.0]]
    # every level once, and the decks within a few periods of each other
    parts = bench.split_levels(bench.grid_levels(), 3)
    assert sorted(level for part in parts for level in part) == sorted(bench.grid_levels())
    lengths = [len(bench.sequence(part)) for part in bench.split_levels(bench.grid_levels(), 4)]
    assert max(lengths) - min(lengths) <= 13 and sum(lengths) < 1.1 * len(bench.sequence(bench.grid_levels()))


@pytest.mark.parametrize("levels, parts", [([-120.0, 120.0, 0.0], 2), ([-120.0, 90.0, 0.0], 1),
                                           ([-120.0, 120.0, 0.0], 0)])
def test_split_levels_without_pairs_or_with_too_many_decks_fail(levels, parts):
    with pytest.raises(ValueError):
        bench.split_levels(levels, parts)


def test_edges_of_split_decks_make_one_table_and_one_swap_line(tmp_path):
    levels = bench.grid_levels()
    parts = bench.split_levels(levels, 4)
    whole = tmp_path / "whole"
    whole.mkdir()
    write_wave(whole / "period_state.txt", bench.sequence(levels), dc_step, excess_of, swap_v=3e-3, swap_share=0.06)
    expected, _ = bench.read_edges(whole, levels, dc_step)
    for part, deck_levels in enumerate(parts):
        write_wave(tmp_path / f"period_state_{part}.txt", bench.sequence(deck_levels), dc_step, excess_of,
                   swap_v=3e-3, swap_share=0.06)
    table, (excess, share) = bench.read_edges(tmp_path, levels, dc_step, parts=4)
    for chop in (False, True):
        assert sorted(table[chop]) == sorted(levels)
        for level in levels:
            for kind in bench.EDGES:
                assert table[chop][level][kind] == pytest.approx(expected[chop][level][kind], abs=1e-9)
    assert excess == pytest.approx(3e-3, abs=1e-7)
    assert share == pytest.approx(0.06, abs=1e-5)
    # a deck missing fails
    (tmp_path / "period_state_2.txt").unlink()
    with pytest.raises(OSError):
        bench.read_edges(tmp_path, levels, dc_step, parts=4)


def test_swap_line_through_points_of_known_excess_and_share():
    points = [(-0.1, 2e-3 + 0.08 * 0.1), (0.05, 2e-3 - 0.08 * 0.05), (0.2, 2e-3 - 0.08 * 0.2)]
    excess, share = bench.fit_swap(points)
    assert excess == pytest.approx(2e-3, abs=1e-12) and share == pytest.approx(0.08, abs=1e-10)
    # the opposite sign of share, and the points in the other order
    excess, share = bench.fit_swap([(state, 1e-3 + 0.03 * state) for state, _ in reversed(points)])
    assert excess == pytest.approx(1e-3, abs=1e-12) and share == pytest.approx(-0.03, abs=1e-10)
    with pytest.raises(ValueError, match="apart"):
        bench.fit_swap([(0.01, 1e-3), (0.04, 2e-3), (0.02, 0.0)])
    with pytest.raises(ValueError):
        bench.fit_swap([(0.1, 1e-3)])


def test_period_decks_write_each_deck_its_own_wave():
    decks = bench.period_decks("header.spice", "cells.spice", 1.8, bench.grid_levels(), parts=4)
    assert [name for name, _ in decks] == [f"periods_{part}.sp" for part in range(4)]
    for part, (_, text) in enumerate(decks):
        assert f"wrdata period_state_{part}.txt v(xadc.intp)" in text
    (name, text), = bench.period_decks("header.spice", "cells.spice", 1.8, [-120.0, 120.0, 0.0])
    assert name == "periods.sp" and "wrdata period_state.txt v(xadc.intp)" in text


def test_a_kind_that_the_loop_does_not_take_is_filled_from_the_same_window_after_the_other_reference(tmp_path):
    levels = bench.grid_levels()
    periods = bench.sequence(levels)
    write_wave(tmp_path / "period_state.txt", periods, dc_step, excess_of)
    table, _ = bench.read_edges(tmp_path, levels, dc_step)
    measured = measured_kinds(periods)
    assert "direct_after_crossed" in measured[(False, 120.0)]
    assert table[False][120.0]["direct_after_direct"] == pytest.approx(excess_of("direct_after_crossed", 120.0),
                                                                       abs=1e-9)
    assert "crossed_after_direct" in measured[(False, -120.0)]
    assert table[False][-120.0]["crossed_after_crossed"] == pytest.approx(excess_of("crossed_after_direct", -120.0),
                                                                          abs=1e-9)


def test_a_reference_that_a_level_never_takes_comes_from_the_levels_around_it():
    # +100 and +200 mV take only the crossed reference: their direct kinds come from the
    # levels that took it, held beyond the last
    periods = [(0.0, False, False, False), (-100.0, False, False, True), (0.0, True, False, True),
               (0.0, False, False, True), (100.0, True, False, True), (200.0, True, False, True)]
    inputs = np.zeros(6)
    references = np.array([0.0, dc_step(200.0, False) + 5e-3, dc_step(-200.0, False) + 1e-3,
                           dc_step(200.0, False) + 3e-3, dc_step(-200.0, False) + 2e-3, dc_step(-200.0, False) + 4e-3])
    table = bench.edge_table(periods, inputs, references, dc_step)
    assert table[False][-100.0]["direct_after_direct"] == pytest.approx(5e-3)
    assert table[False][0.0]["direct_after_crossed"] == pytest.approx(3e-3)
    assert table[False][200.0]["crossed_after_crossed"] == pytest.approx(4e-3)
    assert table[False][200.0]["crossed_after_direct"] == pytest.approx(4e-3)
    assert table[False][100.0]["direct_after_direct"] == pytest.approx(3e-3)
    assert table[False][200.0]["direct_after_crossed"] == pytest.approx(3e-3)
    assert table[True] == {}


def test_edges_of_one_input_with_its_opposite_and_zero(tmp_path):
    levels = [-120.0, 120.0, 0.0]
    write_wave(tmp_path / "period_state.txt", bench.sequence(levels), dc_step, excess_of)
    table, _ = bench.read_edges(tmp_path, levels, dc_step)
    assert table[True][120.0]["input_after_crossed"] == pytest.approx(-7e-3 * 1.12, abs=1e-9)
    assert table[True][120.0]["crossed_after_crossed"] == pytest.approx(2.9e-3 * 1.12, abs=1e-9)
    assert table[True][-120.0]["direct_after_direct"] == pytest.approx(-1.5e-3 * 0.88, abs=1e-9)


def test_edges_against_a_wrong_dc_curve_differ_by_it(tmp_path):
    # a DC curve twice too steep takes one more DC window off every edge
    levels = [-120.0, 120.0, 0.0]
    write_wave(tmp_path / "period_state.txt", bench.sequence(levels), dc_step, excess_of)
    table, _ = bench.read_edges(tmp_path, levels, lambda level, chop: 2 * dc_step(level, chop))
    assert table[False][120.0]["input_after_crossed"] == pytest.approx(-7e-3 * 1.12 - dc_step(120.0, False), abs=1e-9)
    dc = bench.window_dc_step([-0.2, 0.2], [-1e-6, 1e-6], [-2e-6, 2e-6], 2e-12)
    assert dc(100.0, False) == pytest.approx(0.5e-6 * 0.5e-6 / 2e-12)
    assert dc(100.0, True) == pytest.approx(1e-6 * 0.5e-6 / 2e-12)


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


def test_edge_table_without_a_reference_at_any_level_fails():
    periods = [(0.0, False, False, False), (0.0, True, False, False), (120.0, True, False, True)]
    with pytest.raises(ValueError, match="edge"):
        bench.edge_table(periods, np.zeros(3), np.zeros(3), dc_step)


# sequence and controls

def nominal_states(periods):
    """The nominal state before each period."""
    steps = [bench.NOMINAL_K * (level / 1000 + (-0.2 if crossed else 0.2)) for level, crossed, _, _ in periods]
    return np.concatenate([[0.0], np.cumsum(steps)[:-1]])


@pytest.mark.parametrize("level", [-180.0, -120.0, -30.0, 0.0, 30.0, 120.0, 180.0])
def test_each_group_takes_the_rarer_reference_first_and_follows_the_loop(level):
    periods = bench.sequence([level])
    states = nominal_states(periods)
    group = bench.GROUP_PERIODS
    for chop in (False, True):
        indices = [index for index, period in enumerate(periods) if period[2] == chop and period[0] == level
                   and period[3]]
        assert len(indices) == group - 1
        # the run-in at the same level, unmeasured, before the measured periods
        run_in = indices[0] - 1
        assert periods[run_in][0] == level and not periods[run_in][3]
        # every period of the group, run-in included, takes the loop's reference
        for index in [run_in] + indices:
            assert periods[index][1] == (states[index] + bench.NOMINAL_K * level / 1000 > 0)
        # the first measured period takes the rarer reference, the run-in the common one
        common = level >= 0
        assert periods[run_in][1] == common and periods[indices[0]][1] != common
        assert periods[indices[1]][1] == common


def test_steering_periods_stay_within_the_input_range_and_the_state_stays_small():
    periods = bench.sequence(bench.grid_levels())
    assert all(abs(level) <= 200.0 + 1e-6 for level, _, _, _ in periods)
    assert np.max(np.abs(nominal_states(periods))) < 2 * bench.NOMINAL_K * 0.2
    measured = [period for period in periods if period[3]]
    assert len(measured) == 2 * len(bench.grid_levels()) * (bench.GROUP_PERIODS - 1)


def test_the_two_swaps_open_at_0_mv_at_states_a_reference_step_apart():
    for levels in ([-120.0, 120.0, 0.0], bench.grid_levels(), [0.0]):
        periods = bench.sequence(levels)
        swaps = bench.swap_indices(periods)
        assert len(swaps) == 2 and all(periods[index][0] == 0.0 for index in swaps)
        states = np.cumsum([bench.NOMINAL_K * (level / 1000 + (-0.2 if crossed else 0.2))
                            for level, crossed, _, _ in periods])
        assert abs(states[swaps[1] - 1] - states[swaps[0] - 1]) > 0.5 * bench.NOMINAL_K * 0.2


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
    # chop high from the first swap, low for one period before the second
    swap, second = bench.swap_indices(periods)
    assert level_at("vchop_q", first + (swap - 0.5) * 1e-6) == 0.0
    assert level_at("vchop_q", first + (swap + 0.5) * 1e-6) == 1.8
    assert level_at("vchop_q", first + (second - 0.5) * 1e-6) == 0.0
    assert level_at("vchop_q", first + (second + 0.5) * 1e-6) == 1.8
    assert end == pytest.approx(first + len(periods) * 1e-6)
    # dem low before the first period, then high in every odd period, low after the last
    assert level_at("vdem_q", first - 0.5e-6) == 0.0
    assert [level_at("vdem_q", first + (index + 0.5) * 1e-6) for index in range(4)] == [0.0, 1.8, 0.0, 1.8]
    assert level_at("vdem_q", end + 0.5e-6) == 0.0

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
    table = {False: {120.0: {kind: (0.0 if kind.startswith("input") else q) for kind in bench.EDGES}}}
    code_step = 2 * dc_step(200.0, False)
    assert bench.fraction_error_lsb(table, dc_step, 120.0, False) == pytest.approx(64 * q / code_step, rel=1e-9)
    for kind in ("crossed_after_direct", "crossed_after_crossed"):
        table[False][120.0][kind] = -q
    # -q on the crossed reference shrinks the code step instead
    expected = 64 * ((dc_step(120.0, False) + dc_step(200.0, False) + q) / (code_step + 2 * q) - 0.8)
    assert bench.fraction_error_lsb(table, dc_step, 120.0, False) == pytest.approx(expected, rel=1e-9)


def test_fraction_error_weighs_each_kind_by_the_loop():
    # at +120 mV the loop crosses 80 % of the periods, 60 % of them after a crossed one
    shares = bench.loop_shares(120.0)
    assert shares[(True, True)] == pytest.approx(0.6, abs=0.01)
    assert shares[(False, True)] == pytest.approx(0.2, abs=0.01)
    assert shares[(True, False)] == pytest.approx(0.2, abs=0.01)
    assert shares[(False, False)] == pytest.approx(0.0, abs=0.01)
    q = 1e-3
    table = {False: {120.0: {kind: 0.0 for kind in bench.EDGES}}}
    table[False][120.0]["input_after_crossed"] = q
    code_step = 2 * dc_step(200.0, False)
    assert bench.fraction_error_lsb(table, dc_step, 120.0, False) == pytest.approx(64 * 0.8 * q / code_step, rel=0.02)


@pytest.mark.parametrize("levels", [[-120.0, 120.0, 0.0], [0.0]])
def test_swap_terms_are_read_from_the_two_swaps(tmp_path, levels):
    periods = bench.sequence(levels)
    write_wave(tmp_path / "period_state.txt", periods, dc_step, excess_of, swap_v=4e-3, swap_share=0.08)
    _, (excess, share) = bench.read_edges(tmp_path, levels, dc_step)
    assert excess == pytest.approx(4e-3, abs=1e-7)
    assert share == pytest.approx(0.08, abs=1e-5)
    write_wave(tmp_path / "period_state.txt", periods, dc_step, excess_of, swap_v=-2e-3, swap_share=-0.03)
    _, (excess, share) = bench.read_edges(tmp_path, levels, dc_step)
    assert excess == pytest.approx(-2e-3, abs=1e-7)
    assert share == pytest.approx(-0.03, abs=1e-5)


def test_swaps_that_are_not_two_or_not_at_zero_fail():
    periods = bench.sequence([0.0])
    steps = np.zeros(len(periods))
    table = {True: {0.0: {kind: 0.0 for kind in bench.EDGES}}}
    with pytest.raises(ValueError, match="swap"):
        bench.swap_terms(periods[:-2], steps, steps, dc_step, table)
    moved = list(periods)
    index = bench.swap_indices(periods)[1]
    moved[index] = (30.0,) + moved[index][1:]
    with pytest.raises(ValueError, match="swap"):
        bench.swap_terms(moved, steps, steps, dc_step, table)
    # two swaps at the same state give no slope
    with pytest.raises(ValueError, match="apart"):
        bench.swap_terms(periods, steps, steps, dc_step, table)
