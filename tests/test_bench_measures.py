"""The conversion, power and back-to-back measurements on ideal cells with known answers."""
import pytest

from decks import run_bench


def test_conversion_code_of_an_ideal_converter(tmp_path):
    figures = run_bench("conversion", tmp_path, {"vin_mv": 120})
    assert figures["wanted_code"] == 51
    assert figures["code"] == 51
    assert figures["code_error_lsb"] == 0
    assert figures["wrong_decisions"] == 0
    assert figures["decisions_checked"] > 40


def test_conversion_counts_inverted_decisions(tmp_path):
    figures = run_bench("conversion", tmp_path, {"vin_mv": 120, "comp_sign": -1})
    assert figures["wrong_decisions"] > 40


def test_conversion_negative_input(tmp_path):
    figures = run_bench("conversion", tmp_path, {"vin_mv": -120})
    assert figures["wanted_code"] == 12
    assert figures["code_error_lsb"] == 0
    # the state peaks near 2.25 reference steps of K*200 mV = 150 mV
    assert 150 < figures["peak_diff_mv"] < 340


def test_conversion_error_of_a_swapped_integrator(tmp_path):
    figures = run_bench("conversion", tmp_path, {"vin_mv": 120, "gm_sign": -1})
    assert figures["code_error_lsb"] >= 10


def test_conversion_without_clock_reports_full_error(tmp_path):
    figures = run_bench("conversion", tmp_path, {"vin_mv": 60},
                        edits=[("aclk clk_rate clk_d clock_8mhz", "aclk clk_d clock_stuck\n.model clock_stuck d_pulldown")])
    assert figures["code_error_lsb"] == 64
    assert figures["wrong_decisions"] == 65



def test_conversion_at_8_bits(tmp_path):
    figures = run_bench("conversion", tmp_path, {"vin_mv": 120, "bits": 8})
    assert figures["wanted_code"] == 204
    assert figures["code"] == 204
    assert figures["wrong_decisions"] == 0
    assert figures["decisions_checked"] > 160


def test_conversion_at_8_bits_without_clock_reports_full_error(tmp_path):
    figures = run_bench("conversion", tmp_path, {"vin_mv": 60, "bits": 8},
                        edits=[("aclk clk_rate clk_d clock_8mhz", "aclk clk_d clock_stuck\n.model clock_stuck d_pulldown")])
    assert figures["code_error_lsb"] == 256
    assert figures["wrong_decisions"] == 257

def test_power_figures_of_known_loads(tmp_path):
    figures = run_bench("power", tmp_path)
    # 1.8 V across 1.8 Mohm in power-down
    assert figures["idd_pd_ua"] == pytest.approx(1.0, rel=0.01)
    # 10 uA settling as 1 - exp(-t/1 us) reaches 2 % after ln(50) us
    assert figures["bias_settle_us"] == pytest.approx(3.91, abs=0.1)
    assert figures["wakeup_us"] == pytest.approx(3.91, abs=0.1)
    assert figures["idd_active_ua"] == pytest.approx(10.0, rel=0.01)
    # ready rises 80 clocks after pd falls
    assert figures["ready_us"] == pytest.approx(10.0, abs=0.01)
    assert figures["residue_mv"] < 0.1
    # 64 periods of 110 mV leave 40 mV or -160 mV, times K = 0.75
    assert (figures["state_done_mv"] == pytest.approx(30, rel=0.05)
            or figures["state_done_mv"] == pytest.approx(120, rel=0.05))
    assert figures["residue_clear_mv"] < 0.1


def test_back_to_back_codes(tmp_path):
    figures = run_bench("back_to_back", tmp_path)
    assert figures["conversions"] == 2
    assert figures["first_code"] == 63
    assert figures["second_code"] in (31, 32)


def test_wakeup_takes_the_slower_common_mode(tmp_path):
    # common mode from 0.5 V towards 0.85 V with 2 us (1 Mohm, 2 pF), from time zero:
    # within 5 mV at 2 us * ln(350/5) = 8.50 us, 5.50 us after pd falls at 3.0 us
    figures = run_bench("power", tmp_path, {"rout": "1meg"},
                        edits=[(".ic v(xadc.intp)=0.925 v(xadc.intn)=0.775", ".ic v(xadc.intp)=0.5 v(xadc.intn)=0.5")])
    assert figures["bias_settle_us"] == pytest.approx(3.91, abs=0.1)
    assert figures["cm_settle_us"] == pytest.approx(5.50, abs=0.1)
    assert figures["wakeup_us"] == pytest.approx(5.50, abs=0.1)
