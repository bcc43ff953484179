import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import converter_runs  # noqa: E402


# zero_crossing

def test_zero_crossing_of_a_rising_line():
    x = np.linspace(-1, 1, 21)
    assert converter_runs.zero_crossing(x, 2 * (x - 0.33)) == pytest.approx(0.33, abs=1e-12)


def test_zero_crossing_of_a_falling_line():
    x = np.linspace(-1, 1, 21)
    assert converter_runs.zero_crossing(x, -5 * (x + 0.47)) == pytest.approx(-0.47, abs=1e-12)


def test_zero_crossing_on_a_grid_point_counts_once():
    x = np.linspace(-1, 1, 21)
    assert converter_runs.zero_crossing(x, x - x[13]) == pytest.approx(x[13], abs=1e-12)
    assert converter_runs.zero_crossing(x, x - x[-1]) == pytest.approx(1.0)


@pytest.mark.parametrize("curve", [lambda x: x ** 2 - 0.25, lambda x: x ** 2 + 0.1, lambda x: 0 * x + 1])
def test_zero_crossing_not_once_fails(curve):
    x = np.linspace(-1, 1, 21)
    with pytest.raises(ValueError):
        converter_runs.zero_crossing(x, curve(x))


# read_code

def test_read_code():
    assert converter_runs.read_code("wanted_code = 32\ncode = 31\ncode_error_lsb = 1\n") == 31


def test_read_code_missing_fails():
    with pytest.raises(ValueError):
        converter_runs.read_code("code_error_lsb = 1\n")


def test_read_code_twice_fails():
    with pytest.raises(ValueError):
        converter_runs.read_code("code = 31\ncode = 32\n")


# conversion_deck

def test_conversion_deck_sets_test_mode():
    deck = converter_runs.conversion_deck("header.spice", "cells.spice")
    assert "vtest test 0 {vdd}" in deck
    assert "vtest test 0 0\n" not in deck
    assert "vchop_en chop_en 0 {vdd}\n" in deck
    assert '.include "cells.spice"' in deck
    assert "$ROOT" not in deck


def test_conversion_deck_without_chop():
    deck = converter_runs.conversion_deck("header.spice", "cells.spice", chop_enable=False)
    assert "vchop_en chop_en 0 0\n" in deck
    assert "vchop_en chop_en 0 {vdd}" not in deck


def test_conversion_deck_at_an_input():
    deck = converter_runs.conversion_deck("header.spice", "cells.spice", test=False, vin_mv=-37.5)
    title = (converter_runs.ROOT / "benches/conversion.sp").read_text().split("\n", 1)[0]
    assert deck.split("\n", 1)[0] == title
    assert ".param vin_mv = -37.5\n" in deck
    assert ".param vin_mv = 0\n" not in deck
    assert "vtest test 0 0\n" in deck
    assert "set num_threads=1\n" in deck


def test_conversion_deck_of_a_changed_bench_fails(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    text = (converter_runs.ROOT / "benches/conversion.sp").read_text()
    (tmp_path / "benches/conversion.sp").write_text(text.replace("vtest test 0 0\n", ""))
    shutil.copy(converter_runs.ROOT / "benches/controller.inc", tmp_path / "benches/controller.inc")
    monkeypatch.setattr(converter_runs, "ROOT", tmp_path)
    with pytest.raises(ValueError, match="vtest"):
        converter_runs.conversion_deck("header.spice", "cells.spice")


# start and finish

DIVIDER = """divider
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.control
set num_threads=1
op
print v(b)
.endc
.end
"""


def test_run_of_a_good_deck(tmp_path):
    log = converter_runs.finish(converter_runs.start(DIVIDER, "divider.sp", tmp_path), tmp_path)
    assert (tmp_path / "divider.sp").read_text() == DIVIDER
    assert (tmp_path / "divider.log").read_text() == log
    assert float(log.split("v(b) = ")[1].split()[0]) == pytest.approx(0.75, rel=1e-6)


def test_run_of_a_deck_with_an_error_fails(tmp_path):
    deck = DIVIDER.replace("v1 a 0 1\n", f'.include "{tmp_path}/absent.spice"\nv1 a 0 1\n')
    with pytest.raises(RuntimeError, match="broken.sp failed"):
        converter_runs.finish(converter_runs.start(deck, "broken.sp", tmp_path), tmp_path)
    assert (tmp_path / "broken.log").exists()


def test_run_that_exits_non_zero_fails(tmp_path):
    process = subprocess.Popen([sys.executable, "-c", "print('code = 31'); raise SystemExit(3)"],
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with pytest.raises(RuntimeError, match="exit.sp failed"):
        converter_runs.finish(("exit.sp", process), tmp_path)
    assert "code = 31" in (tmp_path / "exit.log").read_text()


def test_leg_mean_needs_the_grid_inside_both_legs():
    time = np.linspace(0, 4, 401)
    x = np.interp(time, [0, 2, 4], [-1, 1, -1])
    y = 2 * x
    np.testing.assert_allclose(converter_runs.leg_mean(time, x, y, ((0, 2), (2, 4)), np.array([-0.5, 0.5])), [-1, 1])
    with pytest.raises(ValueError):
        converter_runs.leg_mean(time, x, y, ((0, 2), (2, 4)), np.array([-1.5, 0.5]))
    # legs given in the wrong order
    with pytest.raises(ValueError):
        converter_runs.leg_mean(time, x, y, ((2, 4), (0, 2)), np.array([-0.5, 0.5]))
