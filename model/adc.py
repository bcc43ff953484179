"""Behavioural model of the incremental converter, driven by the block sweeps."""
from dataclasses import dataclass, replace

import numpy as np

VREF_V = 0.2
PERIOD_S = 1e-6
CLOCK_S = PERIOD_S / 8
MIN_POINTS = 4
BISECTIONS = 10

# Largest step of the integrator against the leak's shortest local time constant.
# A clock is split into at most MAX_SUBSTEPS substeps above it. Each segment of the
# leak curve is solved exactly, so the cap only costs accuracy where the state crosses
# a very steep segment, such as an output leaving saturation past the swing.
LEAK_STEP = 0.01
MAX_SUBSTEPS = 8

# The leak must vanish at s = 0, because the offset current at zero state is already
# in the I-V curve and would otherwise count twice.
LEAK_ZERO_TOLERANCE = 1e-3


def _array(name, values, length=None):
    if values is None:
        raise ValueError(f"{name}: missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not numeric ({error})") from None
    if array.ndim != 1:
        raise ValueError(f"{name}: expected one dimension, got shape {array.shape}")
    if length is None and array.size < MIN_POINTS:
        raise ValueError(f"{name}: {array.size} points, at least {MIN_POINTS} needed")
    if length is not None and array.size != length:
        raise ValueError(f"{name}: {array.size} points where its grid has {length}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: values that are not finite")
    return array


def _grid(name, values):
    array = _array(name, values)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name}: grid not strictly increasing")
    return array


