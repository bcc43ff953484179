import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/flow_work"
LOGS = Path("logs/sky130hd/controller/base")
REPORTS = Path("reports/sky130hd/controller/base")

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)

CORNER_REPORT = (CASE / REPORTS / "6_corner_slack.rpt").read_text()


# routing violations

def test_route_violations_known():
    # the count after the last iteration, not the first
    assert flow_run.read_route_violations((CASE / LOGS / "5_2_route.json").read_text()) == 3


def test_route_violations_zero_is_read():
    assert flow_run.read_route_violations('{"detailedroute__route__drc_errors": 0}') == 0


@pytest.mark.parametrize("text", [
    '{"detailedroute__route__wirelength": 20423}',
    '{"detailedroute__route__drc_errors__iter:0": 383, "detailedroute__route__drc_errors__iter:1": 0}',
    '{"detailedroute__route__drc_errors": "3x"}',
    '{"detailedroute__route__drc_errors": 2.5}',
    '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": 3',
    "",
])
def test_route_violations_missing_or_garbled_fails(text):
    with pytest.raises(ValueError):
        flow_run.read_route_violations(text)


# slack at the two corners

def test_corner_slack_known():
    setup, hold = flow_run.read_corner_slacks(CORNER_REPORT)
    # setup is worst at slow and hold at fast
    assert setup == pytest.approx(-0.123, abs=1e-9)
    assert hold == pytest.approx(0.115, abs=1e-9)


def test_corner_slack_keeps_the_sign():
    setup, _ = flow_run.read_corner_slacks(CORNER_REPORT)
    assert setup < 0


def test_corner_slack_order_of_lines():
    reversed_report = "\n".join(reversed(CORNER_REPORT.splitlines()))
    assert flow_run.read_corner_slacks(reversed_report) == flow_run.read_corner_slacks(CORNER_REPORT)


@pytest.mark.parametrize("slow, fast, worst", [
    ((1.5, 0.4), (2.5, 0.3), (1.5, 0.3)),
    ((2.5, 0.3), (1.5, 0.4), (1.5, 0.3)),
    ((-0.2, -0.05), (0.7, 0.02), (-0.2, -0.05)),
    ((0.7, 0.02), (-0.2, -0.05), (-0.2, -0.05)),
])
def test_corner_slack_worst_of_either_corner(slow, fast, worst):
    report = (f"slow setup {slow[0]:.4f}\nslow hold {slow[1]:.4f}\n"
              f"fast setup {fast[0]:.4f}\nfast hold {fast[1]:.4f}\n")
    assert flow_run.read_corner_slacks(report) == pytest.approx(worst, abs=1e-9)


@pytest.mark.parametrize("line", ["fast hold", "fast setup", "slow hold", "slow setup"])
def test_corner_slack_missing_line_fails(line):
    report = "\n".join(text for text in CORNER_REPORT.splitlines() if not text.startswith(line))
    with pytest.raises(ValueError):
        flow_run.read_corner_slacks(report)


@pytest.mark.parametrize("garbled", [
    "slow setup -0.12.30",
    "slow setup 0,123",
    "slow setup nan",
    "slow setup -0.1230 ns",
    "slow setup",
    "slow setup 1000000000000000019884624838656.0000",
])
def test_corner_slack_garbled_fails(garbled):
    report = CORNER_REPORT.replace("slow setup -0.1230", garbled)
    with pytest.raises(ValueError):
        flow_run.read_corner_slacks(report)


def test_corner_slack_twice_fails():
    with pytest.raises(ValueError):
        flow_run.read_corner_slacks(CORNER_REPORT + "fast hold 0.2000\n")


def test_corner_slack_empty_fails():
    with pytest.raises(ValueError):
        flow_run.read_corner_slacks("")


# the flow's own worst slack against the corners

def test_final_metrics_agree():
    flow_run.check_final_metrics((CASE / LOGS / "6_report.json").read_text(), -0.123, 0.115)


@pytest.mark.parametrize("setup, hold", [(0.123, 0.115), (-0.123, 0.287), (-0.125, 0.115)])
def test_final_metrics_disagree_fails(setup, hold):
    with pytest.raises(ValueError):
        flow_run.check_final_metrics((CASE / LOGS / "6_report.json").read_text(), setup, hold)


@pytest.mark.parametrize("text", [
    '{"finish__timing__setup__ws": -0.123}',
    '{"finish__timing__setup__ws": -0.123, "finish__timing__hold__ws": "0.115"}',
    '{"finish__timing__setup__ws": -0.123, "finish__timing__hold__ws": NaN}',
])
def test_final_metrics_missing_or_garbled_fails(text):
    with pytest.raises(ValueError):
        flow_run.check_final_metrics(text, -0.123, 0.115)


# the three figures from a work folder

def test_figures_from_work_folder():
    assert flow_run.read_figures(CASE) == (3, pytest.approx(-0.123), pytest.approx(0.115))


@pytest.mark.parametrize("missing", [LOGS / "5_2_route.json", LOGS / "6_report.json",
                                     REPORTS / "6_corner_slack.rpt"])
def test_figures_missing_report_fails(tmp_path, missing):
    work = Path(shutil.copytree(CASE, tmp_path / "flow"))
    (work / missing).unlink()
    with pytest.raises(OSError):
        flow_run.read_figures(work)


# the script around a stand-in flow

STAND_IN = """\
finish:
\t@test -f "$(DESIGN_CONFIG)"
\t@test -f "$(POST_FINAL_REPORT_TCL)"
\t{recipe}
"""


def run_script(tmp_path, recipe):
    flow_home = tmp_path / "orfs"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text(STAND_IN.format(recipe=recipe))
    environment = dict(os.environ, FLOW_HOME=str(flow_home), SIGNOFF_DIR=str(tmp_path / "signoff"),
                       CASE=str(CASE))
    return subprocess.run([sys.executable, str(ROOT / "flow" / "run.py")], env=environment,
                          capture_output=True, text=True)


def test_script_prints_the_figures(tmp_path):
    result = run_script(tmp_path, "cp -r $(CASE)/logs $(CASE)/reports .")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["route_violations = 3", "setup_slack_ns = -0.1230",
                                          "hold_slack_ns = 0.1150"]
    assert (tmp_path / "signoff" / "flow" / "corner_slack.tcl").is_file()


def test_script_fails_with_the_flow(tmp_path):
    result = run_script(tmp_path, "cp -r $(CASE)/logs $(CASE)/reports . && false")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "flow exited" in result.stderr


def test_script_ignores_an_earlier_run(tmp_path):
    shutil.copytree(CASE, tmp_path / "signoff" / "flow")
    result = run_script(tmp_path, "true")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "5_2_route.json" in result.stderr


def test_script_fails_on_a_missing_value(tmp_path):
    recipe = ("cp -r $(CASE)/logs $(CASE)/reports . && "
              "sed -i '/fast hold/d' reports/sky130hd/controller/base/6_corner_slack.rpt")
    result = run_script(tmp_path, recipe)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "fast hold" in result.stderr
