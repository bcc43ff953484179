import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import mismatch_record  # noqa: E402

CASE = ROOT / "tests/cases/mismatch_out"


@pytest.fixture
def out(tmp_path):
    return Path(shutil.copytree(CASE, tmp_path / "out"))


def run_log(out, seed, vin):
    return out / "conversion/spec/conversion" / f"tt_vin_mv_{float(vin)}_sample_{seed}" / "run.log"


# known values of the case folder: Vnull +2, -4 and +5 mV, one code error of 2 LSB,
# one run without its fraction error

def test_vnull_mean_and_sigma():
    found = mismatch_record.summary(mismatch_record.collect(CASE, 3))
    assert found["vnull_mean_mv"] == pytest.approx(1.0)
    assert found["vnull_sigma_mv"] == pytest.approx(math.sqrt(21))
    assert found["range_n10_mv"] == pytest.approx(200 - 6 * math.sqrt(21))


def test_residual_offset_at_zero_input():
    found = mismatch_record.summary(mismatch_record.collect(CASE, 3))
    assert found["residual_mean_lsb"] == pytest.approx(0.1)
    assert found["residual_sigma_lsb"] == pytest.approx(math.sqrt(0.07))


def test_misses_and_seeds_within_limit():
    seeds = mismatch_record.collect(CASE, 3)
    missed = mismatch_record.misses(seeds)
    assert [(seed, place) for seed, place, _ in missed] == [(2, "conversion at -180 mV"), (3, "conversion at +180 mV")]
    assert "no fraction_error_lsb" in missed[1][2]
    assert mismatch_record.summary(seeds)["within"] == 1


def test_nominal_run_is_left_out():
    seeds = mismatch_record.collect(CASE, 3)
    assert mismatch_record.summary(seeds)["peak_mv"] == pytest.approx(410.3)


# worst value, whatever the order

def test_worst_in_both_orders():
    assert mismatch_record.worst([3.0, -7.0, 5.0]) == -7.0
    assert mismatch_record.worst([5.0, -7.0, 3.0]) == -7.0
    assert mismatch_record.worst([120.0, 410.0]) == 410.0
    assert mismatch_record.worst([410.0, 120.0]) == 410.0


def test_peak_of_a_seed_in_both_orders():
    def seed(peaks):
        runs = {vin: mismatch_record.Run({"code_error_lsb": 0, "fraction_error_lsb": 0, "peak_diff_mv": peak})
                for vin, peak in zip(mismatch_record.INPUTS_MV, peaks)}
        return mismatch_record.Seed(1, mismatch_record.Run({"vnull_mv": 0.0}), runs)

    assert seed([150.0, 320.0, 90.0]).peak_diff_mv() == 320.0
    assert seed([90.0, 150.0, 320.0]).peak_diff_mv() == 320.0


def test_worst_with_a_value_missing_is_missing():
    assert mismatch_record.worst([1.0, None, 2.0]) is None


# a run without a value is a miss, never a pass

def test_missing_log_is_a_miss(out):
    run_log(out, 1, 0).unlink()
    seeds = mismatch_record.collect(out, 3)
    assert (1, "conversion at +0 mV", "no run log") in mismatch_record.misses(seeds)
    assert mismatch_record.summary(seeds)["within"] == 0


def test_garbled_figure_is_a_miss(out):
    log = run_log(out, 1, 180)
    log.write_text(log.read_text().replace("code_error_lsb = 0", "code_error_lsb = 0.0.1"))
    seeds = mismatch_record.collect(out, 3)
    assert (1, "conversion at +180 mV", "no code_error_lsb") in mismatch_record.misses(seeds)
    assert mismatch_record.summary(seeds)["within"] == 0


def test_two_values_of_one_figure_are_a_miss(out):
    log = run_log(out, 1, -180)
    log.write_text(log.read_text() + "code_error_lsb = 3\n")
    assert mismatch_record.summary(mismatch_record.collect(out, 3))["within"] == 0


def test_failed_simulation_is_a_miss(out):
    log = run_log(out, 1, 0)
    log.write_text("Error: no such vector strobe\n" + log.read_text())
    seeds = mismatch_record.collect(out, 3)
    assert (1, "conversion at +0 mV", "the simulation failed") in mismatch_record.misses(seeds)


def test_missing_seed_counts_against_the_record(out):
    seeds = mismatch_record.collect(out, 4)
    places = [place for seed, place, _ in mismatch_record.misses(seeds) if seed == 4]
    assert places == ["core_dc", "conversion at -180 mV", "conversion at +0 mV", "conversion at +180 mV"]
    assert mismatch_record.summary(seeds)["vnull_count"] == 3


def test_missing_out_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        mismatch_record.collect(tmp_path / "none", 3)


# the written record

def test_record_names_its_writer_and_command(tmp_path):
    path = tmp_path / "record.md"
    mismatch_record.main([str(CASE), "--seeds", "3", "--record", str(path), "--command", "make mismatch SEEDS=3"])
    lines = path.read_text().splitlines()
    assert "tools/mismatch_record.py" in lines[0] and "make mismatch SEEDS=3" in lines[0]
    assert "| 1 of 3 |" in path.read_text()


def replace_with_dem_states(out, seed, low_mv, high_mv):
    """core_dc of one seed as two runs, dem held low and high."""
    base = out / "core_dc/spec/core_dc"
    shutil.rmtree(base / f"tt_sample_{seed}")
    for state, value in ((0, low_mv), (1, high_mv)):
        folder = base / f"tt_dem_state_{state}.0_sample_{seed}"
        folder.mkdir()
        (folder / "run.log").write_text(f"vnull_mv = {value:e}\n")


def test_vnull_with_dem_is_the_mean_of_the_two_states(out):
    # unequal states in both orders, so that a pick of one state or a sign slip shows
    replace_with_dem_states(out, 1, 7.0, -3.0)
    replace_with_dem_states(out, 2, -1.0, -9.0)
    seeds = mismatch_record.collect(out, 3)
    assert seeds[0].vnull_mv() == pytest.approx(2.0)
    assert seeds[1].vnull_mv() == pytest.approx(-5.0)
    assert seeds[2].vnull_mv() == pytest.approx(5.0)
    assert seeds[0].vnull.figures["vnull_dem_low_mv"] == pytest.approx(7.0)
    text = mismatch_record.record(seeds, "make mismatch")
    assert "| 1 | +2.00 | +7.00 and -3.00 |" in text and "| 3 | +5.00 | not run |" in text


def test_one_dem_state_alone_is_a_miss(out):
    replace_with_dem_states(out, 1, 7.0, -3.0)
    shutil.rmtree(out / "core_dc/spec/core_dc/tt_dem_state_1.0_sample_1")
    seeds = mismatch_record.collect(out, 3)
    assert seeds[0].vnull_mv() is None
    assert any(seed == 1 and place == "core_dc" for seed, place, _ in mismatch_record.misses(seeds))