def _scalar(name, value, low=None, strict=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number ({value!r})") from None
    if not np.isfinite(number):
        raise ValueError(f"{name}: not finite")
    if low is not None and (number <= low if strict else number < low):
        raise ValueError(f"{name}: {number} out of range")
    return number


def _periods(n):
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or not 2 <= n <= 16:
        raise ValueError(f"resolution n = {n!r}: expected an integer from 2 to 16")
    return 2 ** int(n)


EDGE_KINDS = ("input_after_direct", "input_after_crossed", "direct_after_direct", "direct_after_crossed",
              "crossed_after_direct", "crossed_after_crossed")


@dataclass
class Edges:
    """Charge (C) that a window receives beyond its DC current over T/2, because the
    transconductor's inner nodes settle after each window edge. It depends on the
    window's input level and on the windows before it: an input window after the direct
    or the crossed reference, and a reference window, direct or crossed, after an input
    window that followed the direct or the crossed reference. charge has the shape
    (chop state, kind, level).

    At the chop swap the transconductor's inner nodes still hold the last reference in
    its own frame, and it sees the input inverted: its edge is that of the input -v
    after that reference in the chop-low state, reaching the capacitors with the
    opposite sign, which is the chop-high edge of the input v after the other
    reference. swap is the charge (C) of the swap itself beyond that, and
    swap_share the share of the state that the output crossing takes away, because the
    transconductor's output nodes, still at the other capacitor's voltage, share their
    charge with the capacitors."""
    level: np.ndarray
    charge: np.ndarray
    swap: float = 0.0
    swap_share: float = 0.0

    def __post_init__(self):
        self.level = np.asarray(self.level, dtype=float)
        if self.level.ndim != 1 or self.level.size == 0 or not np.all(np.isfinite(self.level)):
            raise ValueError("edge level: expected a finite grid of one dimension")
        if np.any(np.diff(self.level) <= 0):
            raise ValueError("edge level: grid not strictly increasing")
        try:
            self.charge = np.asarray(self.charge, dtype=float)
        except (TypeError, ValueError) as error:
            raise ValueError(f"edge charge: not numeric ({error})") from None
        if self.charge.shape != (2, len(EDGE_KINDS), self.level.size):
            raise ValueError(f"edge charge: shape {self.charge.shape}, expected "
                             f"(2, {len(EDGE_KINDS)}, {self.level.size})")
        if not np.all(np.isfinite(self.charge)):
            raise ValueError("edge charge: values that are not finite")
        self.swap = _scalar("edge swap", self.swap)
        self.swap_share = _scalar("edge swap_share", self.swap_share)

    def at(self, chop_state, kind, level):
        """Charge at the input levels, linear between the grid points and held beyond."""
        return np.interp(level, self.level, self.charge[chop_state, EDGE_KINDS.index(kind)])


@dataclass
class Core:
    vid: np.ndarray
    i_low: np.ndarray
    i_high: np.ndarray
    state: np.ndarray
    leak_low: np.ndarray
    leak_high: np.ndarray
    c_farad: float
    edges: Edges = None

    def __post_init__(self):
        self.vid = _grid("vid", self.vid)
        self.i_low = _array("i_low", self.i_low, self.vid.size)
        self.i_high = _array("i_high", self.i_high, self.vid.size)
        self.state = _grid("state", self.state)
        self.leak_low = _array("leak_low", self.leak_low, self.state.size)
        self.leak_high = _array("leak_high", self.leak_high, self.state.size)
        self.c_farad = _scalar("c_farad", self.c_farad, 0.0, strict=True)
        if self.edges is not None and not isinstance(self.edges, Edges):
            raise ValueError("edges: expected an Edges table")

        if self.vid[0] > -VREF_V or self.vid[-1] < VREF_V:
            raise ValueError(f"vid: sweep {self.vid[0]:g} to {self.vid[-1]:g} V does not cover ±{VREF_V} V")
        for name in ("i_low", "i_high"):
            current = getattr(self, name)
            if np.interp(VREF_V, self.vid, current) <= np.interp(-VREF_V, self.vid, current):
                raise ValueError(f"{name}: current at +Vref not above that at -Vref, "
                                 "so the reference cannot balance the input")
        if not self.state[0] < 0 < self.state[-1]:
            raise ValueError(f"state: sweep {self.state[0]:g} to {self.state[-1]:g} V does not enclose zero")
        for name in ("leak_low", "leak_high"):
            leak = getattr(self, name)
            at_zero = abs(np.interp(0.0, self.state, leak))
            if at_zero > LEAK_ZERO_TOLERANCE * np.max(np.abs(leak)):
                raise ValueError(f"{name}: {at_zero:.3g} A at zero state, "
                                 "expected the leak referred to its value at s = 0")


@dataclass
class Comparator:
    offset_v: float = 0.0
    noise_v_rms: float = 0.0

    def __post_init__(self):
        self.offset_v = _scalar("offset_v", self.offset_v)
        self.noise_v_rms = _scalar("noise_v_rms", self.noise_v_rms, 0.0)


class _Leak:
    """One integration step on the leak curve. On each segment of the piecewise-linear
    curve the step is solved exactly: s -> gain s + shift + drive I, for an input
    current I held over the step."""

    def __init__(self, state, leak, step):
        slope = np.diff(leak) / np.diff(state)
        intercept = leak[:-1] - slope * state[:-1]
        decay = step * slope
        growth = np.ones_like(decay)
        moving = decay != 0
        growth[moving] = np.expm1(decay[moving]) / decay[moving]
        self.gain = np.exp(decay)
        self.drive = step * growth
        self.shift = intercept * self.drive

        self.state = state
        spacing = np.diff(state)
        self.uniform = np.allclose(spacing, spacing[0], rtol=1e-9, atol=0)
        self.origin = state[0]
        self.per_volt = 1 / spacing[0]

    def advance(self, s, current):
        # a state beyond the grid takes the end segment, and the caller rejects the run
        if self.uniform:
            index = ((s - self.origin) * self.per_volt).astype(np.intp)
        else:
            index = np.searchsorted(self.state, s, side="right") - 1
        gain = self.gain.take(index, mode="clip")
        shift = self.shift.take(index, mode="clip")
        drive = self.drive.take(index, mode="clip")
        return gain * s + shift + drive * current


class _Half:
    """Currents of one chop state (input window, both reference signs, zero input), and
    the state steps of the window edges, zero without an edge table."""

    def __init__(self, core, current, leak, drive, chop_state):
        self.input = np.interp(drive, core.vid, current)
        self.direct = float(np.interp(VREF_V, core.vid, current))
        self.crossed = float(np.interp(-VREF_V, core.vid, current))
        self.zero = float(np.interp(0.0, core.vid, current))

        kick = {}
        for kind in EDGE_KINDS:
            if core.edges is None:
                kick[kind] = np.zeros_like(drive)
                kick["zero_" + kind] = 0.0
            else:
                kick[kind] = core.edges.at(chop_state, kind, drive) / core.c_farad
                kick["zero_" + kind] = float(core.edges.at(chop_state, kind, 0.0)) / core.c_farad
        for reference in ("direct", "crossed"):
            kick[reference + "_after_mean"] = (kick[reference + "_after_direct"] + kick[reference + "_after_crossed"]) / 2
        self.kick = kick

        # The swap into this state. The chop-low edge of the input -v after a reference,
        # with the opposite sign, is the chop-high edge of the input v after the other one.
        if core.edges is not None and chop_state == 1:
            for kind, other in (("input_after_direct", "input_after_crossed"),
                                ("input_after_crossed", "input_after_direct")):
                kick["swap_" + kind] = (core.edges.swap + core.edges.at(1, other, drive)) / core.c_farad

        # substeps keep each step short against the leak's fastest time constant
        slope = np.diff(leak) / np.diff(core.state)
        fastest = np.max(np.abs(slope)) * CLOCK_S / core.c_farad
        self.substeps = int(np.clip(np.ceil(fastest / LEAK_STEP), 1, MAX_SUBSTEPS))
        self.step = CLOCK_S / self.substeps / core.c_farad
        self.leak = _Leak(core.state, leak, self.step) if np.any(leak) else None


class _Integrator:
    def __init__(self, size):
        self.s = np.zeros(size)
        self.lowest = np.zeros(size)
        self.highest = np.zeros(size)

    def step(self, change):
        self.s = self.s + change
        np.minimum(self.lowest, self.s, out=self.lowest)
        np.maximum(self.highest, self.s, out=self.highest)

    def run(self, half, current, clocks):
        if half.leak is None:
            self.s += clocks * half.substeps * half.step * current
        else:
            for _ in range(clocks * half.substeps):
                self.s = half.leak.advance(self.s, current)

        # the current is constant within a window, so the state is monotonic there
        # and its extremes fall on the window ends
        np.minimum(self.lowest, self.s, out=self.lowest)
        np.maximum(self.highest, self.s, out=self.highest)


def convert(core, comparator, vin, n, chop=True, shorted=False, seed=0, return_state=False,
            return_fraction=False, return_peak=False, overrange=False):
    """Codes for each input of vin (V), with return_state also the state at the residue
    strobe (V), with return_fraction also the fractional code, and with return_peak also
    the largest abs(state) of the conversion (V). The comparator's noise is drawn with
    default_rng(seed). A state outside the swept one is an error unless overrange is
    set, where the leak is held at its end values.

    The fractional code is read as benches/conversion_fraction.py reads it from a
    transistor run: the up count plus the residue state over one code of state, which is
    the mean step of a period after a low decision less that after a high one, within
    each chop state, weighted by nh nl/(nh + nl). It is nan where no chop state has
    decisions of both signs."""
    core = replace(core)
    comparator = replace(comparator)
    periods = _periods(n)
    try:
        vin = np.asarray(vin, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"vin: not numeric ({error})") from None
    shape = vin.shape
    vin = vin.ravel()
    if vin.size == 0 or not np.all(np.isfinite(vin)):
        raise ValueError("vin: empty or not finite")
    if vin.min() < core.vid[0] or vin.max() > core.vid[-1]:
        raise ValueError(f"vin: {vin.min():g} to {vin.max():g} V lies outside the swept "
                         f"{core.vid[0]:g} to {core.vid[-1]:g} V")

    drive = np.zeros_like(vin) if shorted else vin
    low = _Half(core, core.i_low, core.leak_low, drive, 0)
    high = _Half(core, core.i_high, core.leak_high, drive, 1) if chop else low
    rng = np.random.default_rng(seed)

    def noise():
        if comparator.noise_v_rms == 0:
            return 0.0
        return comparator.noise_v_rms * rng.standard_normal(vin.size)

    # conversion periods, with the steps of each period by chop state and decision
    integrator = _Integrator(vin.size)
    up = np.zeros(vin.size, dtype=np.int64)
    step_sum = np.zeros((2, 2, vin.size))
    step_count = np.zeros((2, 2, vin.size), dtype=np.int64)
    # The first input window follows the reset period, whose edge the table does not
    # hold; its charge is left out, and its reference window takes the mean of the
    # kinds after either reference.
    previous = None
    for period in range(periods):
        half = high if period >= periods // 2 else low
        start = integrator.s.copy() if return_fraction else None
        if previous is not None:
            swapping = chop and period == periods // 2 and "swap_input_after_direct" in half.kick
            prefix = "swap_" if swapping else ""
            change = np.where(previous, half.kick[prefix + "input_after_crossed"],
                              half.kick[prefix + "input_after_direct"])
            if swapping:
                change = change - core.edges.swap_share * integrator.s
            integrator.step(change)
        integrator.run(half, half.input, 3)
        decision = integrator.s + comparator.offset_v + noise() > 0
        up += decision
        integrator.run(half, half.input, 1)
        if previous is None:
            integrator.step(np.where(decision, half.kick["crossed_after_mean"], half.kick["direct_after_mean"]))
        else:
            integrator.step(np.where(decision, np.where(previous, half.kick["crossed_after_crossed"],
                                                        half.kick["crossed_after_direct"]),
                                     np.where(previous, half.kick["direct_after_crossed"],
                                              half.kick["direct_after_direct"])))
        integrator.run(half, np.where(decision, half.crossed, half.direct), 4)
        previous = decision
        if return_fraction:
            group = int(chop and period >= periods // 2)
            step = integrator.s - start
            step_sum[group, 1] += np.where(decision, step, 0.0)
            step_sum[group, 0] += np.where(decision, 0.0, step)
            step_count[group, 1] += decision
            step_count[group, 0] += ~decision

    # zero-input clock and residue
    integrator.step(np.where(previous, high.kick["zero_input_after_crossed"], high.kick["zero_input_after_direct"]))
    integrator.run(high, high.zero, 1)
    negative = integrator.s + comparator.offset_v + noise() < 0

    lowest, highest = integrator.lowest.min(), integrator.highest.max()
    if not overrange and (lowest < core.state[0] or highest > core.state[-1]):
        worst = integrator.lowest.argmin() if lowest < core.state[0] else integrator.highest.argmax()
        raise ValueError(f"state reached {lowest:.4g} to {highest:.4g} V (vin = {vin[worst]:.6g} V), "
                         f"outside the swept {core.state[0]:g} to {core.state[-1]:g} V")

    codes = np.clip(up - negative, 0, periods - 1).reshape(shape)
    if not (return_state or return_fraction or return_peak):
        return codes
    results = [codes]
    if return_state:
        results.append(integrator.s.reshape(shape))
    if return_fraction:
        code_step = _code_step(step_sum, step_count)
        with np.errstate(invalid="ignore", divide="ignore"):
            fraction = np.where(code_step > 0, up + integrator.s / code_step, np.nan)
        results.append(fraction.reshape(shape))
    if return_peak:
        results.append(np.maximum(-integrator.lowest, integrator.highest).reshape(shape))
    return tuple(results)


def _code_step(step_sum, step_count):
    """One code of state for each input, from the period steps of convert."""
    high_count, low_count = step_count[:, 1], step_count[:, 0]
    both = (high_count > 0) & (low_count > 0)
    with np.errstate(invalid="ignore", divide="ignore"):
        estimate = step_sum[:, 0] / low_count - step_sum[:, 1] / high_count
        weight = np.where(both, high_count * low_count / (high_count + low_count), 0.0)
        total = weight.sum(axis=0)
        return np.where(total > 0, np.where(both, weight * estimate, 0.0).sum(axis=0) / total, np.nan)


def transitions(core, comparator, n, chop=True):
    """Inputs (V) of the 2^n - 1 code transitions, noise-free: transition j is where the
    code first reaches j. Each is bracketed from conversions at the code centres and
    then bisected to 1/1024 LSB, all transitions at once."""
    periods = _periods(n)
    quiet = replace(comparator, noise_v_rms=0.0)
    lsb = 2 * VREF_V / periods
    targets = np.arange(1, periods)

    # brackets from the code centres
    probes = -VREF_V + (np.arange(periods) + 0.5) * lsb
    reached = np.maximum.accumulate(convert(core, quiet, probes, n, chop, overrange=True))
    first = np.searchsorted(reached, targets, side="left")
    lower = probes[np.maximum(first - 1, 0)]
    upper = probes[np.minimum(first, periods - 1)]

    # Transitions beyond the outer centres are bracketed on a grid of one LSB past the
    # input range, out to the ends of the swept input, where the state still stays inside
    # its sweep, so that a converter whose end codes lie outside the range (a badly
    # compressed transconductor) still gets its INL.
    below, above = first == 0, first == periods
    for side, mask in ((-1, below), (1, above)):
        if not mask.any():
            continue
        end = core.vid[0] if side < 0 else core.vid[-1]
        grid = side * VREF_V + side * lsb * np.arange(0, int(abs(end - side * VREF_V) / lsb) + 1)
        codes, peak = convert(core, quiet, grid, n, chop, return_peak=True, overrange=True)
        inside = np.minimum.accumulate(peak <= min(-core.state[0], core.state[-1]))
        for index in np.nonzero(mask)[0]:
            if side < 0:
                hits = np.nonzero(inside & (codes < targets[index]))[0]
            else:
                hits = np.nonzero(inside & (codes >= targets[index]))[0]
            if not hits.size:
                where = "below" if side < 0 else "above"
                raise ValueError(f"transition {targets[index]} lies {where} the input that the swept state allows")
            # the grid point before the hit, or the outer code centre, brackets the other side
            hit = hits[0]
            other = grid[hit - 1] if hit else probes[0 if side < 0 else -1]
            lower[index], upper[index] = (grid[hit], other) if side < 0 else (other, grid[hit])

    for _ in range(BISECTIONS):
        middle = 0.5 * (lower + upper)
        reaches = convert(core, quiet, middle, n, chop, overrange=True) >= targets
        upper = np.where(reaches, middle, upper)
        lower = np.where(reaches, lower, middle)

    # inputs off the transitions may overrange the state, the transitions themselves not
    found = 0.5 * (lower + upper)
    convert(core, quiet, found, n, chop)
    return found


def endpoint_inl_lsb(transition_v, n):
    """Worst absolute INL (LSB) and the INL of every transition, against the line through
    the first and last transitions and in LSB of that line."""
    periods = _periods(n)
    transition_v = _array("transition_v", transition_v, periods - 1)
    step = (transition_v[-1] - transition_v[0]) / (periods - 2)
    if step <= 0:
        raise ValueError("transition_v: last transition not above the first")
    line = transition_v[0] + step * np.arange(periods - 1)
    inl = (transition_v - line) / step
    return float(np.max(np.abs(inl))), inl


def transition_noise_lsb(freq_hz, vnoise_density, n, comparator_noise_v, k, chop=True):
    """Input-referred noise of the code (LSB rms at resolution n).

    The transconductor's input noise e(t) is integrated over the whole conversion of
    N = 2^n periods, and the chop inverts it halfway, while the input is integrated
    for N T/2 only. Referred to the input, the error is

        eps = (1/tau) * integral from 0 to 2 tau of w(t) e(t) dt,   tau = N T/2,

    with w = +1 in the first half and -1 in the second (+1 throughout without chop).
    For the one-sided density S(f) = vnoise_density^2, eps has the variance
    integral from 0 to infinity of S(f) |H(f)|^2 df, H being the transform of w/tau:

        |H(f)|^2 = 4 sinc^2(f tau) sin^2(pi f tau)    with chop
        |H(f)|^2 = 4 sinc^2(f tau) cos^2(pi f tau)    without

    where sinc(x) = sin(pi x)/(pi x). White noise gives S/tau either way, and 1/f noise
    S = A/f gives 4 A ln 2 with chop. We integrate the exact kernel up to 64/tau, and
    above it the kernel's mean, 3/2 (pi f tau)^-2 with chop and 1/2 (pi f tau)^-2
    without. S is interpolated log-log and held at its end values beyond the sweep,
    which must reach from 0.01/tau to 100/tau.

    The comparator's noise adds at the residue decision as comparator_noise_v /
    (2 k Vref) LSB, since one code of final state is 2 k Vref.
    """
    periods = _periods(n)
    freq_hz = _grid("freq_hz", freq_hz)
    density = _array("vnoise_density", vnoise_density, freq_hz.size)
    comparator_noise_v = _scalar("comparator_noise_v", comparator_noise_v, 0.0)
    k = _scalar("k", k, 0.0, strict=True)
    if freq_hz[0] <= 0 or np.any(density < 0):
        raise ValueError("freq_hz or vnoise_density: negative or zero frequency, or negative density")
    tau = periods * PERIOD_S / 2
    if freq_hz[0] > 0.01 / tau or freq_hz[-1] < 100 / tau:
        raise ValueError(f"freq_hz: sweep {freq_hz[0]:g} to {freq_hz[-1]:g} Hz does not reach from "
                         f"{0.01 / tau:g} to {100 / tau:g} Hz")

    log_freq = np.log(freq_hz)
    log_psd = np.log(np.maximum(density ** 2, 1e-300))

    def psd(f):
        return np.exp(np.interp(np.log(np.maximum(f, freq_hz[0])), log_freq, log_psd))

    # exact kernel in steps of 1/(32 tau)
    split = 64 / tau
    near = np.linspace(0.0, split, 64 * 32 + 1)
    phase = np.pi * near * tau
    swing = np.sin(phase) ** 2 if chop else np.cos(phase) ** 2
    variance = np.trapezoid(psd(near) * 4 * np.sinc(near * tau) ** 2 * swing, near)

    # mean kernel above, then its tail past the sweep
    mean = (1.5 if chop else 0.5) / (np.pi * tau) ** 2
    end = max(split, freq_hz[-1])
    if end > split:
        far = np.geomspace(split, end, 2001)
        variance += np.trapezoid(psd(far) * mean / far ** 2, far)
    variance += psd(end) * mean / end

    lsb = 2 * VREF_V / periods
    ota_lsb = np.sqrt(variance) / lsb
    comparator_lsb = comparator_noise_v / (2 * k * VREF_V)
    return float(np.hypot(ota_lsb, comparator_lsb))
