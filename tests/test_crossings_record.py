import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import crossings_record  # noqa: E402

CASE = ROOT / "tests/cases/crossings_out"
CONFIG = ROOT / "tests/cases/crossings.toml"
INL = "INL at n = 10, with the window edges (LSB)"


@pytest.fixture
def out(tmp_path):
    return Path(shutil.copytree(CASE, tmp_path / "out"))


def missed(out):
    corners = crossings_record.read_corners(CONFIG)
    return crossings_record.misses(crossings_record.collect(out, corners), corners)


# known misses of the case folder: phase margin 45 deg, Ron at exactly 5 kohm, no bias run
# (both of its figures) and the model's INL of 1.8 LSB, all at typical_hot

def test_known_misses():
    found = {(block, label, corner): reason for block, label, corner, reason in missed(CASE)}
    assert len(found) == 6
    # the odd-part budget of the stretch row, 0.29 %
    assert found[("Core", "Gm linearity, odd part (%)", "slow_hv")] == "0.35 against at most 0.29"
    assert found[("CMFB", "Phase margin (deg)", "typical_hot")] == "45.0 against at least 50"
    assert found[("Mux", "Ron, 0.3 to 0.5 V (kohm)", "typical_hot")] == "5.00 against under 5"
    assert found[("Bias", "Transconductor current ib_ota (uA)", "typical_hot")] == "no run log"
    assert found[("Model", INL, "typical_hot")] == "1.80 against at most 1.5"


def test_corners_in_the_order_of_the_configuration():
    corners = crossings_record.read_corners(CONFIG)
    assert list(corners) == ["slow_hv", "typical_hot"]
    assert corners["slow_hv"] == "ss, 1.98 V, -40 C, res high, cap high"
    assert corners["typical_hot"] == "tt, 1.8 V, 85 C"


# budget edges

def test_budget_edges():
    under = crossings_record.Budget(high=5, below=True)
    at_most = crossings_record.Budget(high=5)
    at_least = crossings_record.Budget(low=50)
    assert not under.holds(5.0) and under.holds(4.99)
    assert at_most.holds(5.0) and not at_most.holds(5.01)
    assert at_least.holds(50.0) and not at_least.holds(49.9)


# worst value, whatever the order

def test_worst_in_both_orders():
    step = crossings_record.Budget(0.6, 1.0)
    margin = crossings_record.Budget(low=50)
    leakage = crossings_record.Budget(high=10, below=True)
    assert crossings_record.worst([0.7, 0.95], step) == 0.95
    assert crossings_record.worst([0.95, 0.7], step) == 0.95
    assert crossings_record.worst([0.62, 0.95], step) == 0.62
    assert crossings_record.worst([81.5, 45.0], margin) == 45.0
    assert crossings_record.worst([45.0, 81.5], margin) == 45.0
    assert crossings_record.worst([1.01, 0.53], leakage) == 1.01
    assert crossings_record.worst([0.53, 1.01], leakage) == 1.01


def test_worst_with_a_value_missing_is_missing():
    assert crossings_record.worst([60.0, None], crossings_record.Budget(low=50)) is None


# a run without a value is a miss, never a pass

def test_missing_log_is_a_miss(out):
    (out / "spec/comparator_tran/slow_hv/run.log").unlink()
    found = [(block, label, corner) for block, label, corner, _ in missed(out)]
    assert ("Comparator", "Decision for 1 mV (ns)", "slow_hv") in found
    assert ("Comparator", "Kickback (mV)", "slow_hv") in found


def test_garbled_figure_is_a_miss(out):
    log = out / "spec/core_dc/slow_hv/run.log"
    log.write_text(log.read_text().replace("k = 9.5e-01", "k = nan"))
    assert ("Core", "Integrator step K", "slow_hv", "no k") in missed(out)


def test_failed_simulation_is_a_miss(out):
    log = out / "spec/mux_dc/slow_hv/run.log"
    log.write_text(log.read_text() + "Traceback (most recent call last):\n")
    reasons = {reason for block, _, corner, reason in missed(out) if block == "Mux" and corner == "slow_hv"}
    assert reasons == {"the simulation failed"}


# the written record

def test_record_names_its_writer_and_marks_misses(tmp_path):
    path = tmp_path / "record.md"
    crossings_record.main([str(CASE), "--config", str(CONFIG), "--record", str(path), "--command", "make crossings"])
    text = path.read_text()
    assert "tools/crossings_record.py" in text.splitlines()[0] and "make crossings" in text.splitlines()[0]
    assert "| Phase margin (deg) | at least 50 | 81.5 | **45.0** miss | 45.0 |" in text


def written(out, *options):
    path = out.parent / "record.md"
    crossings_record.main([str(out), "--config", str(CONFIG), "--record", str(path), *options])
    return path.read_text()


def row(text, label, block="Model"):
    section = text.split(f"\n## {block} (")[1].split("\n## ")[0]
    found = [line for line in section.splitlines() if line.startswith(f"| {label} |")]
    assert len(found) == 1
    return found[0]


# the model's figures

