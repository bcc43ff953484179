"""Known answers of the model bench's measurements on typed-in sweeps and logs."""
import importlib.util
import math
import sys

import numpy as np
import pytest

from decks import ROOT
from period_wave import write_wave

sys.path.append(str(ROOT / "benches"))
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

GM = 3e-6
VID = np.round(np.arange(-25, 26) * 0.01, 10)
STATE = np.round(np.arange(-50, 51) * 0.02, 10)
OFFSET_CURRENT = 10e-9
STEP_START = 1.0e-4
STEP_END = 0.1301
COMPARATOR_FREQ = np.geomspace(1e3, 1e10, 71)
OTA_FREQ = np.geomspace(1, 1e8, 81)


def write_wrdata(path, sweep, *vectors):
    """Rows as wrdata writes them: the sweep value ahead of every vector."""
    lines = []
    for index, x in enumerate(sweep):
        lines.append(" ".join(f"{x: .10e} {vector[index]: .10e}" for vector in vectors) + " ")
    path.write_text("\n".join(lines) + "\n")


# block_decks

def test_block_decks():
    low, high, step = bench.block_decks("header.spice", "cells.spice")
    for deck in (low, high, step):
        assert '.include "header.spice"\n.include "cells.spice"\n' in deck
        assert "\nxadc vdd 0 vinp vinn " in deck
        assert "set num_threads=1\n" in deck
        for field in ("{title}", "{vdiff_pwl}", "{clamp}", "{state_pwl}", "{analyses}", "{noise}"):
            assert field not in deck
    assert low.startswith("Monitor ADC model bench: block ramps, chop low\n")
    assert high.startswith("Monitor ADC model bench: block ramps, chop high\n")
    plan = bench.ramp_plan(0.25, 1.0)
    for deck, name in ((low, "low"), (high, "high")):
        assert f"tran 5e-06 {plan['stop']:.9g} 0 5e-06\n" in deck
        assert "vdiff vd 0 dc 0 ac 1 pwl(0 0 0.00026 -0.26 0.00078 0.26 0.0013 -0.26 0.00156 0)\n" in deck
        assert "vstate xadc.intp xadc.intn dc 0 ac 0 pwl(0 0 0.00156 0 0.002085 -1.05 " in deck
        assert f"wrdata ramps_{name}.txt v(vd) v(xadc.intp,xadc.intn) idiff preamp\n" in deck
    assert "alterparam chop_state = 1\nreset\n" not in low
    assert high.index("alterparam chop_state = 1\nreset\n") < high.index("tran ")
    assert "\nnoise v(isense) vdiff " in low and "\nnoise " not in high
    assert low.index("tran ") < low.index("\nnoise ")
    assert step.startswith("Monitor ADC model bench: integrator step\n")
    assert "vdiff vd 0 dc 0 ac 1 pwl(0 0 2u 0 2.001u 0.2)\n" in step
    assert "sclamp mid xadc.intn clamp 0 clamp_switch\n" in step and "tran 1n 3u\n" in step


def test_agreement_decks_ramp_past_the_references_and_the_state_it_reaches():
    low, high, _ = bench.block_decks("header.spice", "cells.spice", vin_mv="120")
    for deck in (low, high):
        assert "pwl(0 0 0.00021 -0.21 0.00063 0.21 0.00105 -0.21 0.00126 0)\n" in deck
        assert "pwl(0 0 0.00126 0 0.001585 -0.65 " in deck
        assert "\nnoise " not in deck
    with pytest.raises(ValueError):
        bench.block_decks("header.spice", "cells.spice", vin_mv="200")


def test_sweep_grids():
    vid, vin, state = bench.sweep_grids()
    np.testing.assert_allclose(vid, np.arange(-25, 26) * 0.01, atol=1e-12)
    np.testing.assert_allclose(state, np.arange(-20, 21) * 0.05, atol=1e-12)
    assert vin is None
    vid, vin, state = bench.sweep_grids("120")
    np.testing.assert_allclose(vid, [-0.2, -0.1, 0.0, 0.1, 0.2], atol=1e-12)
    np.testing.assert_allclose(state, np.arange(-6, 7) * 0.1, atol=1e-12)
    assert vin == pytest.approx(0.12)
    assert bench.sweep_grids("-100")[1] is None


