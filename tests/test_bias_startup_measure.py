"""The bias_startup settling measurement on an ideal bias with known first-order lags."""
import math

import pytest

from decks import ROOT, run_bench

IDEAL_BIAS = ROOT / "tests/cases/ideal_bias.spice"


def lag_after_ramp(tau, ramp, band=0.02):
    """Settling time, after a linear ramp of the given length ends, of a first-order lag."""
    return tau * math.log(tau / ramp * (1 - math.exp(-ramp / tau)) / band)


def bias_figures(folder, tau_supply, tau_wake, alive=1):
    params = {"tau_supply": tau_supply, "tau_wake": tau_wake, "alive": alive}
    return run_bench("bias_startup", folder, params, cells=IDEAL_BIAS, kit=True)


def test_power_down_release_is_the_slower(tmp_path):
    figures = bias_figures(tmp_path, 0.5e-6, 1e-6)
    assert figures["settle_ramp_us"] == pytest.approx(lag_after_ramp(0.5, 1.0), abs=0.05)
    assert figures["settle_pd_us"] == pytest.approx(math.log(50), abs=0.05)
    assert figures["settle_us"] == pytest.approx(math.log(50), abs=0.05)
    assert figures["ib_ota_ua"] == pytest.approx(2.0, rel=0.01)
    assert figures["ib_cmfb_ua"] == pytest.approx(1.0, rel=0.01)
    assert figures["vcmo_v"] == pytest.approx(0.85, rel=0.01)


def test_supply_ramp_is_the_slower(tmp_path):
    figures = bias_figures(tmp_path, 2e-6, 1e-6)
    assert figures["settle_ramp_us"] == pytest.approx(lag_after_ramp(2.0, 1.0), abs=0.05)
    assert figures["settle_us"] == pytest.approx(lag_after_ramp(2.0, 1.0), abs=0.05)


def test_bias_that_never_starts_fails_the_limit(tmp_path):
    figures = bias_figures(tmp_path, 0.5e-6, 1e-6, alive=0)
    assert figures["settle_us"] > 10
