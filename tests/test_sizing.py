import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sizing"))
import tables  # noqa: E402


def square_law_table(k=200e-6, vth=0.5, length=1.0, widths=(1, 2, 5), polarity=1):
    """Synthetic sweep: ID = k/2 (W/L) Vov^2, so gm/ID = 2/Vov exactly."""
    rows = []
    vgs = np.arange(0.55, 1.8, 0.01)
    for width in widths:
        overdrive = vgs - vth
        op = {
            "id": polarity * 0.5 * k * width / length * overdrive**2,
            "gm": polarity * k * width / length * overdrive,
            "gds": np.full_like(vgs, 1e-7),
            "cgg": np.full_like(vgs, 1e-15),
            "vdsat": polarity * overdrive,
            "vth": polarity * np.full_like(vgs, vth),
        }
        rows += tables.transistor_rows(polarity * vgs, op, length, width)
    return {f: np.array([r[f] for r in rows]) for f in tables.TRANSISTOR_FIELDS}


@pytest.mark.parametrize("polarity", [1, -1])
def test_square_law_width(polarity):
    k, length = 200e-6, 1.0
    table = square_law_table(k=k, length=length, polarity=polarity)
    # gm/ID = 10 gives Vov = 0.2 V, ID/W = k/2/L * 0.04 = 4 uA/um
    assert tables.current_density(table, length, 10.0, 2) == pytest.approx(4e-6, rel=1e-3)
    assert tables.width_for(table, length, 10.0, 8e-6) == pytest.approx(2.0, rel=1e-3)
    # gm/ID = 5 gives Vov = 0.4 V and four times the density
    assert tables.width_for(table, length, 5.0, 8e-6) == pytest.approx(0.5, rel=1e-3)


def test_square_law_columns():
    table = square_law_table()
    pick = np.isclose(table["vgs"], 0.9) & (table["width_um"] == 1)
    assert table["gm_id"][pick][0] == pytest.approx(2 / 0.4)
    assert table["gm_gds"][pick][0] == pytest.approx(200e-6 * 0.4 / 1e-7)
    assert table["ft_hz"][pick][0] == pytest.approx(200e-6 * 0.4 / (2 * math.pi * 1e-15))


def test_gm_id_out_of_range():
    table = square_law_table()
    with pytest.raises(ValueError):
        tables.width_for(table, 1.0, 50.0, 1e-6)


def test_missing_output(tmp_path):
    with pytest.raises(tables.SweepError):
        tables.read_wrdata(tmp_path / "transistors.txt", ["i(v1)"])


def test_garbled_output(tmp_path):
    path = tmp_path / "switches.txt"
    path.write_text(" v-sweep i(v1) \n 0.2 1e-6 \n 0.25 1e-6 7 \n")
    with pytest.raises(tables.SweepError):
        tables.read_wrdata(path, ["i(v1)"])
    path.write_text(" v-sweep i(v1) \n 0.2 1e-6 \n 0.25 nan \n")
    with pytest.raises(tables.SweepError):
        tables.read_wrdata(path, ["i(v1)"])
    path.write_text(" v-sweep i(v2) \n 0.2 1e-6 \n 0.25 1e-6 \n")
    with pytest.raises(tables.SweepError):
        tables.read_wrdata(path, ["i(v1)"])


def test_good_output(tmp_path):
    path = tmp_path / "switches.txt"
    path.write_text(" v-sweep i(v1) \n 0.2 1e-6 \n 0.25 -2e-6 \n")
    columns = tables.read_wrdata(path, ["i(v1)"])
    assert columns["i(v1)"].tolist() == [1e-6, -2e-6]


def test_delays_missing_or_garbled():
    log = "delay_tphl_w1 = 2e-11\ndelay_tplh_w1 = 3e-11\n"
    rows = tables.parse_delays(log, [1])
    assert rows[0]["tpd_s"] == pytest.approx(2.5e-11)
    with pytest.raises(tables.SweepError):
        tables.parse_delays("delay_tphl_w1 = 2e-11\n", [1])
    with pytest.raises(tables.SweepError):
        tables.parse_delays(log + "delay_tphl_w2 = tphl_w2\n", [1])