def write_ramps(path, plan, current, preamp, capacitance=1e-12, swap_legs=False, cut=0):
    """A ramp waveform as the deck writes it, with current(v_in, state) plus the
    capacitive current capacitance * d(state + v_in)/dt, on 1 us time points."""
    time = np.linspace(0.0, plan["stop"], int(round(plan["stop"] / 1e-6)) + 1)
    vd = np.interp(time, *zip(*plan["vdiff"]))
    held = np.interp(time, *zip(*plan["state"]))
    if swap_legs:
        vd = -vd
    idiff = current(vd, held) + capacitance * np.gradient(vd + held, time)
    rows = [" ".join(f"{x: .12e} {y: .12e}" for y in (a, b, c, d))
            for x, a, b, c, d in zip(time, vd, held, idiff, preamp(held))]
    path.write_text("\n".join(rows[:len(rows) - cut]) + "\n")


def test_ramp_curves_cancel_the_capacitive_current(tmp_path):
    plan = bench.ramp_plan(0.25, 1.0)

    def current(vin, state):
        return 3e-6 * vin + 1e-6 * vin ** 3 - state / 500e6 + 2e-9

    write_ramps(tmp_path / "ramps_low.txt", plan, current, lambda s: -0.7 * (s - 0.01))
    bench.ramp_curves(tmp_path, "low")
    vid, (i_low,) = bench.read_columns(tmp_path / "iv_low.txt", 1)
    np.testing.assert_allclose(vid, bench.sweep_grids()[0], atol=1e-12)
    # without the mean, 1 pF at 1 V/ms would add 1 nA
    np.testing.assert_allclose(i_low, current(vid, 0.0), atol=2e-12)
    state, (out, preamp) = bench.read_columns(tmp_path / "state_low.txt", 2)
    np.testing.assert_allclose(out, current(0.0, state), atol=5e-12)
    np.testing.assert_allclose(preamp, -0.7 * (state - 0.01), atol=1e-9)


def test_ramp_curves_of_an_agreement_run_take_the_input_apart(tmp_path):
    plan = bench.ramp_plan(0.2, 0.6)
    write_ramps(tmp_path / "ramps_high.txt", plan, lambda v, s: -2e-6 * v - s / 300e6, lambda s: s)
    bench.ramp_curves(tmp_path, "high", vin_mv="-130")
    at, (value,) = bench.read_columns(tmp_path / "iv_high_input.txt", 1, least=1)
    assert at[0] == pytest.approx(-0.13) and value[0] == pytest.approx(2.6e-7, abs=2e-12)
    _, columns = bench.read_columns(tmp_path / "state_high.txt", 1)
    assert len(columns) == 1


@pytest.mark.parametrize("fault", ["swapped", "short", "missing", "garbled"])
def test_ramp_curves_faults_fail(tmp_path, fault):
    plan = bench.ramp_plan(0.25, 1.0)
    path = tmp_path / "ramps_low.txt"
    write_ramps(path, plan, lambda v, s: 3e-6 * v, lambda s: s, swap_legs=fault == "swapped",
                cut=500 if fault == "short" else 0)
    if fault == "missing":
        path.unlink()
    if fault == "garbled":
        path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises((ValueError, OSError)):
        bench.ramp_curves(tmp_path, "low")


# sampled_noise and check_spectrum

def test_sampled_noise_of_a_flat_density():
    output = np.full(COMPARATOR_FREQ.size, 4e-7)
    band = COMPARATOR_FREQ[-1] - COMPARATOR_FREQ[0]
    rms = bench.sampled_noise(COMPARATOR_FREQ, output, output)
    assert rms == pytest.approx(4e-7 * math.sqrt(band), rel=1e-9)


