#!/usr/bin/env python3
"""Period bench: the state change of each window edge of a conversion against the DC curve."""
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import conversion_fraction  # noqa: E402
import converter_runs  # noqa: E402
from model.adc import CLOCK_S, PERIOD_S, VREF_V  # noqa: E402

# Clock edges at 62.5 ns + k x 125 ns, as the controller's clock. Power-down is
# released at edge 4 and the periods start at edge 92, 11 us later, which covers
# the controller's 80 wake-up clocks and its one period of reset.
FIRST_EDGE_S = 62.5e-9
PD_RELEASE_S = FIRST_EDGE_S + 4 * CLOCK_S
FIRST_PERIOD_S = FIRST_EDGE_S + 92 * CLOCK_S

# Flop outputs as the controller's bridges drive them: 1 ns edges through 500 ohm.
EDGE_S = 1e-9

# The input sources change level in the middle of the reference window, while
# the input path is off, so the source node settles before it is selected.
LEVEL_CHANGE_S = 6 * CLOCK_S

# Levels of the grid. Each level is converted for two periods, the reference
# direct and then crossed, so its input windows follow both references. The
# levels come in pairs -v, +v, which brings the state back to zero after each
# pair and keeps it inside 2 K v; a dummy level 0 opens each chop state so that
# every measured input window follows a reference window of the same chop state.
GRID_MV = (200, 180, 150, 120, 90, 60, 30)
STEP_WINDOW_S = 500e-9
STEP_INPUT_V = 0.2

EDGES = ("input_after_direct", "input_after_crossed", "direct", "crossed")

CONTROLS = ("pd", "sel_in", "sel_refd", "sel_refx", "sel_zero", "int_reset", "strobe", "chop")

PERIOD_DECK = """{title}
.include "{header}"
.include "{netlist}"
.include "{root}/cells/adc.spice"

* the converter comes first, as in the conversion deck, so that both draw the same mismatch
xadc vdd 0 vinp vinn refp refn vcm pd sel_in sel_refd sel_refx sel_zero int_reset chop strobe comp adc
ccomp_load comp 0 5f

vdd vdd 0 {{vdd}}

* input, reference and common mode, each through 1 kohm
vinp_source vinp_s 0 pwl({input_p})
vinn_source vinn_s 0 pwl({input_n})
vrefp_source refp_s 0 0.5
vrefn_source refn_s 0 0.3
vvcm_source vcm_s 0 0.4
rinp vinp_s vinp 1k
rinn vinn_s vinn 1k
rrefp refp_s refp 1k
rrefn refn_s refn 1k
rvcm vcm_s vcm 1k

* controls
{controls}
.control
set num_threads=1
save v(xadc.intp) v(xadc.intn) v(strobe) v(chop) v(sel_in)
tran 5n {stop:.9g} 0 10n
wrdata period_state.txt v(xadc.intp) v(xadc.intn) v(sel_in) v(strobe) v(chop)
.endc
.end
"""

DC_DECK = "Monitor ADC period bench: DC currents\n" + converter_runs.CONVERTER_AT_DC.replace(
    "{vdiff}", "vdiff vd 0 dc 0") + """
vstate xadc.intp xadc.intn dc 0
.options abstol=1e-15 reltol=1e-5
.control
set num_threads=1
{points}
alterparam chop_state = 1
reset
{points}
.endc
.end
"""

STEP_DECK = "Monitor ADC period bench: integrator step\n" + converter_runs.CONVERTER_AT_DC.replace(
    "{vdiff}", "vdiff vd 0 dc 0 pwl(0 0 2u 0 2.001u {step_input})") + """
* the clamp holds the state at zero until 1.999 us, then the integrator runs free
vstate xadc.intp mid dc 0
sclamp mid xadc.intn clamp 0 clamp_switch
vclamp clamp 0 dc 1 pwl(0 1 1.999u 1 1.9995u 0)
.model clamp_switch sw vt=0.5 vh=0 ron=1 roff=1e18
.options abstol=1e-15 reltol=1e-5
.control
set num_threads=1
tran 1n 3u
let state = v(xadc.intp) - v(xadc.intn)
meas tran step_start find state at=2u
meas tran step_end find state at=2.5005u
.endc
.end
"""


