import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from decks import ROOT
from period_wave import no_excess
from test_model_bench import write_blocks

sys.path.insert(0, str(ROOT / "doc/plots"))
import make_plots  # noqa: E402
from model.adc import Comparator, Core  # noqa: E402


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


# model plots

def cubic_core(a, even=0.0, offset=0.0):
    """A 3 uS transconductor with a cubic term a at 200 mV, an even term and an offset current."""
    vid = np.round(np.arange(-25, 26) * 0.01, 10)
    state = np.linspace(-1, 1, 101)
    x = vid / 0.2
    current = 3e-6 * vid * (1 + a * x ** 2) + even * x ** 2 + offset
    return Core(vid, current, current, state, 0 * state, 0 * state, 2.3e-12)


def odd_figure(a):
    """max over |x| <= 1 of |x ((1 + a x^2)/(1 + a) - 1)|"""
    return abs(a) / (1 + a) * 2 / (3 * math.sqrt(3))


def png_size(path):
    header = Path(path).read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")


def test_gm_curve_of_a_cubic():
    core = cubic_core(0.05)
    v, chord, deviation = make_plots.gm_curve(core.vid, core.i_low)
    x = v / 0.2
    assert v.size == 40 and v.min() == pytest.approx(-0.2) and v.max() == pytest.approx(0.2)
    np.testing.assert_allclose(chord, 3e-6 * (1 + 0.05 * x ** 2), rtol=1e-9)
    np.testing.assert_allclose(deviation, x * ((1 + 0.05 * x ** 2) / 1.05 - 1), rtol=1e-9, atol=1e-15)

    # an expansive curve lies below its chord at +200 mV for positive inputs
    assert np.all(deviation[(v > 0) & (v < 0.2)] < 0)
    assert np.max(np.abs(deviation)) == pytest.approx(odd_figure(0.05), rel=0.02)


def test_gm_curve_deviation_ignores_even_terms_and_offset():
    plain = cubic_core(-0.04)
    skewed = cubic_core(-0.04, even=50e-9, offset=-4e-9)
    _, _, expected = make_plots.gm_curve(plain.vid, plain.i_low)
    _, _, deviation = make_plots.gm_curve(skewed.vid, skewed.i_low)
    np.testing.assert_allclose(deviation, expected, rtol=1e-9, atol=1e-15)


def test_gm_curve_short_sweep_fails():
    vid = np.linspace(-0.15, 0.25, 41)
    with pytest.raises(ValueError):
        make_plots.gm_curve(vid, 3e-6 * vid)


def test_inl_curves_of_a_linear_and_a_cubic_core():
    quiet = Comparator()
    curves = make_plots.inl_curves({"tt": (cubic_core(0.0), quiet), "ss_cold": (cubic_core(0.05), quiet)}, 6)
    transition_v, inl = curves["tt"]
    assert transition_v.size == 63
    assert np.max(np.abs(inl)) < 0.02

    # the odd deviation in LSB of n = 6, with the sign of an expansive curve
    _, inl = curves["ss_cold"]
    assert np.max(np.abs(inl)) == pytest.approx(odd_figure(0.05) * 32, rel=0.1)
    assert inl[np.argmax(np.abs(inl[32:])) + 32] > 0


def test_plot_inl_writes_a_small_png(tmp_path):
    transition_v = np.linspace(-0.2, 0.2, 1023)
    curves = {corner: (transition_v, scale * np.sin(np.pi * transition_v / 0.2))
              for corner, scale in (("tt", 0.5), ("ss_cold", 0.6), ("ff_hot", 0.4))}
    make_plots.plot_inl(curves, tmp_path / "inl.png")
    assert png_size(tmp_path / "inl.png") == (550, 400)
    assert (tmp_path / "inl.png").stat().st_size < 60_000