def test_sampled_noise_divides_by_the_gain():
    output = np.full(COMPARATOR_FREQ.size, 4e-7)
    band = COMPARATOR_FREQ[-1] - COMPARATOR_FREQ[0]
    rms = bench.sampled_noise(COMPARATOR_FREQ, output, output / 2)
    assert rms == pytest.approx(2e-7 * math.sqrt(band), rel=1e-9)


def test_sampled_noise_takes_the_gain_at_the_lowest_frequency():
    # the input-referred density rises where the gain falls, which must not change the gain
    output = np.full(COMPARATOR_FREQ.size, 4e-7)
    input_density = output / 4 * (1 + (COMPARATOR_FREQ - COMPARATOR_FREQ[0]) / 1e6)
    band = COMPARATOR_FREQ[-1] - COMPARATOR_FREQ[0]
    rms = bench.sampled_noise(COMPARATOR_FREQ, output, input_density)
    assert rms == pytest.approx(1e-7 * math.sqrt(band), rel=1e-9)


@pytest.mark.parametrize("fault", ["unordered", "short", "zero", "nan"])
def test_spectrum_faults_fail(fault):
    freq = COMPARATOR_FREQ.copy()
    density = np.full(freq.size, 4e-7)
    if fault == "unordered":
        freq[[10, 11]] = freq[[11, 10]]
    elif fault == "short":
        freq, density = freq[:3], density[:3]
    elif fault == "zero":
        density[5] = 0
    else:
        density[5] = np.nan
    with pytest.raises(ValueError):
        bench.sampled_noise(freq, density, density)


# integrating_capacitance

def test_integrating_capacitance_known_numbers():
    assert bench.integrating_capacitance(0.6e-6, 0.12) == pytest.approx(2.5e-12, rel=1e-12, abs=0)
    assert bench.integrating_capacitance(0.6e-6, 0.12, window_s=250e-9) == pytest.approx(1.25e-12, rel=1e-12, abs=0)


@pytest.mark.parametrize("current, change", [(0.6e-6, -0.12), (0.6e-6, 0.0), (-0.6e-6, 0.12), (0.0, 0.12)])
def test_integrating_capacitance_without_an_upward_step_fails(current, change):
    with pytest.raises(ValueError):
        bench.integrating_capacitance(current, change)


# leak_curve

@pytest.mark.parametrize("state", [STATE, np.linspace(-1, 1, 20)])
def test_leak_curve_is_zero_at_zero_state_and_keeps_the_slope(state):
    idiff = 5e-9 - state / 600e6
    leak = bench.leak_curve(state, idiff)
    assert np.interp(0.0, state, leak) == pytest.approx(0.0, abs=1e-22)
    np.testing.assert_allclose(np.diff(leak) / np.diff(state), -1 / 600e6, rtol=1e-9)
    assert leak[-1] == pytest.approx(-state[-1] / 600e6, rel=1e-9, abs=0)


# read_columns and read_measure

def test_read_columns_of_a_good_file(tmp_path):
    sweep = np.linspace(-1, 1, 5)
    write_wrdata(tmp_path / "good.txt", sweep, 3 * sweep, -7 * sweep + 1)
    x, (first, second) = bench.read_columns(tmp_path / "good.txt", 2)
    np.testing.assert_allclose(x, sweep)
    np.testing.assert_allclose(first, 3 * sweep)
    np.testing.assert_allclose(second, -7 * sweep + 1)


def test_read_columns_skips_blank_lines(tmp_path):
    (tmp_path / "blank.txt").write_text("\n0 1\n\n1 2\n2 3\n3 4\n\n")
    x, (y,) = bench.read_columns(tmp_path / "blank.txt", 1)
    np.testing.assert_allclose(y, x + 1)


