#!/usr/bin/env python3
"""Controller logic bench: the self-checking testbench and the reset test in Icarus."""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/controller.sv"
TESTBENCHES = ROOT / "benches/logic"

# testbenches and their sources besides the controller
RUNS = {
    "logic_tb": ["logic_tb.sv", "analog_model.sv"],
    "reset_tb": ["reset_tb.sv"],
}


def read_counts(log, names):
    """Each named count of a testbench log, printed exactly once as 'name = N'."""
    counts = {}
    for name in names:
        values = re.findall(rf"(?m)^{name} = (.*?)\s*$", log)
        if len(values) != 1:
            raise ValueError(f"the log has {len(values)} lines '{name} = ...', not one")
        if not re.fullmatch(r"\d+", values[0]):
            raise ValueError(f"{name} = {values[0]!r} is not a count")
        counts[name] = int(values[0])
    return counts


def summarise(logic_log, reset_log):
    """Figures of the two logs and the testbench's lines of failed checks."""
    figures = read_counts(logic_log, ["checks", "failures"])
    figures.update(read_counts(reset_log, ["reset_unknowns"]))
    if figures["checks"] == 0:
        raise ValueError("the testbench ran no checks")
    failed = [line for line in logic_log.splitlines() if line.startswith("failed")]
    return figures, failed


def run(command, folder, log_name):
    """One tool run in folder with its output kept in log_name; the output, or an error."""
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise RuntimeError(f"{command[0]} is not on PATH") from error
    log = done.stdout + done.stderr
    (Path(folder) / log_name).write_text(log)
    if done.returncode != 0:
        raise RuntimeError(f"{command[0]} failed with exit code {done.returncode}, see {log_name}:\n{log[-2000:]}")
    return log


def simulate(name, sources, folder):
    """Compile one testbench with the controller and run it; its log."""
    image = Path(folder) / f"{name}.vvp"
    paths = [str(TESTBENCHES / source) for source in sources] + [str(RTL)]
    run(["iverilog", "-g2012", "-Wall", "-o", str(image), *paths], folder, f"{name}_compile.log")
    return run(["vvp", "-n", str(image)], folder, f"{name}.log")


def bench(folder):
    logs = {name: simulate(name, sources, folder) for name, sources in RUNS.items()}
    figures, failed = summarise(logs["logic_tb"], logs["reset_tb"])
    for line in failed:
        print(line)
    print(f"failures = {figures['failures']}")
    print(f"checks = {figures['checks']}")
    print(f"reset_unknowns = {figures['reset_unknowns']}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        Path(folder).mkdir(parents=True, exist_ok=True)
        bench(folder)
    else:
        with tempfile.TemporaryDirectory(prefix="logic_") as scratch:
            bench(scratch)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