def test_model_inl_worst_in_both_orders(out):
    assert row(written(out), INL) == f"| {INL} | at most 1.5 | 1.20 | **1.80** miss | 1.80 |"

    slow, hot = (out / f"spec/model_blocks/{corner}/command.log" for corner in ("slow_hv", "typical_hot"))
    slow_text, hot_text = slow.read_text(), hot.read_text()
    slow.write_text(hot_text)
    hot.write_text(slow_text)
    assert row(written(out), INL) == f"| {INL} | at most 1.5 | **1.80** miss | 1.20 | 1.80 |"
    assert ("Model", INL, "slow_hv", "1.80 against at most 1.5") in missed(out)
    assert not [corner for block, label, corner, _ in missed(out) if label == INL and corner == "typical_hot"]


def test_model_figures_of_the_case():
    results = crossings_record.collect(CASE, crossings_record.read_corners(CONFIG))["Model"]
    assert results["inl_dc_lsb"]["slow_hv"] == (0.95, "")
    assert results["k"]["typical_hot"] == (0.68, "")
    assert results["peak_state_mv"]["typical_hot"] == (362.0, "")


def test_model_step_shares_the_core_budget():
    budgets = {(block.name, figure.name): figure.budget for block in crossings_record.BLOCKS for figure in block.figures}
    assert budgets[("Model", "k")] is budgets[("Core", "k")]
    assert budgets[("Model", "inl_dc_lsb")] is None


def test_model_state_over_500_mv_is_a_miss(out):
    log = out / "spec/model_blocks/slow_hv/command.log"
    log.write_text(log.read_text().replace("peak_state_mv = 341.00", "peak_state_mv = 512.00"))
    assert ("Model", "Largest state at n = 10 (mV)", "slow_hv", "512 against at most 500") in missed(out)


def test_missing_model_run_reads_missing(out):
    shutil.rmtree(out / "spec/model_blocks/slow_hv")
    reasons = {label: reason for block, label, corner, reason in missed(out) if block == "Model" and corner == "slow_hv"}
    assert len(reasons) == 4 and set(reasons.values()) == {"no run log"}
    assert row(written(out), INL) == f"| {INL} | at most 1.5 | missing | **1.80** miss | missing |"


def test_garbled_model_figure_reads_missing(out):
    log = out / "spec/model_blocks/slow_hv/command.log"
    log.write_text(log.read_text().replace("inl_lsb = 1.2000", "inl_lsb = 1.2O00"))
    assert ("Model", INL, "slow_hv", "no inl_lsb") in missed(out)
    assert row(written(out), INL) == f"| {INL} | at most 1.5 | missing | **1.80** miss | missing |"


def test_failed_model_run_reads_failed(out):
    log = out / "spec/model_blocks/slow_hv/command.log"
    log.write_text(log.read_text() + "model: the block deck printed k 2 times, not once\n")
    reasons = {reason for block, _, corner, reason in missed(out) if block == "Model" and corner == "slow_hv"}
    assert reasons == {"the simulation failed"}
    assert row(written(out), INL) == f"| {INL} | at most 1.5 | failed | **1.80** miss | missing |"


def test_model_run_that_stopped_early_reads_failed(out):
    log = out / "spec/model_blocks/slow_hv/command.log"
    log.write_text(log.read_text().split("inl_lsb")[0])
    reasons = {label: reason for block, label, corner, reason in missed(out) if block == "Model" and corner == "slow_hv"}
    assert len(reasons) == 4 and set(reasons.values()) == {"the run did not finish"}
    assert row(written(out), "Integrator step K").endswith("| failed | 0.680 | missing |")


# transconductor current against its typical value

def test_ib_ota_budget_both_sides():
    budget = crossings_record.ib_budget(2.00)
    assert budget.holds(2.05) and budget.holds(1.85)
    assert not budget.holds(2.3) and not budget.holds(1.75)
    assert crossings_record.worst([2.05, 2.3], budget) == 2.3
    assert crossings_record.worst([2.3, 2.05], budget) == 2.3
    assert crossings_record.worst([1.75, 2.05], budget) == 1.75
    assert crossings_record.worst([2.05, 1.75], budget) == 1.75


def test_ib_ota_met_and_missed(out):
    label = "Transconductor current ib_ota (uA)"
    (out / "spec/bias_startup/typical_hot").mkdir()
    (out / "spec/bias_startup/typical_hot/run.log").write_text("settle_us = 0.48\nib_ota_ua = 2.3\n")
    found = [(corner, reason) for block, figure, corner, reason in missed(out) if figure == label]
    assert found == [("typical_hot", "2.30 against 2.00 ± 10 %")]
    text = written(out)
    assert row(text, label, "Bias") == f"| {label} | 2.00 ± 10 % | 2.05 | **2.30** miss | 2.30 |"
    assert "taken here as 2.00 uA (the writer's default)" in text


def test_typical_ib_ua_moves_the_budget(out):
    label = "Transconductor current ib_ota (uA)"
    text = written(out, "--typical-ib-ua", "2.3")
    assert row(text, label, "Bias").startswith(f"| {label} | 2.30 ± 10 % | **2.05** miss |")
    assert "taken here as 2.30 uA (from --typical-ib-ua)" in text


def test_typical_ib_ua_that_is_no_current_is_an_error(out):
    for value in ("0", "-2", "nan"):
        with pytest.raises(ValueError):
            written(out, "--typical-ib-ua", value)