@pytest.mark.parametrize("text", [
    "0 1 0 5\n1 2 1 6\n2 3 2 7\n3 4 3 8\n",
    "0 1\n1 2\n2 3\n3 4 3\n",
    "0 1\n1 2\n2 3x\n3 4\n",
    "0 1\n1 2\n2 nonsense\n3 4\n",
    "",
    "\n\n",
    "0 1\n1 2\n2 3\n",
])
def test_read_columns_faults_fail(tmp_path, text):
    (tmp_path / "bad.txt").write_text(text)
    with pytest.raises(ValueError):
        bench.read_columns(tmp_path / "bad.txt", 1)


def test_read_columns_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench.read_columns(tmp_path / "absent.txt", 1)


def test_read_measure_once():
    log = "No. of Data Rows : 3034\nstep_start          =  -9.547918e-15\nstep_end            =  1.298856e-01\n"
    assert bench.read_measure(log, "step_start") == pytest.approx(-9.547918e-15, rel=1e-9, abs=0)
    assert bench.read_measure(log, "step_end") == pytest.approx(0.1298856, rel=1e-9, abs=0)


@pytest.mark.parametrize("log", ["step_end = 0.13\n", "step_start = 0.01\nstep_start = 0.01\n",
                                 "step_start = 0.01\nstep_start = 0.02\n", "step_start = failed\n"])
def test_read_measure_not_once_fails(log):
    with pytest.raises(ValueError):
        bench.read_measure(log, "step_start")


# blocks

def write_blocks(folder, crossing=0.0123, levels=None, excess=None, swap_v=0.0, swap_share=0.0):
    """Block files of a 3 uS transconductor, leaks of -s/600 Mohm and -s/400 Mohm, a preamp
    that falls through zero at the given state, flat noise, and a period deck's waveform
    with the edges of edge_excess at the levels, or the waveforms of the INL run's split
    period decks over the grid when None."""
    split = levels is None
    levels = bench.period.grid_levels() if levels is None else levels
    excess = edge_excess if excess is None else excess
    write_wrdata(folder / "iv_low.txt", VID, GM * VID + OFFSET_CURRENT)
    write_wrdata(folder / "iv_high.txt", VID, GM * VID - OFFSET_CURRENT)
    write_wrdata(folder / "state_low.txt", STATE, 2e-9 - STATE / 600e6, -0.8 * (STATE - crossing))
    write_wrdata(folder / "state_high.txt", STATE, -1e-9 - STATE / 400e6)
    write_wrdata(folder / "noise_comparator.txt", COMPARATOR_FREQ,
                 np.full(COMPARATOR_FREQ.size, 4e-7), np.full(COMPARATOR_FREQ.size, 1e-7))
    write_wrdata(folder / "noise_ota.txt", OTA_FREQ, np.full(OTA_FREQ.size, 20e-9))
    (folder / "step.log").write_text("Circuit: Monitor ADC model bench: integrator step\n\n"
                                     f"step_start          =  {STEP_START:e}\n"
                                     f"step_end            =  {STEP_END:e}\n")
    c_farad = (GM * 0.2 + OFFSET_CURRENT) * 500e-9 / (STEP_END - STEP_START)

    def dc_step(level_mv, chop):
        return (GM * level_mv / 1000 + (-OFFSET_CURRENT if chop else OFFSET_CURRENT)) * 0.5e-6 / c_farad

    if split:
        for part, deck_levels in enumerate(bench.period.split_levels(levels, bench.PERIOD_PARTS)):
            write_wave(folder / f"period_state_{part}.txt", bench.period.sequence(deck_levels), dc_step, excess,
                       swap_v=swap_v, swap_share=swap_share)
    else:
        write_wave(folder / "period_state.txt", bench.period.sequence(levels), dc_step, excess, swap_v=swap_v,
                   swap_share=swap_share)


def edge_excess(kind, level_mv):
    """Excess state change (V) of each edge kind, unequal and level-dependent."""
    base = {"input_after_direct": 8e-3, "input_after_crossed": -7e-3, "direct_after_direct": -1.5e-3,
            "direct_after_crossed": -1.1e-3, "crossed_after_direct": 2.5e-3, "crossed_after_crossed": 2.9e-3}[kind]
    return base * (1 + level_mv / 1000)


