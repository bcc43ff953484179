#!/usr/bin/env python3
"""Model bench: block sweeps of the converter netlist, the model at n = 10, and with
vin_mv set one transistor conversion at n = 6 against the model's code."""
import os
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import conversion_fraction  # noqa: E402
import converter_runs  # noqa: E402
import period  # noqa: E402
from model.adc import (EDGE_KINDS, VREF_V, Comparator, Core, Edges, convert, endpoint_inl_lsb,  # noqa: E402
                       transition_noise_lsb, transitions)

# In ngspice's HSPICE compatibility mode (ngbehavior=hsa, as the runs are set up) every
# DC point of the converter needs gmin stepping, about 0.6 s, so the curves are taken from
# slow ramps in a transient instead, up and down, whose mean cancels the current that
# charges the capacitances (doc/notes/cpu-time.md). They are read on grids: 10 mV in place
# of 5 mV moved INL at n = 10 by 0.0003 LSB at tt, and 50 mV in place of 20 mV on the state
# moved it by under 0.001 LSB at every corner.
VID_SPAN = 0.25
VID_STEP = 0.01
STATE_SPAN = 1.0
STATE_STEP = 0.05
STEP_WINDOW_S = 500e-9
STEP_INPUT_V = 0.2
INL_BITS = 10

# A conversion at one input takes the current only at that input, at 0 and at the
# references, so an agreement run takes the references, 0 and 100 mV either side, and
# its input apart.
AGREEMENT_VID_STEP = 0.1
# A conversion at n = 6 keeps the state within 2.25 K Vref, 0.45 V at K = 1, and the
# leak is straight enough for 0.1 V steps there. Its model runs without noise, so the
# agreement runs leave the noise analyses out.
AGREEMENT_STATE_SPAN = 0.6
AGREEMENT_STATE_STEP = 0.1
# ramps: 1 V/ms on the input and 2 V/ms on the state, 5 us steps at most, each ramp
# run past its grid by a step at both ends
RAMP_STEP_S = 5e-6
IV_RAMP_RATE = 1e3
STATE_RAMP_RATE = 2e3
IV_MARGIN = 0.01
STATE_MARGIN = 0.05

# inputs of the conversions whose largest state is printed
PEAK_INPUTS_V = np.linspace(-0.195, 0.195, 79)

CIRCUIT = "{title}\n" + converter_runs.CONVERTER_AT_DC.replace(
    "{vdiff}", "vdiff vd 0 dc 0 ac 1 pwl({vdiff_pwl})") + """.options abstol=1e-15 reltol=1e-5
{clamp}
.control
set num_threads=1
{analyses}.endc
.end
"""

# vstate sets intp - intn and carries (Iop - Ion)/2 while the CMFB keeps the common mode
SWEEP_CLAMP = """
vstate xadc.intp xadc.intn dc 0 ac 0 pwl({state_pwl})

* Iop - Ion as a voltage, 1 V per A, for the transconductor's .noise
hsense isense 0 vstate 2
"""

# The two chop states are two decks, run side by side. Each draws the same mismatch, as
# the converter comes first in both.
SWEEPS_LOW = """
* transconductor I-V with the state held at zero, then the output against the state at
* zero input, both as ramps
tran {ramp_step} {ramp_stop} 0 {ramp_step}
let idiff = 2*i(vstate)
let preamp = v(xadc.xcomparator.pre_a) - v(xadc.xcomparator.pre_b)
wrdata ramps_low.txt v(vd) v(xadc.intp,xadc.intn) idiff preamp
{noise}"""

SWEEPS_HIGH = """
* the same ramps with the crossings swapped
alterparam chop_state = 1
reset
tran {ramp_step} {ramp_stop} 0 {ramp_step}
let idiff = 2*i(vstate)
let preamp = v(xadc.xcomparator.pre_a) - v(xadc.xcomparator.pre_b)
wrdata ramps_high.txt v(vd) v(xadc.intp,xadc.intn) idiff preamp
"""

# The INL runs split their period deck, 195 periods over the grid, into this many decks
# side by side (see period.split_levels).
PERIOD_PARTS = 4