def sequence(levels_mv):
    """Periods as (level in mV, reference crossed, chop high, measured) for both chop
    states: a dummy period pair at 0 mV, then every level for two periods, direct then
    crossed."""
    periods = []
    for chop in (False, True):
        periods += [(0.0, False, chop, False), (0.0, True, chop, False)]
        for level in levels_mv:
            periods += [(float(level), False, chop, True), (float(level), True, chop, True)]
    return periods


def grid_levels(grid_mv=GRID_MV):
    """The grid in pairs -v, +v, and 0 last."""
    levels = []
    for level in grid_mv:
        levels += [-level, level]
    return levels + [0]


def pwl(points):
    return " ".join(f"{time:.10g} {value:.6g}" for time, value in points)


class _Wave:
    """A logic control as PWL points, each change a 1 ns edge from the given time."""

    def __init__(self, level):
        self.level = level
        self.points = [(0.0, level)]

    def set(self, time, level):
        if level != self.level:
            self.points += [(time, self.level), (time + EDGE_S, level)]
            self.level = level


def control_sources(periods, vdd):
    """PWL sources of the controls and the input, with the controller's sequence:
    power-down released, reset and zero input until the first period, then in every
    period four clocks of input with the strobe in the fourth and four clocks of the
    reference, and the zero input after the last."""
    waves = {name: _Wave(0.0) for name in CONTROLS}
    waves["pd"] = _Wave(vdd)
    waves["pd"].set(PD_RELEASE_S, 0.0)
    waves["sel_zero"].set(PD_RELEASE_S, vdd)
    waves["int_reset"].set(PD_RELEASE_S, vdd)
    level = _Wave(0.0)
    for index, (level_mv, crossed, chop, _) in enumerate(periods):
        start = FIRST_PERIOD_S + index * PERIOD_S
        level.set(start - PERIOD_S + LEVEL_CHANGE_S if index else 0.0, level_mv / 1000)
        for name, value in (("sel_zero", 0), ("int_reset", 0), ("sel_refd", 0), ("sel_refx", 0),
                            ("sel_in", vdd), ("chop", vdd if chop else 0)):
            waves[name].set(start, value)
        waves["strobe"].set(start + 3 * CLOCK_S, vdd)
        waves["strobe"].set(start + 4 * CLOCK_S, 0)
        waves["sel_in"].set(start + 4 * CLOCK_S, 0)
        waves["sel_refx" if crossed else "sel_refd"].set(start + 4 * CLOCK_S, vdd)
    end = FIRST_PERIOD_S + len(periods) * PERIOD_S
    for name, value in (("sel_refd", 0), ("sel_refx", 0), ("sel_zero", vdd)):
        waves[name].set(end, value)

    lines = []
    for name in CONTROLS:
        lines.append(f"v{name}_q {name}_q 0 pwl({pwl(waves[name].points)})")
        lines.append(f"r{name} {name}_q {name} 500")
    input_p = pwl([(time, 0.4 + value / 2) for time, value in level.points])
    input_n = pwl([(time, 0.4 - value / 2) for time, value in level.points])
    return "\n".join(lines) + "\n", input_p, input_n, end


def period_deck(header, netlist, periods, vdd):
    controls, input_p, input_n, end = control_sources(periods, vdd)
    return PERIOD_DECK.format(title="Monitor ADC period bench: window edges with forced references",
                              header=header, netlist=netlist, root=ROOT, input_p=input_p,
                              input_n=input_n, controls=controls, stop=end + CLOCK_S)


def dc_points(inputs_v):
    """op at each input, printing i(vstate), half of Iop - Ion."""
    lines = []
    for index, value in enumerate(inputs_v):
        lines += [f"alter vdiff dc = {value:.6g}", "op", "let current = i(vstate)",
                  f"echo \"dc_current_{index} = $&current\""]
    return "\n".join(lines)


