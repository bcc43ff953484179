import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import crossings_record  # noqa: E402

CASE = ROOT / "tests/cases/crossings_out"
CONFIG = ROOT / "tests/cases/crossings.toml"


@pytest.fixture
def out(tmp_path):
    return Path(shutil.copytree(CASE, tmp_path / "out"))


def missed(out):
    corners = crossings_record.read_corners(CONFIG)
    return crossings_record.misses(crossings_record.collect(out, corners), corners)


# known misses of the case folder: phase margin 45 deg, Ron at exactly 5 kohm and no bias run,
# all at typical_hot

def test_known_misses():
    found = {(block, corner): reason for block, _, corner, reason in missed(CASE)}
    assert len(missed(CASE)) == 3
    assert found[("CMFB", "typical_hot")] == "45.0 against at least 50"
    assert found[("Mux", "typical_hot")] == "5.00 against under 5"
    assert found[("Bias", "typical_hot")] == "no run log"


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