NOISE = """
* input-referred noise of the transconductor, and of the comparator's preamp
noise v(isense) vdiff dec 10 1 100meg
setplot previous
wrdata noise_ota.txt inoise_spectrum
alter vstate ac = 1
noise v(xadc.xcomparator.pre_a, xadc.xcomparator.pre_b) vstate dec 10 1k 10g
setplot previous
wrdata noise_comparator.txt onoise_spectrum inoise_spectrum
alter vstate ac = 0
"""

# An ideal switch reads as open in ngspice's .ac and .noise, so the step has its own deck.
STEP_CLAMP = """
* the clamp holds the state at zero until 1.999 us, then the integrator runs free
vstate xadc.intp mid dc 0
sclamp mid xadc.intn clamp 0 clamp_switch
vclamp clamp 0 dc 1 pwl(0 1 1.999u 1 1.9995u 0)
.model clamp_switch sw vt=0.5 vh=0 ron=1 roff=1e18
"""

STEP = """
* integrator step over 500 ns of a 200 mV input
tran 1n 3u
let state = v(xadc.intp) - v(xadc.intn)
meas tran step_start find state at=2u
meas tran step_end find state at=2.5005u
"""


def sweep_grids(vin_mv=None):
    """Input grid, the input apart when it is off that grid (else None), and state grid
    (V): the INL's, or those of one conversion at n = 6."""
    if vin_mv is None:
        return _grid(VID_SPAN, VID_STEP), None, _grid(STATE_SPAN, STATE_STEP)
    vin = float(vin_mv) / 1000
    if not -VREF_V < vin < VREF_V:
        raise ValueError(f"vin_mv = {vin_mv} lies outside the references")
    return (_grid(VREF_V, AGREEMENT_VID_STEP), None if on_agreement_grid(vin_mv) else vin,
            _grid(AGREEMENT_STATE_SPAN, AGREEMENT_STATE_STEP))


def _grid(span, step):
    count = int(round(span / step))
    return np.round(np.arange(-count, count + 1) * step, 10)


def on_agreement_grid(vin_mv):
    steps = float(vin_mv) / 1000 / AGREEMENT_VID_STEP
    return abs(steps - round(steps)) < 1e-9


def ramp_plan(vid_span, state_span):
    """PWL points (s, V) of the input and of the state, and the up and down legs (s) of
    each: the input goes 0, -a, +a, -a, 0 with the state at 0, then the state 0, -b, +b,
    -b, 0 with the input at 0, a and b a margin past the spans."""
    a, b = vid_span + IV_MARGIN, state_span + STATE_MARGIN
    t_a, t_b = a / IV_RAMP_RATE, b / STATE_RAMP_RATE
    vdiff = [(0.0, 0.0), (t_a, -a), (3 * t_a, a), (5 * t_a, -a), (6 * t_a, 0.0)]
    s0 = 6 * t_a
    state = [(0.0, 0.0), (s0, 0.0), (s0 + t_b, -b), (s0 + 3 * t_b, b), (s0 + 5 * t_b, -b), (s0 + 6 * t_b, 0.0)]
    return dict(vdiff=vdiff, state=state, iv_legs=((t_a, 3 * t_a), (3 * t_a, 5 * t_a)),
                state_legs=((s0 + t_b, s0 + 3 * t_b), (s0 + 3 * t_b, s0 + 5 * t_b)), stop=s0 + 6 * t_b)


def _pwl(points):
    return " ".join(f"{time:.9g} {value:.9g}" for time, value in points)


def block_decks(header, netlist, vin_mv=None):
    """The ramp decks of the two chop states and the step deck of the converter
    netlist, for the INL or, with vin_mv, for one conversion at n = 6."""
    vid, _, state = sweep_grids(vin_mv)
    plan = ramp_plan(vid[-1], state[-1])
    common = dict(header=header, netlist=netlist, root=ROOT)
    ramps = dict(ramp_step=f"{RAMP_STEP_S:.9g}", ramp_stop=f"{plan['stop']:.9g}",
                 noise="" if vin_mv is not None else NOISE)
    clamp = SWEEP_CLAMP.format(state_pwl=_pwl(plan["state"]))
    return (CIRCUIT.format(title="Monitor ADC model bench: block ramps, chop low", clamp=clamp,
                           vdiff_pwl=_pwl(plan["vdiff"]), analyses=SWEEPS_LOW.format(**ramps), **common),
            CIRCUIT.format(title="Monitor ADC model bench: block ramps, chop high", clamp=clamp,
                           vdiff_pwl=_pwl(plan["vdiff"]), analyses=SWEEPS_HIGH.format(**ramps), **common),
            CIRCUIT.format(title="Monitor ADC model bench: integrator step", clamp=STEP_CLAMP,
                           vdiff_pwl=f"0 0 2u 0 2.001u {STEP_INPUT_V}", analyses=STEP, **common))