def read_dc_currents(log, count):
    """Iop - Ion (A) at count inputs in each chop state, in the order printed."""
    values = []
    for line in log.splitlines():
        match = re.match(r"dc_current_(\d+) = (\S+)\s*$", line)
        if match:
            values.append((int(match.group(1)), 2 * float(match.group(2))))
    indices = [index for index, _ in values]
    if indices != list(range(count)) * 2:
        raise ValueError(f"the DC deck printed currents {indices}, expected 0 to {count - 1} twice")
    currents = np.array([value for _, value in values])
    return currents[:count], currents[count:]


def read_measure(log, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise ValueError(f"the step deck printed {name} {len(found)} times, not once")
    return float(found[0])


def read_wave(path):
    """wrdata columns: time and value of intp, intn, sel_in, strobe and chop."""
    return conversion_fraction.read_state(path, ("sel_in", "strobe", "chop"))


def window_steps(wave, count):
    """State change of the input and the reference window of each of count periods,
    read at the period edges. The sel_in edges of the run must fall on those edges."""
    starts = FIRST_PERIOD_S + np.arange(count) * PERIOD_S
    rises = conversion_fraction.rising_edges(wave["time"], wave["sel_in"], FIRST_PERIOD_S - CLOCK_S)
    if len(rises) < count or np.max(np.abs(rises[:count] - starts)) > 10e-9:
        raise ValueError("the input windows of the run do not start at the period edges")
    edges = np.empty(2 * count + 1)
    edges[0::2] = np.append(starts, starts[-1] + PERIOD_S)
    edges[1::2] = starts + PERIOD_S / 2
    changes = np.diff(np.interp(edges, wave["time"], wave["state"]))
    return changes[0::2], changes[1::2]


def edge_table(periods, input_steps, reference_steps, dc_step):
    """Excess state change (V) of every edge kind at every measured level, per chop
    state: {chop: {level_mv: {edge: excess}}}. dc_step(level_mv, chop) is the state
    change that the DC current gives over a window."""
    table = {False: {}, True: {}}
    for index, (level, crossed, chop, measured) in enumerate(periods):
        if not measured:
            continue
        previous_crossed = periods[index - 1][1]
        entry = table[chop].setdefault(level, {})
        kind = "input_after_crossed" if previous_crossed else "input_after_direct"
        entry[kind] = input_steps[index] - dc_step(level, chop)
        reference = -VREF_V * 1000 if crossed else VREF_V * 1000
        entry["crossed" if crossed else "direct"] = reference_steps[index] - dc_step(reference, chop)
    for chop, levels in table.items():
        for level, entry in levels.items():
            if set(entry) != set(EDGES):
                raise ValueError(f"level {level:g} mV, chop {int(chop)}: edges {sorted(entry)} measured")
    return table


def swap_excess(periods, input_steps, dc_step):
    """Excess state change (V) of the first input window after the chop swap, which the
    sequence places at 0 mV after the crossed reference of a period at 0 mV."""
    index = next(index for index, period in enumerate(periods) if period[2])
    level, _, _, measured = periods[index]
    if measured or level != 0 or periods[index - 1][0] != 0 or not periods[index - 1][1]:
        raise ValueError("the chop swap must open with a dummy period at 0 mV after the crossed reference")
    return input_steps[index] - dc_step(level, True)


def decks(header, netlist, vdd, levels_mv):
    """The DC, step and period decks, as (file name, text)."""
    common = dict(header=header, netlist=netlist, root=ROOT, step_input=STEP_INPUT_V)
    return [("period_dc.sp", DC_DECK.format(points=dc_points(dc_inputs(levels_mv)), **common)),
            ("period_step.sp", STEP_DECK.format(**common)),
            ("periods.sp", period_deck(header, netlist, sequence(levels_mv), vdd))]


def dc_inputs(levels_mv):
    return sorted({level / 1000 for level in levels_mv} | {0.0, VREF_V, -VREF_V})


def window_dc_step(vid, i_low, i_high, c_farad):
    """The state change (V) that the DC current gives over one window, at a level (mV)
    and chop state, from Iop - Ion on a grid of inputs vid (V)."""
    def dc_step(level_mv, chop):
        return float(np.interp(level_mv / 1000, vid, i_high if chop else i_low)) * PERIOD_S / 2 / c_farad
    return dc_step


def step_capacitance(step_log, current_at_step):
    """C per side (F) from the integrator step deck."""
    step = read_measure(step_log, "step_end") - read_measure(step_log, "step_start")
    if step <= 0 or current_at_step <= 0:
        raise ValueError(f"the integrator step moved by {step} V on {current_at_step} A, not up")
    return current_at_step * STEP_WINDOW_S / step


def read_edges(folder, levels_mv, dc_step):
    """The edge table and the excess of the swap from the waveform of the period deck."""
    periods = sequence(levels_mv)
    input_steps, reference_steps = window_steps(read_wave(folder / "period_state.txt"), len(periods))
    return edge_table(periods, input_steps, reference_steps, dc_step), swap_excess(periods, input_steps, dc_step)


def run(folder, header, netlist, vdd, levels_mv):
    """The three decks side by side; the edge table, C (F) and the window's DC step."""
    runs = []
    try:
        for name, text in decks(header, netlist, vdd, levels_mv):
            runs.append(converter_runs.start(text, name, folder))
        logs = [converter_runs.finish(item, folder) for item in runs]
    except BaseException:
        for _, process in runs:
            process.kill()
        raise
    inputs_v = dc_inputs(levels_mv)
    low, high = read_dc_currents(logs[0], len(inputs_v))
    c_farad = step_capacitance(logs[1], float(np.interp(STEP_INPUT_V, inputs_v, low)))
    dc_step = window_dc_step(inputs_v, low, high, c_farad)
    table, swap = read_edges(folder, levels_mv, dc_step)
    return table, swap, c_farad, dc_step


def fraction_error_lsb(table, dc_step, vin_mv, chop, periods=64):
    """Fractional code error at 2^n periods that windows with these edges give at
    vin_mv, for an ideal loop that crosses the reference with the probability p of the
    input: N (a + b_direct)/(b_direct - b_crossed) less the ideal fraction."""
    entry = table[chop][vin_mv]
    crossed_share = (vin_mv / 1000 + VREF_V) / (2 * VREF_V)
    direct = dc_step(VREF_V * 1000, chop) + entry["direct"]
    crossed = dc_step(-VREF_V * 1000, chop) + entry["crossed"]
    input_step = dc_step(vin_mv, chop) + crossed_share * entry["input_after_crossed"] \
        + (1 - crossed_share) * entry["input_after_direct"]
    if direct <= crossed:
        raise ValueError("the direct reference window does not raise the state above the crossed one")
    return periods * ((input_step + direct) / (direct - crossed) - crossed_share)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vin_mv = os.environ.get("SIGNOFF_VIN_MV")
    if vin_mv is None:
        levels = grid_levels()
    else:
        levels = [0.0] if float(vin_mv) == 0 else [-float(vin_mv), float(vin_mv), 0.0]
    table, swap, c_farad, dc_step = run(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                  float(os.environ["SIGNOFF_VDD"]), levels)
    print(f"c_pf = {1e12 * c_farad:.4f}")
    print(f"swap_excess_mv = {1000 * swap:.4f}")

    rows = ["chop,level_mv,edge,excess_mv"]
    for chop, entries in table.items():
        for level in sorted(entries):
            for edge in EDGES:
                rows.append(f"{int(chop)},{level:g},{edge},{1000 * entries[level][edge]:.5f}")
    (folder / "edges.csv").write_text("\n".join(rows) + "\n")

    shown = sorted(table[False]) if vin_mv is None else [float(vin_mv)]
    for level in shown:
        name = f"{level:g}".replace("-", "m")
        for edge in EDGES:
            excess = np.mean([table[chop][level][edge] for chop in (False, True)])
            print(f"{edge}_{name}_mv = {1000 * excess:.4f}")
        error = np.mean([fraction_error_lsb(table, dc_step, level, chop) for chop in (False, True)])
        print(f"fraction_error_{name}_lsb = {error:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        print(f"period: {error}", file=sys.stderr)
        sys.exit(1)
