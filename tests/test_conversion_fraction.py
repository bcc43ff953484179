"""Fractional code from the final state, on ideal waveforms and on the ideal converter."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from decks import ROOT, run_bench

sys.path.insert(0, str(ROOT / "benches"))
import conversion_fraction  # noqa: E402

LSB_6_MV = 400 / 64


def modulator_wave(vin_mv, k=0.75, offset_mv=0.0, chop=True, periods=64):
    """Ideal split-period integrator: 8 clocks of 125 ns a period, starting at 11 us.
    The offset adds in both halves of a period and changes sign with the chop."""
    clock = 125e-9
    time, state, comp, strobe, chop_level = [], [], [], [], []
    level, decision = 0.0, 0
    start = 11e-6

    def sample(moment, value, strobed, crossed):
        time.append(moment)
        state.append(value)
        comp.append(1.8 * decision)
        strobe.append(1.8 * strobed)
        chop_level.append(1.8 * crossed)

    for period in range(periods):
        crossed = chop and period >= periods // 2
        offset = -offset_mv if crossed else offset_mv
        for phase in range(8):
            moment = start + (8 * period + phase) * clock
            if phase == 3:
                sample(moment, level, 0, crossed)
                decision = int(level > 0)
                sample(moment + 1e-9, level, 1, crossed)
            else:
                sample(moment, level, 0, crossed)
            drive = vin_mv if phase < 4 else (-200 if decision else 200)
            level += k * (drive + offset) * 1e-3 / 4
    end = start + 8 * periods * clock
    sample(end, level, 0, chop)
    sample(end + clock, level, 0, chop)
    sample(end + clock + 1e-9, level, 1, chop)
    sample(end + 2 * clock, level, 1, chop)
    zeros = np.zeros(len(time))
    return {"time": np.array(time), "state": np.array(state), "comp": np.array(comp),
            "strobe": np.array(strobe), "chop": np.array(chop_level) + zeros}


def test_fraction_of_an_ideal_modulator():
    fraction, error, step, periods, up = conversion_fraction.fractional_code(modulator_wave(37.0), 37.0)
    assert periods == 64
    assert step == pytest.approx(0.3, rel=1e-4)
    assert fraction == pytest.approx((37 + 200) / LSB_6_MV, abs=1e-4)
    assert error == pytest.approx(0, abs=1e-4)
    assert up - (fraction < up) == math.floor((37 + 200) / LSB_6_MV)


def test_step_follows_k():
    _, error, step, _, _ = conversion_fraction.fractional_code(modulator_wave(-90.0, k=1.5), -90.0)
    assert step == pytest.approx(0.6, rel=1e-4)
    assert error == pytest.approx(0, abs=1e-4)


@pytest.mark.parametrize("offset_mv", [1.0, -1.0])
def test_unchopped_offset_counts_twice(offset_mv):
    wave = modulator_wave(10.0, offset_mv=offset_mv, chop=False)
    _, error, _, _, _ = conversion_fraction.fractional_code(wave, 10.0)
    assert error == pytest.approx(2 * offset_mv / LSB_6_MV, abs=1e-4)


def test_chopped_offset_cancels():
    wave = modulator_wave(10.0, offset_mv=5.0, chop=True)
    _, error, _, _, _ = conversion_fraction.fractional_code(wave, 10.0)
    assert abs(error) < 1e-4


def test_one_sided_decisions_fail():
    # an unchopped offset of 100 mV at 190 mV overranges, so every decision is high
    wave = modulator_wave(190.0, offset_mv=100.0, chop=False)
    with pytest.raises(ValueError, match="both signs"):
        conversion_fraction.fractional_code(wave, 190.0)


def test_missing_residue_strobe_fails():
    wave = modulator_wave(20.0)
    keep = wave["time"] < wave["time"][-4]
    cut = {name: values[keep] for name, values in wave.items()}
    with pytest.raises(ValueError, match="strobes"):
        conversion_fraction.fractional_code(cut, 20.0)


def test_garbled_state_file_fails(tmp_path):
    path = tmp_path / "state.txt"
    path.write_text("1e-6 0.8 1e-6 0.8 1e-6 0\n2e-6 0.8 2e-6\n")
    with pytest.raises(ValueError, match="10 columns"):
        conversion_fraction.read_state(path)
    with pytest.raises(OSError):
        conversion_fraction.read_state(tmp_path / "absent.txt")


def test_input_must_be_printed_once():
    assert conversion_fraction.read_input_mv("vin_mv = -60\ncode = 22\n") == -60
    with pytest.raises(ValueError):
        conversion_fraction.read_input_mv("code = 22\n")


@pytest.mark.parametrize("offset_mv, expected", [(1.0, 0.16), (-1.0, -0.16)])
def test_input_offset_on_the_ideal_converter(tmp_path, offset_mv, expected):
    # a series source of 1 mV after the bench's input source, which the deck does not see
    figures = run_bench("conversion", tmp_path, {"vin_mv": 0},
                        edits=[("rinp vinp_s vinp 1k", f"voffset vinp_o vinp_s {offset_mv / 1000}\nrinp vinp_o vinp 1k")])
    wave = conversion_fraction.read_state(Path(tmp_path) / "state.txt")
    _, error, step, _, _ = conversion_fraction.fractional_code(wave, figures["vin_mv"])
    assert step == pytest.approx(0.3, rel=0.02)
    assert error == pytest.approx(expected, abs=0.02)