def ramp_curves(folder, name, vin_mv=None):
    """From ramps_<name>.txt, the curves as the former DC sweeps wrote them: iv_<name>.txt
    on the input grid (and iv_<name>_input.txt at an input off it), state_<name>.txt
    on the state grid, with the preamp's output in the chop-low state."""
    vid, vin, state = sweep_grids(vin_mv)
    plan = ramp_plan(vid[-1], state[-1])
    time, (vd, held, idiff, preamp) = read_columns(folder / f"ramps_{name}.txt", 4, least=50)
    for column, points, label in ((vd, plan["vdiff"], "input"), (held, plan["state"], "state")):
        wanted = np.interp(time, *zip(*points))
        if np.max(np.abs(column - wanted)) > 1e-6:
            raise ValueError(f"ramps_{name}.txt: the {label} does not follow its ramp")
    if time[-1] < plan["stop"] * (1 - 1e-9):
        raise ValueError(f"ramps_{name}.txt ends at {time[-1]:.4g} s, before the ramps end")

    def write(path, grid, *columns):
        rows = [" ".join(f"{grid[i]: .10e} {column[i]: .10e}" for column in columns) for i in range(grid.size)]
        (folder / path).write_text("\n".join(rows) + "\n")

    write(f"iv_{name}.txt", vid, converter_runs.leg_mean(time, vd, idiff, plan["iv_legs"], vid))
    if vin is not None:
        point = np.array([vin])
        write(f"iv_{name}_input.txt", point, converter_runs.leg_mean(time, vd, idiff, plan["iv_legs"], point))
    curves = [converter_runs.leg_mean(time, held, idiff, plan["state_legs"], state)]
    if name == "low":
        curves.append(converter_runs.leg_mean(time, held, preamp, plan["state_legs"], state))
    write(f"state_{name}.txt", state, *curves)


def read_columns(path, columns, least=4):
    """wrdata rows: pairs of sweep value and vector, one pair per vector, at least least rows."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * columns:
            raise ValueError(f"{path}:{number}: expected {2 * columns} columns, got {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line!r}") from None
    if len(rows) < least:
        raise ValueError(f"{path}: {len(rows)} rows")
    data = np.array(rows)
    sweep = data[:, 0]
    return sweep, [data[:, 2 * index + 1] for index in range(columns)]


def read_measure(log, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise ValueError(f"the block deck printed {name} {len(found)} times, not once")
    return float(found[0])


def check_spectrum(freq, *densities):
    if len(freq) < 4 or np.any(np.diff(freq) <= 0):
        raise ValueError("noise spectrum missing or unordered")
    for density in densities:
        if np.any(~np.isfinite(density)) or np.any(density <= 0):
            raise ValueError("noise spectrum not finite and positive")


def sampled_noise(freq, output_density, input_density):
    """rms input-referred noise of a stage whose output is sampled: the output noise
    integrated over the swept band, divided by the gain at the lowest frequency."""
    check_spectrum(freq, output_density, input_density)
    gain = output_density[0] / input_density[0]
    return float(np.sqrt(np.trapezoid(output_density ** 2, freq)) / gain)


def integrating_capacitance(i_step, state_change, window_s=STEP_WINDOW_S):
    """C per side from the step: the state moves by Idiff x window / C."""
    if state_change <= 0 or i_step <= 0:
        raise ValueError(f"the integrator step moved by {state_change} V on {i_step} A, not up")
    return i_step * window_s / state_change


def leak_curve(state, idiff):
    """Output current against the state, referred to its value at zero state."""
    return idiff - np.interp(0.0, state, idiff)


def period_levels(vin_mv=None):
    """Levels (mV) of the period deck: the whole grid for the INL, and for one input that
    input and zero, which the residue clock and the chop swaps take."""
    if vin_mv is None:
        return period.grid_levels()
    vin_mv = float(vin_mv)
    return [0.0] if vin_mv == 0 else [vin_mv, 0.0]


def edges_from_table(table, swap, c_farad):
    """The model's edge charges (C) from the period bench's excess state changes (V),
    and its swap terms: the excess (V) and the share of the state (see Edges)."""
    levels = sorted(table[False])
    if sorted(table[True]) != levels or 0.0 not in levels:
        raise ValueError("the period deck measured different levels in the two chop states, or no 0 mV")
    charge = np.array([[[table[chop][level][kind] * c_farad for level in levels] for kind in EDGE_KINDS]
                       for chop in (False, True)])
    excess, share = swap
    return Edges(level=np.array(levels) / 1000, charge=charge, swap=excess * c_farad, swap_share=share)


def read_iv(folder, name, vin_mv):
    """The I-V points of one chop state, with the agreement run's input among them."""
    if vin_mv is None:
        vid, (current,) = read_columns(folder / f"{name}.txt", 1)
        return vid, current
    vid, (current,) = read_columns(folder / f"{name}.txt", 1)
    if not on_agreement_grid(vin_mv):
        at, (value,) = read_columns(folder / f"{name}_input.txt", 1, least=1)
        if at.size != 1 or abs(at[0] - float(vin_mv) / 1000) > 1e-9:
            raise ValueError(f"{name}_input.txt holds {at} V, not the input {vin_mv} mV alone")
        order = np.argsort(np.append(vid, at))
        vid, current = np.append(vid, at)[order], np.append(current, value)[order]
    return vid, current


