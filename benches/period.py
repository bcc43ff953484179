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

# Levels of the grid, in pairs -v, +v that keep the state near zero. Each level is
# converted for a group of periods whose references follow an ideal first-order loop
# from the state that the deck has reached, as a conversion at that level chooses them,
# so the measured windows see the decisions, the history and the states of a
# conversion. The first period of a group follows a window of another level and is not
# measured. NOMINAL_K, the state step per volt over a window, only sets the decisions.
GRID_MV = (200, 180, 150, 120, 90, 60, 30)
NOMINAL_K = 0.65
GROUP_PERIODS = 5
STEP_WINDOW_S = 500e-9
STEP_INPUT_V = 0.2

# An input window after the direct or the crossed reference, and a reference window,
# direct or crossed, after an input window that followed the direct or the crossed one.
EDGES = ("input_after_direct", "input_after_crossed", "direct_after_direct", "direct_after_crossed",
         "crossed_after_direct", "crossed_after_crossed")

CONTROLS = ("pd", "sel_in", "sel_refd", "sel_refx", "sel_zero", "int_reset", "strobe", "chop", "dem")

PERIOD_DECK = """{title}
.include "{header}"
.include "{netlist}"
.include "{root}/cells/adc.spice"

* the converter comes first, as in the conversion deck, so that both draw the same mismatch
xadc vdd 0 vinp vinn refp refn vcm pd sel_in sel_refd sel_refx sel_zero int_reset chop dem strobe comp adc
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
wrdata {state_file} v(xadc.intp) v(xadc.intn) v(sel_in) v(strobe) v(chop)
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
    """Periods as (level in mV, reference crossed, chop high, measured): in each chop
    state a period at 0 mV, then a group at every level; then a period at 0 mV in each
    chop state again, which makes a second chop swap at another state. Both swaps take
    a period at 0 mV.

    A group opens with a steering period at whatever input level brings the nominal
    state to where the loop at v takes its rarer reference right after the run-in, so
    that every kind a conversion at v has is measured: the run-in at v takes the
    common reference, and the measured periods follow the loop from there."""
    periods = []
    state = 0.0

    def add(level, crossed, chop, measured):
        nonlocal state
        state += NOMINAL_K * (level / 1000 + (-VREF_V if crossed else VREF_V))
        periods.append((float(level), bool(crossed), chop, measured))

    def loop(level, chop, measured):
        add(level, state + NOMINAL_K * level / 1000 > 0, chop, measured)

    def steer(target, chop):
        reach = 2 * NOMINAL_K * VREF_V
        while abs(target - state) > 1e-9:
            change = max(-reach, min(reach, target - state))
            crossed = change < 0
            add(round(1000 * (change / NOMINAL_K + (VREF_V if crossed else -VREF_V)), 9), crossed, chop, False)

    first_swap = None
    for chop in (False, True):
        if chop:
            first_swap = state
        loop(0.0, chop, False)
        for level in levels_mv:
            # half a common step past the point where the rarer reference is taken
            v = abs(level) / 1000
            target = NOMINAL_K * (VREF_V - 2 * v) - NOMINAL_K * (VREF_V - v) / 2
            steer(target if level >= 0 else -target, chop)
            loop(level, chop, False)
            for _ in range(GROUP_PERIODS - 1):
                loop(level, chop, True)

    # the second swap one reference step away from the first
    step = NOMINAL_K * VREF_V
    steer(first_swap - step if first_swap > 0 else first_swap + step, False)
    loop(0.0, True, False)
    return periods


def swap_indices(periods):
    """Periods that open the chop-high state."""
    return [index for index in range(1, len(periods)) if periods[index][2] and not periods[index - 1][2]]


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
                            ("sel_in", vdd), ("chop", vdd if chop else 0), ("dem", vdd if index % 2 else 0)):
            waves[name].set(start, value)
        waves["strobe"].set(start + 3 * CLOCK_S, vdd)
        waves["strobe"].set(start + 4 * CLOCK_S, 0)
        waves["sel_in"].set(start + 4 * CLOCK_S, 0)
        waves["sel_refx" if crossed else "sel_refd"].set(start + 4 * CLOCK_S, vdd)
    end = FIRST_PERIOD_S + len(periods) * PERIOD_S
    for name, value in (("sel_refd", 0), ("sel_refx", 0), ("sel_zero", vdd), ("dem", 0)):
        waves[name].set(end, value)

    lines = []
    for name in CONTROLS:
        lines.append(f"v{name}_q {name}_q 0 pwl({pwl(waves[name].points)})")
        lines.append(f"r{name} {name}_q {name} 500")
    input_p = pwl([(time, 0.4 + value / 2) for time, value in level.points])
    input_n = pwl([(time, 0.4 - value / 2) for time, value in level.points])
    return "\n".join(lines) + "\n", input_p, input_n, end


def period_deck(header, netlist, periods, vdd, state_file="period_state.txt"):
    controls, input_p, input_n, end = control_sources(periods, vdd)
    return PERIOD_DECK.format(title="Monitor ADC period bench: window edges with forced references",
                              header=header, netlist=netlist, root=ROOT, input_p=input_p,
                              input_n=input_n, controls=controls, stop=end + CLOCK_S, state_file=state_file)


def split_levels(levels_mv, parts):
    """The levels for parts period decks run side by side: the pairs -v, +v dealt out
    from the largest v, forth and back over the decks so that their lengths come out
    alike, and 0 mV with the first deck. Every deck has its own two chop swaps."""
    magnitudes = sorted({abs(float(level)) for level in levels_mv if level != 0}, reverse=True)
    if any(-level not in levels_mv for level in levels_mv):
        raise ValueError("the levels do not come in pairs -v, +v")
    if not 1 <= parts <= max(1, len(magnitudes)):
        raise ValueError(f"{len(magnitudes)} pairs of levels cannot fill {parts} decks")
    decks = [[] for _ in range(parts)]
    order = list(range(parts)) + list(reversed(range(parts)))
    for index, magnitude in enumerate(magnitudes):
        decks[order[index % len(order)]] += [-magnitude, magnitude]
    if 0 in levels_mv:
        decks[0].append(0.0)
    return decks


def state_file(part, parts):
    """The waveform file of period deck part of parts."""
    return "period_state.txt" if parts == 1 else f"period_state_{part}.txt"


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


def _ref(crossed):
    return "crossed" if crossed else "direct"


def edge_table(periods, input_steps, reference_steps, dc_step):
    """Excess state change (V) of every edge kind at every measured level, per chop
    state: {chop: {level_mv: {edge: excess}}}, the mean over the group's windows of each
    kind. dc_step(level_mv, chop) is the state change that the DC current gives over a
    window. A reference kind that the loop does not take at a level (a direct reference
    after a direct one above 0 mV, for example) takes the same reference after the
    other one; any other kind missing at a level lies on the line through the levels
    that have it."""
    return fill_edges(edge_samples(periods, input_steps, reference_steps, dc_step))


def edge_samples(periods, input_steps, reference_steps, dc_step, samples=None):
    """The excess of every measured window, added to samples: {chop: {level_mv: {edge: [excess]}}}."""
    samples = {False: {}, True: {}} if samples is None else samples
    for index, (level, crossed, chop, measured) in enumerate(periods):
        if not measured:
            continue
        before = _ref(periods[index - 1][1])
        entry = samples[chop].setdefault(level, {})
        entry.setdefault(f"input_after_{before}", []).append(input_steps[index] - dc_step(level, chop))
        reference = -VREF_V * 1000 if crossed else VREF_V * 1000
        entry.setdefault(f"{_ref(crossed)}_after_{before}", []).append(reference_steps[index] - dc_step(reference, chop))
    return samples


def fill_edges(samples):
    """The edge table from the samples of edge_samples, with the fill rules of edge_table."""
    table = {False: {}, True: {}}
    for chop, levels in samples.items():
        if not levels:
            continue
        table[chop] = {level: {kind: float(np.mean(values)) for kind, values in entry.items()}
                       for level, entry in levels.items()}
        for level, entry in table[chop].items():
            for kind in EDGES:
                head, _, after = kind.rpartition("_")
                other = f"{head}_{'direct' if after == 'crossed' else 'crossed'}"
                if kind not in entry and not kind.startswith("input") and other in samples[chop][level]:
                    entry[kind] = float(np.mean(samples[chop][level][other]))
    for chop, levels in table.items():
        for kind in EDGES:
            known = sorted(level for level, entry in levels.items() if kind in entry)
            if levels and not known:
                raise ValueError(f"chop {int(chop)}: no level has a {kind} edge")
            for level, entry in levels.items():
                if kind not in entry:
                    entry[kind] = float(np.interp(level, known, [levels[at][kind] for at in known]))
    return table


def period_states(wave, count):
    """The state at the start of each of count periods."""
    return np.interp(FIRST_PERIOD_S + np.arange(count) * PERIOD_S, wave["time"], wave["state"])


def swap_terms(periods, input_steps, states, dc_step, table):
    """The chop swap's own excess (V) and the share of the state that it takes, from
    the two swaps of the sequence (see swap_points and fit_swap)."""
    return fit_swap(swap_points(periods, input_steps, states, dc_step, table))


def swap_points(periods, input_steps, states, dc_step, table):
    """(state, own excess) in V at the two swaps of the sequence. The first input window
    after a swap carries, beyond its DC step, the chop-low edge of the input after the
    last reference with the opposite sign (see model.adc.Edges), the swap's own excess,
    and minus the share of the state that the output crossing shares between the
    capacitors and the transconductor's output nodes. The chop-low edge of the input -v
    after a reference, turned around, is the chop-high edge of the input v after the
    other reference."""
    indices = swap_indices(periods)
    if len(indices) != 2 or any(periods[index][0] != 0 for index in indices):
        raise ValueError("the sequence must hold two chop swaps, each into a period at 0 mV")
    points = []
    for index in indices:
        other = f"input_after_{_ref(not periods[index - 1][1])}"
        points.append((states[index], input_steps[index] - dc_step(0.0, True) - table[True][0.0][other]))
    return points


def fit_swap(points):
    """The swap's excess at zero state and its share of the state, the line own =
    excess - share * state through the swaps' points (least squares beyond two), which
    must span 50 mV of state or more."""
    states = np.array([state for state, _ in points])
    own = np.array([value for _, value in points])
    spread = states.max() - states.min()
    if len(points) < 2 or spread < 0.05:
        raise ValueError(f"the chop swaps came {1000 * spread:.1f} mV of state apart, too close for a slope")
    slope, excess = np.polyfit(states, own, 1)
    return float(excess), float(-slope)


def decks(header, netlist, vdd, levels_mv, parts=1):
    """The DC, step and period decks, as (file name, text)."""
    common = dict(header=header, netlist=netlist, root=ROOT, step_input=STEP_INPUT_V)
    return [("period_dc.sp", DC_DECK.format(points=dc_points(dc_inputs(levels_mv)), **common)),
            ("period_step.sp", STEP_DECK.format(**common))] + period_decks(header, netlist, vdd, levels_mv, parts)


def period_decks(header, netlist, vdd, levels_mv, parts=1):
    """The period decks of split_levels(levels_mv, parts), as (file name, text)."""
    if parts == 1:
        return [("periods.sp", period_deck(header, netlist, sequence(levels_mv), vdd))]
    return [(f"periods_{part}.sp", period_deck(header, netlist, sequence(levels), vdd, state_file(part, parts)))
            for part, levels in enumerate(split_levels(levels_mv, parts))]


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


def read_edges(folder, levels_mv, dc_step, parts=1):
    """The edge table and the swap's terms (excess in V, share of the state) from the
    waveforms of the period decks of split_levels(levels_mv, parts). The windows of all
    decks make one table, and the swap's terms are the line through the two swaps of
    every deck."""
    samples, runs = {False: {}, True: {}}, []
    for part, levels in enumerate(split_levels(levels_mv, parts) if parts > 1 else [levels_mv]):
        periods = sequence(levels)
        wave = read_wave(folder / state_file(part, parts))
        input_steps, reference_steps = window_steps(wave, len(periods))
        edge_samples(periods, input_steps, reference_steps, dc_step, samples)
        runs.append((periods, input_steps, period_states(wave, len(periods))))
    table = fill_edges(samples)
    if 0.0 not in table[True]:
        raise ValueError("the period deck measured no level at 0 mV, which the swap needs")
    points = [point for periods, input_steps, states in runs
              for point in swap_points(periods, input_steps, states, dc_step, table)]
    return table, fit_swap(points)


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


def loop_shares(vin_mv, periods=4096):
    """Shares of the periods of an ideal first-order loop at vin_mv by the reference
    before the input window and the period's own: {(before crossed, crossed): share}."""
    counts = {(before, crossed): 0 for before in (False, True) for crossed in (False, True)}
    state, before = 0.0, False
    for _ in range(periods):
        state += vin_mv / 1000
        crossed = state > 0
        state += -VREF_V if crossed else VREF_V
        counts[(before, crossed)] += 1
        before = crossed
    return {key: count / periods for key, count in counts.items()}


