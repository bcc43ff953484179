#!/usr/bin/env python3
"""Fractional code of a conversion from its final integrator state."""
import os
import re
import sys
from pathlib import Path

import numpy as np

THRESHOLD_V = 0.8
CONVERSION_START_S = 10.5e-6
DECISION_DELAY_S = 100e-9
VREF_V = 0.2


def read_state(path, signals=("comp", "strobe", "chop")):
    """wrdata columns: time and value of intp, intn and the three signals."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 10:
            raise ValueError(f"{path}:{number}: expected 10 columns, got {len(fields)}")
        rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise ValueError(f"{path}: no waveform")
    data = np.array(rows)
    wave = {"time": data[:, 0], "state": data[:, 1] - data[:, 3]}
    for index, name in enumerate(signals):
        wave[name] = data[:, 5 + 2 * index]
    return wave


def rising_edges(time, signal, after):
    above = signal > THRESHOLD_V
    edges = []
    for index in np.nonzero(~above[:-1] & above[1:])[0]:
        first, second = signal[index], signal[index + 1]
        crossing = time[index] + (THRESHOLD_V - first) / (second - first) * (time[index + 1] - time[index])
        if crossing > after:
            edges.append(crossing)
    return np.array(edges)


def fractional_code(wave, vin_mv):
    """Returns (fraction, error in LSB, one code of state in V, periods, up count).

    Each period adds K(Vin + Vref) to the state after a low decision and K(Vin - Vref)
    after a high one, so their difference within one chop state is one code of state,
    2 K Vref, and the final state over it is the fraction above the up count."""
    time, state = wave["time"], wave["state"]
    strobes = rising_edges(time, wave["strobe"], CONVERSION_START_S)
    periods = len(strobes) - 1
    if periods < 64 or periods & (periods - 1):
        raise ValueError(f"{len(strobes)} strobes: expected 2^n conversion strobes and one for the residue")
    period_s = float(np.median(np.diff(strobes[:periods])))
    clock_s = period_s / 8

    # strobe rises at clock 3 of each period and at clock 1 after the last
    starts = strobes[:periods] - 3 * clock_s
    ends = np.append(starts[1:], strobes[periods] - clock_s)
    steps = np.interp(ends, time, state) - np.interp(starts, time, state)
    decisions = np.interp(strobes[:periods] + DECISION_DELAY_S, time, wave["comp"]) > THRESHOLD_V
    chopped = np.interp((starts + ends) / 2, time, wave["chop"]) > THRESHOLD_V

    estimates, weights = [], []
    for group in (chopped, ~chopped):
        high = steps[group & decisions]
        low = steps[group & ~decisions]
        if len(high) and len(low):
            estimates.append(low.mean() - high.mean())
            weights.append(len(high) * len(low) / (len(high) + len(low)))
    if not estimates:
        raise ValueError("no chop state has decisions of both signs, so the code step is unknown")
    code_step = float(np.average(estimates, weights=weights))
    if code_step <= 0:
        raise ValueError(f"code step of {code_step:.4g} V: the reference does not oppose the decision")

    up = int(decisions.sum())
    final = float(np.interp(strobes[periods], time, state))
    fraction = up + final / code_step
    ideal = (vin_mv + 200) / (400 / periods)
    return fraction, fraction - ideal, code_step, periods, up


def read_input_mv(log):
    values = re.findall(r"(?m)^vin_mv = (\S+)\s*$", log)
    if len(values) != 1:
        raise ValueError(f"the deck printed {len(values)} values of vin_mv, not one")
    return float(values[0])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vin_mv = read_input_mv((folder / "run.log").read_text())
    fraction, error, code_step, periods, up = fractional_code(read_state(folder / "state.txt"), vin_mv)
    print(f"up_count = {up}")
    print(f"code_step_mv = {1000 * code_step:.3f}")
    print(f"k_conversion = {code_step / (2 * VREF_V):.4f}")
    print(f"fraction_code = {fraction:.4f}")
    print(f"fraction_error_lsb = {error:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"conversion_fraction: {error}", file=sys.stderr)
        sys.exit(1)
