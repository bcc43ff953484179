import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

GOOD_LOG = """failed at 79.000 us: start while off: chop high from period 33 (steady 1), expected from 32
checks = 461
failures = 1
logic_tb.sv:700: $finish called at 41465625000 (1ps)
"""
RESET_LOG = "reset_cycles = 20000\nreset_unknowns = 0\n"


def copy_bench(folder):
    """The controller, the bench script and its testbenches, laid out as in the project."""
    (folder / "rtl").mkdir()
    shutil.copy(ROOT / "rtl/controller.sv", folder / "rtl")
    shutil.copytree(ROOT / "benches/logic", folder / "benches/logic")
    shutil.copy(ROOT / "benches/logic.py", folder / "benches")


def run_bench(folder, signoff_dir):
    environment = {**os.environ, "SIGNOFF_DIR": str(signoff_dir)}
    return subprocess.run([sys.executable, "benches/logic.py"], cwd=folder, env=environment,
                          capture_output=True, text=True)


def figures_of(stdout):
    """The last three lines, which must be the bench's figures in this order."""
    lines = stdout.strip().splitlines()[-3:]
    names = [line.split(" = ")[0] for line in lines]
    assert names == ["failures", "checks", "reset_unknowns"], stdout
    return {line.split(" = ")[0]: int(line.split(" = ")[1]) for line in lines}


# reading the testbench logs

def test_summary_of_good_logs():
    figures, failed = logic.summarise(GOOD_LOG, RESET_LOG)
    assert figures == {"checks": 461, "failures": 1, "reset_unknowns": 0}
    assert failed == [GOOD_LOG.splitlines()[0]]


def test_reset_count_read():
    figures, _ = logic.summarise(GOOD_LOG, "reset_unknowns = 37\n")
    assert figures["reset_unknowns"] == 37


def test_missing_failures_line_fails():
    with pytest.raises(ValueError):
        logic.summarise(GOOD_LOG.replace("failures = 1\n", ""), RESET_LOG)


def test_missing_reset_line_fails():
    with pytest.raises(ValueError):
        logic.summarise(GOOD_LOG, "reset_cycles = 20000\n")


@pytest.mark.parametrize("value", ["x", "1.5", "-3", "", "12 of 461"])
def test_garbled_count_fails(value):
    with pytest.raises(ValueError):
        logic.summarise(GOOD_LOG.replace("failures = 1", f"failures = {value}"), RESET_LOG)


def test_repeated_count_fails():
    with pytest.raises(ValueError):
        logic.summarise(GOOD_LOG + "checks = 461\n", RESET_LOG)


def test_no_checks_fails():
    with pytest.raises(ValueError):
        logic.summarise(GOOD_LOG.replace("checks = 461", "checks = 0"), RESET_LOG)


# the bench script

def test_failing_compile_exits_nonzero(tmp_path):
    copy_bench(tmp_path)
    rtl = tmp_path / "rtl/controller.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", "endmodul"))
    done = run_bench(tmp_path, tmp_path / "run")
    assert done.returncode != 0
    assert "failures =" not in done.stdout
    assert "iverilog failed" in done.stderr


def test_bench_passes(tmp_path):
    # the project's own files, as signoff runs them
    done = run_bench(ROOT, tmp_path)
    assert done.returncode == 0, done.stderr
    figures = figures_of(done.stdout)
    assert figures["failures"] == 0, done.stdout
    assert figures["reset_unknowns"] == 0
    assert figures["checks"] >= 400


def test_chop_late_fault_fails_the_bench(tmp_path):
    copy_bench(tmp_path)
    patch = ROOT / "tests/faults/controller_chop_late.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    done = run_bench(tmp_path, tmp_path / "run")
    assert done.returncode == 0, done.stderr
    figures = figures_of(done.stdout)
    assert figures["failures"] > 0
    assert "chop high from period 33" in done.stdout
    assert figures["reset_unknowns"] == 0
