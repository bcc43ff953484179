import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc/plots"))
import make_plots  # noqa: E402


def write_run(folder, name, text):
    run = folder / name
    run.mkdir()
    (run / "run.log").write_text(text)


def test_conversion_runs_reads_corner_input_and_code(tmp_path):
    write_run(tmp_path, "tt_vin_mv_-120", "wanted_code = 12\ncode = 12\n")
    write_run(tmp_path, "ss_cold_vin_mv_180.0", "code = 61\n")
    runs = make_plots.conversion_runs(tmp_path)
    assert [(corner, vin, code) for corner, vin, code, _ in runs] == [("ss_cold", 180.0, 61), ("tt", -120.0, 12)]


def test_conversion_runs_without_code_fail(tmp_path):
    write_run(tmp_path, "tt_vin_mv_60", "code_error_lsb = 0\n")
    with pytest.raises(ValueError):
        make_plots.conversion_runs(tmp_path)


def test_conversion_runs_missing_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        make_plots.conversion_runs(tmp_path)