def measured_kinds(periods):
    """{(chop, level): kinds} that the period sequence measures."""
    kinds = {}
    for index, (level, crossed, chop, measured) in enumerate(periods):
        if measured:
            before = "crossed" if periods[index - 1][1] else "direct"
            own = "crossed" if crossed else "direct"
            kinds.setdefault((chop, level), set()).update({f"input_after_{before}", f"{own}_after_{before}"})
    return kinds


def test_blocks_core(tmp_path):
    write_blocks(tmp_path)
    core, _, k, _ = bench.blocks(tmp_path)
    np.testing.assert_allclose(core.vid, VID)
    np.testing.assert_allclose(core.i_low, GM * VID + OFFSET_CURRENT)
    np.testing.assert_allclose(core.i_high, GM * VID - OFFSET_CURRENT)
    np.testing.assert_allclose(core.state, STATE)
    np.testing.assert_allclose(core.leak_low, -STATE / 600e6, atol=1e-20)
    np.testing.assert_allclose(core.leak_high, -STATE / 400e6, atol=1e-20)

    # C from the chop-low current at +200 mV
    change = STEP_END - STEP_START
    assert core.c_farad == pytest.approx((GM * 0.2 + OFFSET_CURRENT) * 500e-9 / change, rel=1e-9, abs=0)
    assert k == pytest.approx(change / 0.2, rel=1e-9)


def test_blocks_edges_are_the_excess_times_c(tmp_path):
    write_blocks(tmp_path)
    core, _, _, _ = bench.blocks(tmp_path)
    levels = np.array(sorted(bench.period.grid_levels()))
    np.testing.assert_allclose(core.edges.level, levels / 1000)
    measured = measured_kinds(bench.period.sequence(bench.period.grid_levels()))
    checked = 0
    for chop in (0, 1):
        for index, kind in enumerate(bench.EDGE_KINDS):
            for column, level in enumerate(levels):
                if kind in measured[(bool(chop), level)]:
                    assert core.edges.charge[chop, index, column] == pytest.approx(
                        edge_excess(kind, level) * core.c_farad, rel=1e-6, abs=1e-22)
                    checked += 1
    assert checked > 100


def test_blocks_edges_of_one_input(tmp_path):
    levels = bench.period_levels(120)
    assert levels == [120.0, 0.0]
    write_blocks(tmp_path, levels=levels)
    write_agreement_iv(tmp_path, 0.12)
    core, comparator, _, spectrum = bench.blocks(tmp_path, levels, vin_mv="120")
    assert comparator.noise_v_rms == 0.0 and spectrum is None
    np.testing.assert_allclose(core.vid, [-0.2, -0.1, 0.0, 0.1, 0.12, 0.2])
    np.testing.assert_allclose(core.i_high, GM * core.vid - OFFSET_CURRENT)
    np.testing.assert_allclose(core.edges.level, [0.0, 0.12])
    assert core.edges.at(1, "crossed_after_crossed", 0.12) == pytest.approx(2.9e-3 * 1.12 * core.c_farad, rel=1e-6)


def write_agreement_iv(folder, vin):
    """The I-V points of an agreement run: the references and 0, and the input apart."""
    points = np.array([-0.2, -0.1, 0.0, 0.1, 0.2])
    write_wrdata(folder / "iv_low.txt", points, GM * points + OFFSET_CURRENT)
    write_wrdata(folder / "iv_high.txt", points, GM * points - OFFSET_CURRENT)
    write_wrdata(folder / "iv_low_input.txt", [vin], [GM * vin + OFFSET_CURRENT])
    write_wrdata(folder / "iv_high_input.txt", [vin], [GM * vin - OFFSET_CURRENT])


def test_blocks_of_an_agreement_run_at_0_mv_take_the_grid_alone(tmp_path):
    levels = bench.period_levels(0)
    write_blocks(tmp_path, levels=levels)
    write_agreement_iv(tmp_path, 0.12)
    (tmp_path / "iv_low_input.txt").unlink()
    (tmp_path / "iv_high_input.txt").unlink()
    core, _, _, _ = bench.blocks(tmp_path, levels, vin_mv="0")
    np.testing.assert_allclose(core.vid, [-0.2, -0.1, 0.0, 0.1, 0.2])