def blocks(folder, levels_mv=None, vin_mv=None):
    """Core and comparator of the model from the block deck's files and log, with the
    window edges of the period deck at levels_mv, or of the PERIOD_PARTS decks of the
    INL grid when None. For one input vin_mv the comparator is quiet and no noise
    spectrum is read."""
    log = (folder / "step.log").read_text()
    vid, i_low = read_iv(folder, "iv_low", vin_mv)
    vid_high, i_high = read_iv(folder, "iv_high", vin_mv)
    state, (out_low, preamp) = read_columns(folder / "state_low.txt", 2)
    state_high, (out_high,) = read_columns(folder / "state_high.txt", 1)
    if not (np.array_equal(vid, vid_high) and np.array_equal(state, state_high)):
        raise ValueError("the sweeps of the two chop states have different grids")

    step = read_measure(log, "step_end") - read_measure(log, "step_start")
    c_farad = integrating_capacitance(float(np.interp(STEP_INPUT_V, vid, i_low)), step)
    parts = PERIOD_PARTS if levels_mv is None else 1
    levels_mv = period.grid_levels() if levels_mv is None else levels_mv
    table, swap = period.read_edges(folder, levels_mv, period.window_dc_step(vid, i_low, i_high, c_farad), parts)
    core = Core(vid=vid, i_low=i_low, i_high=i_high, state=state,
                leak_low=leak_curve(state, out_low), leak_high=leak_curve(state, out_high), c_farad=c_farad,
                edges=edges_from_table(table, swap, c_farad))

    # lat_a falls, and comp rises, when pre_a is below pre_b
    comparator_offset = -converter_runs.zero_crossing(state, preamp)
    if vin_mv is not None:
        return core, Comparator(offset_v=comparator_offset, noise_v_rms=0.0), step / STEP_INPUT_V, None
    freq, (output_density, input_density) = read_columns(folder / "noise_comparator.txt", 2)
    comparator = Comparator(offset_v=comparator_offset, noise_v_rms=sampled_noise(freq, output_density, input_density))
    noise_freq, (noise_density,) = read_columns(folder / "noise_ota.txt", 1)
    check_spectrum(noise_freq, noise_density)
    return core, comparator, step / STEP_INPUT_V, (noise_freq, noise_density)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vin_mv = os.environ.get("SIGNOFF_VIN_MV")

    vdd = float(os.environ["SIGNOFF_VDD"])

    # the period deck's own DC and step decks repeat the sweeps and step below
    agreement = vin_mv is not None
    sweeps_low, sweeps_high, step = block_decks(header, netlist, vin_mv)
    decks = [("sweeps_low.sp", sweeps_low), ("sweeps_high.sp", sweeps_high), ("step.sp", step)]
    if agreement:
        decks += period.period_decks(header, netlist, vdd, period_levels(vin_mv))
    else:
        decks += period.period_decks(header, netlist, vdd, period.grid_levels(), PERIOD_PARTS)
    if agreement:
        decks.append(("conversion.sp", converter_runs.conversion_deck(header, netlist, test=False,
                                                                      vin_mv=float(vin_mv))))

    # The 21 agreement runs take one deck at a time, since signoff already keeps a run
    # on every core; the INL runs, three of them, take theirs side by side, seven each,
    # so that the planted fault of the INL row, which signoff runs two at a time at the
    # end, ends sooner.
    batches = [[deck] for deck in decks] if agreement else [decks]
    logs = []
    for batch in batches:
        runs = []
        try:
            for name, text in batch:
                runs.append(converter_runs.start(text, name, folder))
            logs += [converter_runs.finish(run, folder) for run in runs]
        except BaseException:
            for _, process in runs:
                process.kill()
            raise

    for name in ("low", "high"):
        ramp_curves(folder, name, vin_mv)
    core, comparator, k, spectrum = blocks(folder, period_levels(vin_mv) if agreement else None, vin_mv)
    dc_core = replace(core, edges=None)
    print(f"k = {k:.4f}")
    print(f"c_pf = {core.c_farad * 1e12:.4f}")
    print(f"vnull_low_mv = {1000 * converter_runs.zero_crossing(core.vid, core.i_low):.4f}")
    print(f"vnull_high_mv = {1000 * converter_runs.zero_crossing(core.vid, core.i_high):.4f}")
    print(f"comparator_offset_mv = {1000 * comparator.offset_v:.4f}")
    print(f"swap_excess_mv = {1000 * core.edges.swap / core.c_farad:.4f}")
    print(f"swap_state_share = {core.edges.swap_share:.5f}")

    # The INL needs the edges over the whole grid, which only the run without an input has.
    if not agreement:
        noise_freq, noise_density = spectrum
        print(f"comparator_noise_uv = {1e6 * comparator.noise_v_rms:.3f}")
        inl, _ = endpoint_inl_lsb(transitions(core, comparator, INL_BITS), INL_BITS)
        dc_inl, _ = endpoint_inl_lsb(transitions(dc_core, comparator, INL_BITS), INL_BITS)
        noise = transition_noise_lsb(noise_freq, noise_density, INL_BITS, comparator.noise_v_rms, k)
        _, peak = convert(core, comparator, PEAK_INPUTS_V, INL_BITS, return_peak=True)
        print(f"inl_lsb = {inl:.4f}")
        print(f"inl_dc_lsb = {dc_inl:.4f}")
        print(f"noise_lsb = {noise:.5f}")
        print(f"peak_state_mv = {1000 * peak.max():.2f}")

    if agreement:
        log = logs[-1]
        code = converter_runs.read_code(log)
        if read_measure(log, "code_error_lsb") == 64:
            raise RuntimeError("the transistor conversion did not finish")
        # ngspice's devices are silent in a transient, so the model converts without noise
        vin = np.array([float(vin_mv) / 1000])
        model_code, model_fraction = (float(value[0]) for value in convert(core, comparator, vin, 6, return_fraction=True))
        _, dc_fraction = (float(value[0]) for value in convert(dc_core, comparator, vin, 6, return_fraction=True))
        fraction = conversion_fraction.fractional_code(conversion_fraction.read_state(folder / "state.txt"),
                                                       float(vin_mv))[0]
        if not np.isfinite(model_fraction):
            raise ValueError("the model's conversion has no code step, so it has no fractional code")
        print(f"vin_mv = {float(vin_mv):g}")
        print(f"model_code = {int(model_code)}")
        print(f"transistor_code = {code}")
        print(f"agreement_lsb = {abs(int(model_code) - code)}")
        print(f"model_fraction = {model_fraction:.4f}")
        print(f"model_dc_fraction = {dc_fraction:.4f}")
        print(f"transistor_fraction = {fraction:.4f}")
        print(f"fraction_agreement_lsb = {abs(model_fraction - fraction):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
