import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import test_short  # noqa: E402


# prediction: the offset counts twice, with the sign of the null input

def test_prediction_centre():
    assert test_short.predicted_code(0.0, 0.0) == 32


def test_prediction_follows_null_input_sign():
    # without the chop a series source of -5 mV needs +5 mV to null, and the reverse
    assert test_short.predicted_code(5.0, 5.0) == 30
    assert test_short.predicted_code(-5.0, -5.0) == 33


def test_prediction_counts_offset_twice():
    # 3.2 mV of null input moves 6.4 mV, one step and a bit
    assert test_short.predicted_code(3.2, 3.2) == 30
    assert test_short.predicted_code(1.5, 1.5) == 31


def test_chopped_prediction_cancels_the_offset():
    # a transconductor offset nulls with opposite signs in the two chop states
    assert test_short.predicted_code(16.6, -16.6) == 32
    assert test_short.predicted_code(-5.0, 5.0) == 32


def test_chopped_prediction_keeps_the_residual():
    # 3.2 and -2.2 mV leave 1 mV, which lowers the code by 0.16 LSB across the edge
    assert test_short.predicted_code(3.2, -2.2) == 31
    assert test_short.predicted_code(-2.2, 3.2) == 31
    # a series source ahead of both crossings nulls with the same sign in both states
    assert test_short.predicted_code(5.0, 5.0) == 30


# null input from a sweep

def test_null_input_known_crossing():
    vid = [-0.002 + 0.0002 * step for step in range(21)]
    idiff = [3e-6 * (value - 0.0007) for value in vid]
    assert test_short.null_input_mv(vid, idiff) == pytest.approx(0.7, abs=1e-9)


def test_null_input_falling_slope():
    vid = [-0.002 + 0.0002 * step for step in range(21)]
    idiff = [-3e-6 * (value + 0.0011) for value in vid]
    assert test_short.null_input_mv(vid, idiff) == pytest.approx(-1.1, abs=1e-9)


def test_null_input_without_crossing_fails():
    with pytest.raises(ValueError):
        test_short.null_input_mv([0.0, 0.001, 0.002], [1e-9, 2e-9, 3e-9])


def test_null_input_with_two_crossings_fails():
    with pytest.raises(ValueError):
        test_short.null_input_mv([0.0, 0.001, 0.002, 0.003], [-1e-9, 1e-9, -1e-9, -2e-9])


def test_null_input_unequal_lengths_fail():
    with pytest.raises(ValueError):
        test_short.null_input_mv([0.0, 0.001], [1e-9])


# reading the simulator's output

def test_read_sweep(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" -1.000000e-03  -3.000000e-09\n 0.000000e+00  0.000000e+00\n")
    assert test_short.read_sweep(path) == ([-1e-3, 0.0], [-3e-9, 0.0])


def test_read_sweep_garbled_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" -1.000000e-03  -3.000000e-09\n 0.000000e+00\n")
    with pytest.raises(ValueError):
        test_short.read_sweep(path)


def test_read_sweep_missing_fails(tmp_path):
    with pytest.raises(OSError):
        test_short.read_sweep(tmp_path / "absent.txt")


# the DC deck

def test_dc_deck_sweeps_both_chop_states():
    deck = test_short.DC_DECK.format(header="header.spice", netlist="cells.spice", root=test_short.ROOT,
                                     step=test_short.VID_STEP)
    assert deck.startswith("* OTA null input")
    assert deck.count("dc vdiff -0.1 0.1 0.0025\n") == 2
    assert "vdiff vd 0 0\n" in deck
    assert "alterparam chop_state = 1\n" in deck
    assert '.include "cells.spice"' in deck
    assert "{vdiff}" not in deck and "{root}" not in deck