def test_blocks_of_an_agreement_run_without_its_input_or_at_another_fail(tmp_path):
    levels = bench.period_levels(120)
    write_blocks(tmp_path, levels=levels)
    write_agreement_iv(tmp_path, 0.1)
    with pytest.raises(ValueError):
        bench.blocks(tmp_path, levels, vin_mv="120")
    (tmp_path / "iv_low_input.txt").unlink()
    with pytest.raises(OSError):
        bench.blocks(tmp_path, levels, vin_mv="120")


def test_blocks_swap_terms(tmp_path):
    levels = bench.period_levels(120)
    write_blocks(tmp_path, levels=levels, swap_v=3e-3, swap_share=0.07)
    core, _, _, _ = bench.blocks(tmp_path, levels)
    assert core.edges.swap == pytest.approx(3e-3 * core.c_farad, rel=1e-4)
    assert core.edges.swap_share == pytest.approx(0.07, rel=1e-4)


def test_blocks_edges_of_another_grid_fail(tmp_path):
    # one of the INL run's period decks holds the waveform of an agreement run's deck
    (tmp_path / "agreement").mkdir()
    write_blocks(tmp_path / "agreement", levels=bench.period_levels(120))
    write_blocks(tmp_path)
    (tmp_path / "period_state_1.txt").write_text((tmp_path / "agreement/period_state.txt").read_text())
    with pytest.raises(ValueError):
        bench.blocks(tmp_path)


@pytest.mark.parametrize("crossing", [0.0123, -0.031])
def test_blocks_comparator(tmp_path, crossing):
    write_blocks(tmp_path, crossing)
    _, comparator, _, (freq, density) = bench.blocks(tmp_path)
    assert comparator.offset_v == pytest.approx(-crossing, abs=1e-12)
    band = COMPARATOR_FREQ[-1] - COMPARATOR_FREQ[0]
    assert comparator.noise_v_rms == pytest.approx(4e-7 * math.sqrt(band) / 4, rel=1e-9)
    np.testing.assert_allclose(freq, OTA_FREQ)
    np.testing.assert_allclose(density, 20e-9)


@pytest.mark.parametrize("name", ["iv_low.txt", "iv_high.txt", "state_low.txt", "state_high.txt",
                                  "noise_comparator.txt", "noise_ota.txt", "step.log", "period_state_2.txt"])
def test_blocks_missing_file_fails(tmp_path, name):
    write_blocks(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(FileNotFoundError):
        bench.blocks(tmp_path)


def test_blocks_different_input_grids_fail(tmp_path):
    write_blocks(tmp_path)
    shifted = VID + 0.001
    write_wrdata(tmp_path / "iv_high.txt", shifted, GM * shifted)
    with pytest.raises(ValueError, match="grids"):
        bench.blocks(tmp_path)


def test_blocks_different_state_grids_fail(tmp_path):
    write_blocks(tmp_path)
    coarse = np.linspace(-1, 1, 81)
    write_wrdata(tmp_path / "state_high.txt", coarse, -coarse / 400e6)
    with pytest.raises(ValueError, match="grids"):
        bench.blocks(tmp_path)


def test_blocks_step_measured_twice_fails(tmp_path):
    write_blocks(tmp_path)
    with (tmp_path / "step.log").open("a") as log:
        log.write(f"step_end            =  {STEP_END:e}\n")
    with pytest.raises(ValueError, match="step_end"):
        bench.blocks(tmp_path)


def test_blocks_falling_step_fails(tmp_path):
    write_blocks(tmp_path)
    (tmp_path / "step.log").write_text(f"step_start = {STEP_END:e}\nstep_end = {STEP_START:e}\n")
    with pytest.raises(ValueError):
        bench.blocks(tmp_path)