def test_plot_gm_writes_a_small_png(tmp_path):
    terms = {"tt": 0.02, "ss_cold": 0.05, "ff_hot": -0.03}
    models = {corner: (cubic_core(a), Comparator()) for corner, a in terms.items()}
    make_plots.plot_gm(models, tmp_path / "gm.png")
    assert png_size(tmp_path / "gm.png") == (550, 420)
    assert (tmp_path / "gm.png").stat().st_size < 60_000


def test_model_runs_reads_every_corner(tmp_path):
    for corner in make_plots.CORNERS:
        (tmp_path / corner).mkdir()
        write_blocks(tmp_path / corner, crossing={"tt": 0.01, "ss_cold": -0.02, "ff_hot": 0.03}[corner])
    models = make_plots.model_runs(tmp_path)
    assert list(models) == ["tt", "ss_cold", "ff_hot"]
    assert [comparator.offset_v for _, comparator in models.values()] == pytest.approx([-0.01, 0.02, -0.03])


def test_model_runs_missing_folder_corner_or_file_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        make_plots.model_runs(tmp_path / "absent")
    for corner in ("tt", "ss_cold"):
        (tmp_path / corner).mkdir()
        write_blocks(tmp_path / corner)
    with pytest.raises(FileNotFoundError, match="ff_hot"):
        make_plots.model_runs(tmp_path)
    (tmp_path / "ff_hot").mkdir()
    write_blocks(tmp_path / "ff_hot")
    (tmp_path / "ff_hot/noise_ota.txt").unlink()
    with pytest.raises(FileNotFoundError):
        make_plots.model_runs(tmp_path)


# the script

def write_conversion_folder(folder):
    folder.mkdir()
    write_run(folder, "tt_vin_mv_-120", "code = 12\n")
    write_run(folder, "tt_vin_mv_120", "code = 51\n")
    time = np.linspace(10e-6, 12e-6, 41)
    square = 1.8 * (np.arange(time.size) % 4 < 2)
    columns = [time, 0.4 + 0.01 * np.sin(3e6 * time), time, 0.4 - 0.01 * np.sin(3e6 * time),
               time, square, time, 0 * time, time, 1.8 * (time > 11e-6)]
    np.savetxt(folder / "tt_vin_mv_120/state.txt", np.column_stack(columns))


def test_main_writes_and_names_every_plot(tmp_path, monkeypatch, capsys):
    write_conversion_folder(tmp_path / "conversion")
    for corner in make_plots.CORNERS:
        (tmp_path / "model" / corner).mkdir(parents=True)
        write_blocks(tmp_path / "model" / corner, excess=no_excess)
    (tmp_path / "out").mkdir()

    # a coarse resolution keeps the transitions quick
    monkeypatch.setattr(make_plots, "INL_BITS", 6)
    make_plots.main([str(tmp_path / "conversion"), str(tmp_path / "model"), "--out", str(tmp_path / "out")])
    names = ["transfer_n6.png", "state_tt.png", "inl_n10.png", "gm_curve.png"]
    expected = [f"wrote {tmp_path / 'out' / name}" for name in names]
    assert capsys.readouterr().out.splitlines() == expected
    for name in names:
        assert (tmp_path / "out" / name).stat().st_size < 60_000


@pytest.mark.parametrize("missing", ["conversion", "model"])
def test_script_missing_folder_fails_and_writes_nothing(tmp_path, missing):
    write_conversion_folder(tmp_path / "conversion")
    for corner in make_plots.CORNERS:
        (tmp_path / "model" / corner).mkdir(parents=True)
        write_blocks(tmp_path / "model" / corner, excess=no_excess)
    (tmp_path / "out").mkdir()
    folders = {"conversion": tmp_path / "conversion", "model": tmp_path / "model", missing: tmp_path / "absent"}
    result = subprocess.run([sys.executable, str(ROOT / "doc/plots/make_plots.py"), str(folders["conversion"]),
                             str(folders["model"]), "--out", str(tmp_path / "out")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "make_plots:" in result.stderr and "absent" in result.stderr
    assert not list((tmp_path / "out").iterdir())