def fraction_error_lsb(table, dc_step, vin_mv, chop, periods=64):
    """Fractional code error at 2^n periods that windows with these edges give at
    vin_mv, with the edge kinds in the shares of an ideal loop: N (a + b_direct) /
    (b_direct - b_crossed) less the crossed share, where a, b_direct and b_crossed are
    the mean steps of the input and the two reference windows."""
    entry = table[chop][vin_mv]
    shares = loop_shares(vin_mv)
    crossed_share = (vin_mv / 1000 + VREF_V) / (2 * VREF_V)
    input_step = dc_step(vin_mv, chop) + crossed_share * entry["input_after_crossed"] \
        + (1 - crossed_share) * entry["input_after_direct"]
    steps = {}
    for crossed in (False, True):
        weight = {before: shares[(before, crossed)] for before in (False, True)}
        total = sum(weight.values())
        mean = (sum(weight[before] * entry[f"{_ref(crossed)}_after_{_ref(before)}"] for before in weight) / total
                if total else 0.5 * sum(entry[f"{_ref(crossed)}_after_{_ref(before)}"] for before in weight))
        steps[crossed] = dc_step((-1 if crossed else 1) * VREF_V * 1000, chop) + mean
    direct, crossed = steps[False], steps[True]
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
    print(f"swap_excess_mv = {1000 * swap[0]:.4f}")
    print(f"swap_state_share = {swap[1]:.5f}")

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
