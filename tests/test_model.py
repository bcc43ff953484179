"""Known answers of the converter model on synthetic block sweeps."""
import math
import sys

import numpy as np
import pytest

from decks import ROOT

sys.path.insert(0, str(ROOT))
from model.adc import Comparator, Core, convert, endpoint_inl_lsb, transition_noise_lsb, transitions  # noqa: E402

GM = 3e-6
C = 2e-12
K = GM * 0.5e-6 / C
VID = np.linspace(-0.25, 0.25, 501)
STATE = np.linspace(-0.5, 0.5, 101)


def lsb(n):
    return 0.4 / 2 ** n


def make_core(low=lambda v: GM * v, high=None, leak=lambda s: 0 * s, c=C, state=STATE):
    high = low if high is None else high
    return Core(VID, low(VID), high(VID), state, leak(state), leak(state), c)


def cubic(a):
    return lambda v: GM * v * (1 + a * (v / 0.2) ** 2)


def odd_figure(a):
    """max over |x| <= 1 of |x (G(x)/G(1) - 1)| for the chord G = 1 + a x^2"""
    return abs(a) / (1 + a) * 2 / (3 * math.sqrt(3))


def inputs_off_edges(n, count=3000, seed=1):
    vin = np.random.default_rng(seed).uniform(-0.2, 0.2, count)
    position = (vin + 0.2) / lsb(n)
    return vin[np.abs(position - np.round(position)) > 1e-3]


# ideal core

@pytest.mark.parametrize("n", [6, 8, 10])
def test_ideal_core_gives_the_floor(n):
    vin = inputs_off_edges(n)
    codes = convert(make_core(), Comparator(), vin, n)
    assert np.array_equal(codes, np.floor((vin + 0.2) / lsb(n)))


def test_ideal_core_transitions_at_10_bits():
    found = transitions(make_core(), Comparator(), 10)
    ideal = -0.2 + np.arange(1, 1024) * lsb(10)
    assert np.max(np.abs(found - ideal)) < 1e-3 * lsb(10)
    worst, _ = endpoint_inl_lsb(found, 10)
    assert worst < 0.1


def test_codes_saturate():
    codes = convert(make_core(), Comparator(), [-0.201, -0.2, 0.2, 0.201], 6)
    assert np.array_equal(codes, [0, 0, 63, 63])


def test_final_state_follows_k():
    """One code of final state is 2 K Vref, and K = Gm (T/2)/C halves with twice C."""
    vin = inputs_off_edges(6, count=200)
    codes, state = convert(make_core(), Comparator(), vin, 6, return_state=True)
    codes_2c, state_2c = convert(make_core(c=2 * C), Comparator(), vin, 6, return_state=True)
    assert np.array_equal(codes, codes_2c)

    up = codes + (state < 0)
    assert state == pytest.approx(K * 64 * (vin + 0.2) - 2 * K * 0.2 * up, abs=1e-12)
    assert state_2c == pytest.approx(state / 2, abs=1e-12)



def test_fractional_code_of_an_ideal_core():
    """Up count plus final state over 2 K Vref is (Vin + Vref)/LSB whatever the decisions,
    so C, the comparator's offset and n change nothing."""
    vin = np.array([-0.12, -0.06, 0.12, 0.1373])
    for n in (6, 8, 10):
        codes, fraction = convert(make_core(), Comparator(), vin, n, return_fraction=True)
        assert fraction == pytest.approx((vin + 0.2) / lsb(n), abs=1e-9)
        assert np.array_equal(codes, np.floor(fraction))
    _, state, fraction = convert(make_core(c=2 * C), Comparator(offset_v=4e-3), vin, 8,
                                 return_state=True, return_fraction=True)
    assert fraction == pytest.approx((vin + 0.2) / lsb(8), abs=1e-9)
    assert state.shape == vin.shape


def test_fractional_code_without_decisions_of_both_signs():
    _, fraction = convert(make_core(), Comparator(), [-0.2, 0.0], 6, return_fraction=True)
    assert np.isnan(fraction[0]) and fraction[1] == pytest.approx(32.0, abs=1e-9)


def test_codes_alone_by_default():
    codes = convert(make_core(), Comparator(), [0.01], 6)
    assert isinstance(codes, np.ndarray) and codes.shape == (1,)


# leak and Gm linearity, endpoint INL at n=10

def test_leak_of_200_periods():
    """The design review gives about 1.5 LSB; the model reads 1.48, so within 0.02."""
    core = make_core(leak=lambda s: -s * C / 200e-6)
    worst, inl = endpoint_inl_lsb(transitions(core, Comparator(), 10), 10)
    assert worst == pytest.approx(1.5, abs=0.05)

    # both ends bend, symmetrically
    assert inl.max() == pytest.approx(-inl.min(), rel=1e-3)
    assert inl.argmax() > 768 and inl.argmin() < 256


def test_transitions_past_the_input_range_are_found_on_the_sweep():
    # without the chop an offset current of -Gm x 10 mV counts in both halves of every
    # period and moves every transition up by 20 mV, so the top ones lie past +200 mV;
    # they are found there, as far as the swept state allows
    core = make_core(low=lambda v: GM * (v - 0.01))
    found = transitions(core, Comparator(), 8, chop=False)
    lsb = 0.4 / 256
    expected = -0.2 + np.arange(1, 256) * lsb + 0.02
    assert found[-1] > 0.2
    np.testing.assert_allclose(found, expected, atol=0.05 * lsb)
    # and the mirror, below -200 mV
    found = transitions(make_core(low=lambda v: GM * (v + 0.01)), Comparator(), 8, chop=False)
    np.testing.assert_allclose(found, expected - 0.04, atol=0.05 * lsb)


def test_transitions_past_what_the_swept_state_allows_fail():
    # an offset of 60 mV puts the top transitions past +250 mV, the end of the sweep
    with pytest.raises(ValueError, match="lies above"):
        transitions(make_core(low=lambda v: GM * (v - 0.03)), Comparator(), 8, chop=False)


def test_leak_needs_no_uniform_grid():
    state = np.sort(np.r_[STATE, -0.271, 0.0123])
    uniform = make_core(leak=lambda s: -s * C / 200e-6)
    uneven = make_core(leak=lambda s: -s * C / 200e-6, state=state)
    vin = np.linspace(-0.199, 0.199, 41)
    _, reference = convert(uniform, Comparator(), vin, 8, return_state=True)
    _, state_uneven = convert(uneven, Comparator(), vin, 8, return_state=True)
    assert state_uneven == pytest.approx(reference, abs=1e-12)


def test_steep_leak_beyond_the_swing():
    """An output out of saturation past 0.45 V (a local time constant of 0.1 us) leaves
    conversions that stay inside the swing exact."""
    steep = make_core(leak=lambda s: -np.sign(s) * np.maximum(np.abs(s) - 0.45, 0) * C / 0.1e-6)
    vin = inputs_off_edges(8, count=300)
    assert np.array_equal(convert(steep, Comparator(), vin, 8), np.floor((vin + 0.2) / lsb(8)))


@pytest.mark.parametrize("a", [0.01, -0.01])
def test_cubic_chord_of_one_percent(a):
    """G(200 mV) differs from G(0) by 1 %. The review's 197 per percent is the first
    order; the exact endpoint INL is 1.940 for +1 % and 1.979 for -1 %."""
    worst, _ = endpoint_inl_lsb(transitions(make_core(low=cubic(a)), Comparator(), 10), 10)

    # transitions from the charge balance code/N = (1 + I(v)/I(Vref))/2
    x = np.linspace(-1, 1, 2_000_001)
    balance = x * (1 + a * x ** 2) / (1 + a)
    exact = 0.2 * np.interp(2 * np.arange(1, 1024) / 1024 - 1, balance, x)
    assert worst == pytest.approx(endpoint_inl_lsb(exact, 10)[0], abs=2e-3)
    assert worst == pytest.approx(1.97, abs=0.04)


@pytest.mark.parametrize("figure", [0.0039, 0.01])
def test_inl_is_512_times_the_odd_figure(figure):
    """The budget's rule: 0.39 % gives 2 LSB at n=10, and 1 % gives 5.1 LSB."""
    ratio = figure * 3 * math.sqrt(3) / 2
    a = ratio / (1 - ratio)
    assert odd_figure(a) == pytest.approx(figure)
    worst, _ = endpoint_inl_lsb(transitions(make_core(low=cubic(a)), Comparator(), 10), 10)
    assert worst == pytest.approx(512 * figure, rel=0.015)


# offset

@pytest.mark.parametrize("vnull, code", [(5e-3, 30), (-5e-3, 33)])
def test_unchopped_vnull_counts_twice(vnull, code):
    core = make_core(low=lambda v: GM * (v - vnull))
    assert convert(core, Comparator(), [0.0], 6, chop=False, shorted=True)[0] == code


@pytest.mark.parametrize("vnull, unchopped", [(5e-3, 30), (-5e-3, 33)])
def test_chop_cancels_vnull(vnull, unchopped):
    """A perfect part sits on the edge between 31 and 32. Without chop the curve of
    chop low serves the whole conversion."""
    core = make_core(low=lambda v: GM * (v - vnull), high=lambda v: GM * (v + vnull))
    code = convert(core, Comparator(), [0.0], 6, chop=True, shorted=True)[0]
    assert abs(code - 32) <= 1
    assert convert(core, Comparator(), [0.0], 6, chop=False, shorted=True)[0] == unchopped


def test_shorted_ignores_the_input():
    core = make_core(low=lambda v: GM * (v - 5e-3))
    codes = convert(core, Comparator(), [-0.15, 0.0, 0.17], 6, chop=False, shorted=True)
    assert np.array_equal(codes, [30, 30, 30])


# sequence against a plain clock-by-clock loop

def reference_conversion(vin, n, low, high, tau, offset):
    """Linear leak, so each clock is solved exactly: s -> s_inf + (s - s_inf) exp(-h/tau)."""
    periods = 2 ** n
    clock = 125e-9
    decay = math.exp(-clock / tau)

    def tick(s, current):
        settled = current * tau / C
        return settled + (s - settled) * decay

    s, up = 0.0, 0
    for period in range(periods):
        curve = high if period >= periods // 2 else low
        for phase in range(8):
            if phase == 3:
                decision = s + offset > 0
                up += decision
            if phase < 4:
                s = tick(s, curve(vin))
            else:
                s = tick(s, curve(-0.2 if decision else 0.2))
    s = tick(s, high(0.0))
    return up - (s + offset < 0), s


def test_matches_a_clock_by_clock_loop():
    low = lambda v: GM * (v - 2e-3)  # noqa: E731
    high = lambda v: 1.02 * GM * (v + 3e-3)  # noqa: E731
    tau = 150e-6
    core = make_core(low=low, high=high, leak=lambda s: -s * C / tau)
    vin = np.array([-0.173, -0.061, 0.0, 0.0297, 0.148])
    codes, state = convert(core, Comparator(offset_v=4e-3), vin, 6, return_state=True)
    for value, code, final in zip(vin, codes, state):
        expected_code, expected_state = reference_conversion(value, 6, low, high, tau, 4e-3)
        assert code == expected_code
        assert final == pytest.approx(expected_state, abs=1e-9)


# comparator noise

def test_comparator_noise_at_the_residue():
    """One sigma of comparator noise above a transition gives the lower code with
    probability Phi(-1), and its referral matches transition_noise_lsb."""
    sigma = 3e-3
    freq = np.geomspace(0.1, 1e9, 41)
    sigma_lsb = transition_noise_lsb(freq, np.zeros(41), 6, sigma, K)
    assert sigma_lsb == pytest.approx(0.01)

    vin = np.full(4000, -0.2 + 20 * lsb(6) + sigma_lsb * lsb(6))
    codes = convert(make_core(), Comparator(noise_v_rms=sigma), vin, 6, seed=3)
    assert set(codes) == {19, 20}
    assert np.mean(codes == 19) == pytest.approx(0.5 * math.erfc(1 / math.sqrt(2)), abs=0.02)


def test_noise_follows_the_seed():
    vin = np.full(500, -0.2 + 20 * lsb(6))
    comparator = Comparator(noise_v_rms=3e-3)
    first = convert(make_core(), comparator, vin, 6, seed=5)
    assert np.array_equal(first, convert(make_core(), comparator, vin, 6, seed=5))
    assert not np.array_equal(first, convert(make_core(), comparator, vin, 6, seed=6))


# transition noise

FREQ = np.geomspace(0.1, 1e9, 101)


@pytest.mark.parametrize("chop", [True, False])
def test_white_noise(chop):
    """White density D over the weighting: D sqrt(2/(N T))."""
    density = 1e-6
    expected = density * math.sqrt(2 / (1024 * 1e-6)) / lsb(10)
    found = transition_noise_lsb(FREQ, np.full(101, density), 10, 0.0, K, chop=chop)
    assert found == pytest.approx(expected, rel=1e-4)
    doubled = transition_noise_lsb(FREQ, np.full(101, 2 * density), 10, 0.0, K, chop=chop)
    assert doubled == pytest.approx(2 * found, rel=1e-9)


def test_chop_removes_flicker():
    """Flicker S = A/f gives 4 A ln 2 with the chop whatever n, and grows without it."""
    flicker = 1e-12
    density = np.sqrt(flicker / FREQ)
    expected = math.sqrt(4 * flicker * math.log(2))
    for n in (6, 10):
        chopped = transition_noise_lsb(FREQ, density, n, 0.0, K, chop=True)
        assert chopped * lsb(n) == pytest.approx(expected, rel=2e-3)
        assert transition_noise_lsb(FREQ, density, n, 0.0, K, chop=False) > 10 * chopped


def test_comparator_adds_in_quadrature():
    ota = transition_noise_lsb(FREQ, np.full(101, 1e-6), 10, 0.0, K)
    comparator = transition_noise_lsb(FREQ, np.zeros(101), 10, 2e-3, K)
    assert comparator == pytest.approx(2e-3 / (2 * K * 0.2))
    both = transition_noise_lsb(FREQ, np.full(101, 1e-6), 10, 2e-3, K)
    assert both == pytest.approx(math.hypot(ota, comparator))
    assert transition_noise_lsb(FREQ, np.zeros(101), 10, 2e-3, K / 2) == pytest.approx(2 * comparator)


# endpoint INL

@pytest.mark.parametrize("bumps", [(0.3, -0.7), (0.7, -0.3), (-0.7, 0.3), (-0.3, 0.7)])
def test_endpoint_inl_takes_the_largest_magnitude(bumps):
    ideal = -0.2 + np.arange(1, 64) * lsb(6)
    shifted = ideal.copy()
    shifted[10] += bumps[0] * lsb(6)
    shifted[40] += bumps[1] * lsb(6)
    found, inl = endpoint_inl_lsb(shifted, 6)
    assert found == pytest.approx(0.7)
    assert inl[10] == pytest.approx(bumps[0]) and inl[40] == pytest.approx(bumps[1])


def test_endpoint_inl_in_lsb_of_the_endpoint_line():
    """Gain and offset leave no INL, and a bump counts in LSB of the line, here 1.1 LSB."""
    ideal = -0.2 + np.arange(1, 64) * lsb(6)
    found, _ = endpoint_inl_lsb(3e-3 + 1.1 * ideal, 6)
    assert found < 1e-9

    bumped = 3e-3 + 1.1 * ideal
    bumped[20] += 0.5 * 1.1 * lsb(6)
    found, inl = endpoint_inl_lsb(bumped, 6)
    assert found == pytest.approx(0.5) and inl[20] == pytest.approx(0.5)


# missing or garbled input

def sweeps():
    return dict(vid=VID, i_low=GM * VID, i_high=GM * VID, state=STATE,
                leak_low=0 * STATE, leak_high=0 * STATE, c_farad=C)


@pytest.mark.parametrize("field, value", [
    ("i_low", GM * VID[:-1]),
    ("leak_high", np.zeros(STATE.size + 1)),
    ("vid", VID[::-1]),
    ("state", STATE[[*range(10), 11, 10, *range(12, 101)]]),
    ("i_high", np.where(VID > 0.1, np.nan, GM * VID)),
    ("leak_low", np.full(STATE.size, np.inf)),
    ("vid", np.array([])),
    ("state", np.array([])),
    ("i_low", None),
    ("i_low", np.stack([GM * VID, GM * VID])),
    ("vid", np.linspace(-0.15, 0.25, 501)),
    ("state", np.linspace(0.01, 0.5, 101)),
    ("leak_low", 1e-10 - STATE * C / 200e-6),
    ("i_low", -GM * VID),
    ("c_farad", 0.0),
    ("c_farad", float("nan")),
])
def test_garbled_sweep_raises(field, value):
    arrays = sweeps()
    arrays[field] = value
    with pytest.raises(ValueError):
        Core(**arrays)


def test_input_outside_the_sweep_raises():
    with pytest.raises(ValueError, match="outside the swept"):
        convert(make_core(), Comparator(), [0.1, 0.26], 6)
    with pytest.raises(ValueError, match="outside the swept"):
        convert(make_core(), Comparator(), [-0.251], 6)


@pytest.mark.parametrize("low, high, vin", [(-0.5, 0.3, 0.19), (-0.3, 0.5, -0.19)])
def test_state_outside_the_sweep_raises(low, high, vin):
    state = np.linspace(low, high, 81)
    core = make_core(state=state)
    with pytest.raises(ValueError, match="state reached"):
        convert(core, Comparator(), [vin], 6)
    convert(core, Comparator(), [-vin], 6)

    leaky = make_core(state=state, leak=lambda s: -s * C / 1e-3)
    with pytest.raises(ValueError, match="state reached"):
        convert(leaky, Comparator(), [vin], 6)


@pytest.mark.parametrize("n", [1, 17, 6.5, "6", None, True])
def test_bad_resolution_raises(n):
    with pytest.raises(ValueError):
        convert(make_core(), Comparator(), [0.0], n)


def test_garbled_inputs_of_the_figures_raise():
    with pytest.raises(ValueError):
        endpoint_inl_lsb(np.zeros(62), 6)
    with pytest.raises(ValueError):
        endpoint_inl_lsb(-0.2 + np.arange(63, 0, -1) * lsb(6), 6)
    with pytest.raises(ValueError):
        Comparator(noise_v_rms=-1e-3)
    with pytest.raises(ValueError):
        convert(make_core(), Comparator(), [np.nan], 6)

    white = np.full(101, 1e-6)
    with pytest.raises(ValueError, match="does not reach"):
        transition_noise_lsb(np.geomspace(1e3, 1e9, 101), white, 10, 0.0, K)
    with pytest.raises(ValueError, match="does not reach"):
        transition_noise_lsb(np.geomspace(0.1, 1e4, 101), white, 10, 0.0, K)
    with pytest.raises(ValueError):
        transition_noise_lsb(FREQ, white[:-1], 10, 0.0, K)
    with pytest.raises(ValueError):
        transition_noise_lsb(FREQ[::-1], white, 10, 0.0, K)
    with pytest.raises(ValueError):
        transition_noise_lsb(FREQ, white, 10, 0.0, 0.0)


# window edges

REFERENCE_KINDS = ("direct_after_direct", "direct_after_crossed", "crossed_after_direct", "crossed_after_crossed")


def edge_core(charges, level=(-0.2, 0.2), swap_share=0.0):
    """An ideal core whose window edges carry the charges given per kind (C), the same
    at every level and in both chop states."""
    from model.adc import EDGE_KINDS, Edges
    table = np.array([[np.full(len(level), charges.get(kind, 0.0)) for kind in EDGE_KINDS]] * 2)
    core = make_core()
    core.edges = Edges(level=np.array(level), charge=table, swap_share=swap_share)
    return core


def ideal_loop(vin, periods):
    """Decisions and the state after each period of the ideal core's loop, which decides
    after three of the input window's four clocks."""
    state, decisions, states = 0.0, [], []
    for _ in range(periods):
        decision = state + 0.75 * K * vin > 0
        state += K * vin + (-K if decision else K) * 0.2
        decisions.append(decision)
        states.append(state)
    return decisions, states


def test_charge_on_every_reference_window_moves_the_fraction_by_its_share():
    # q on both references adds q/C to every period, N q / (Gm T/2 2 Vref) LSB of fraction
    q = 1e-15
    vin = np.array([-0.0913, 0.0417, 0.1234])
    _, plain = convert(make_core(), Comparator(), vin, 6, return_fraction=True)
    _, moved = convert(edge_core({kind: q for kind in REFERENCE_KINDS}), Comparator(), vin, 6, return_fraction=True)
    expected = 64 * q / (GM * 0.5e-6 * 0.4)
    np.testing.assert_allclose(moved - plain, expected, rtol=0.02)


@pytest.mark.parametrize("kind", REFERENCE_KINDS)
def test_charge_on_one_reference_kind_counts_its_periods(kind):
    # q on one kind moves the fraction by q/C for each period of that kind, which
    # follows from the reference before the input window and the period's own
    q = 1e-15
    vin = 0.1234
    _, plain = convert(make_core(), Comparator(), np.array([vin]), 6, return_fraction=True)
    _, moved = convert(edge_core({kind: q}), Comparator(), np.array([vin]), 6, return_fraction=True)
    decisions, _ = ideal_loop(vin, 64)
    reference, _, before = kind.split("_")
    count = sum(1 for index in range(1, 64)
                if decisions[index] == (reference == "crossed") and decisions[index - 1] == (before == "crossed"))
    # the first period's reference window takes the mean of its kinds
    count += 0.5 * (decisions[0] == (reference == "crossed"))
    code_step = GM * 0.5e-6 * 0.4 / C
    assert moved[0] - plain[0] == pytest.approx(count * q / C / code_step, abs=0.01)
    assert count > 0 or kind == "direct_after_direct"


def test_swap_takes_the_chop_high_edge_after_the_other_reference():
    # the inner nodes still hold the last chop-low reference, so the swap window takes
    # the chop-high edge of the input after the other reference: q here only on the
    # chop-high input after the crossed one reaches the swap after a direct reference
    from model.adc import EDGE_KINDS, Edges
    q = 5e-15
    table = np.zeros((2, len(EDGE_KINDS), 2))
    table[1, EDGE_KINDS.index("input_after_crossed")] = q
    core = make_core()
    core.edges = Edges(level=np.array([-0.2, 0.2]), charge=table)
    code_step = GM * 0.5e-6 * 0.4 / C
    for vin in (-0.17, -0.093, 0.0913, 0.1601):
        _, plain = convert(make_core(), Comparator(), np.array([vin]), 6, return_fraction=True)
        _, moved = convert(core, Comparator(), np.array([vin]), 6, return_fraction=True)
        decisions, _ = ideal_loop(vin, 64)
        count = sum(decisions[index - 1] for index in range(33, 64)) + decisions[63] + (not decisions[31])
        assert moved[0] - plain[0] == pytest.approx(count * q / C / code_step, abs=0.002)


def test_swap_takes_its_share_of_the_state():
    # the output crossing shares a part of the state between the capacitors and the
    # transconductor's output nodes once, at the swap, so the fraction moves by
    # -share s / (2 K Vref) with s the state after the chop-low half
    share = 0.08
    vin = np.array([-0.17, -0.093, 0.0913, 0.1601])
    _, plain = convert(make_core(), Comparator(), vin, 6, return_fraction=True)
    _, moved = convert(edge_core({}, swap_share=share), Comparator(), vin, 6, return_fraction=True)
    for index, value in enumerate(vin):
        _, states = ideal_loop(value, 32)
        assert abs(states[-1]) > 0.01
        assert moved[index] - plain[index] == pytest.approx(-share * states[-1] / (2 * K * 0.2), abs=0.005)


def test_charge_on_the_input_after_a_reference_counts_the_same():
    q = 1e-15
    vin = np.array([-0.0913, 0.0417, 0.1234])
    _, plain = convert(make_core(), Comparator(), vin, 6, return_fraction=True)
    _, moved = convert(edge_core({"input_after_direct": q, "input_after_crossed": q}), Comparator(), vin, 6,
                       return_fraction=True)
    # every period but the first has an edge of this kind, and the residue clock has one more
    expected = 64 * q / (GM * 0.5e-6 * 0.4)
    np.testing.assert_allclose(moved - plain, expected, rtol=0.04)


def test_opposite_charges_after_each_reference_move_the_transitions_by_the_crossed_share():
    # +q after the direct and -q after the crossed reference: net q (1 - 2p) a period,
    # with p = (v + Vref)/(2 Vref), which bends the transfer as a gain term
    q = 0.5e-15
    core = edge_core({"input_after_direct": q, "input_after_crossed": -q})
    vin = np.array([-0.15, 0.0, 0.15])
    _, plain = convert(make_core(), Comparator(), vin, 6, return_fraction=True)
    _, moved = convert(core, Comparator(), vin, 6, return_fraction=True)
    share = (vin + 0.2) / 0.4
    # the residue clock follows the last reference, whose sign is that of the last decision
    assert moved[1] - plain[1] == pytest.approx(0.0, abs=0.02)
    assert np.sign(moved[0] - plain[0]) == 1 and np.sign(moved[2] - plain[2]) == -1
    np.testing.assert_allclose(moved - plain, 64 * q * (1 - 2 * share) / (GM * 0.5e-6 * 0.4), atol=0.02)


def test_edges_of_the_wrong_shape_or_grid_fail():
    from model.adc import Edges
    with pytest.raises(ValueError):
        Edges(level=np.array([0.0, 0.1]), charge=np.zeros((2, 6, 3)))
    with pytest.raises(ValueError):
        Edges(level=np.array([0.0, 0.1]), charge=np.zeros((2, 4, 2)))
    with pytest.raises(ValueError):
        Edges(level=np.array([0.1, 0.0]), charge=np.zeros((2, 6, 2)))
    with pytest.raises(ValueError):
        Edges(level=np.array([0.0, 0.1]), charge=np.full((2, 6, 2), np.nan))
    with pytest.raises(ValueError):
        Edges(level=np.array([0.0, 0.1]), charge=np.zeros((2, 6, 2)), swap_share=np.nan)


def test_peak_state_of_the_ideal_loop():
    # at 0 V the state steps by +-K Vref from zero, so the peak is K Vref; near full
    # scale the early decision lets it reach 2.25 K Vref at most
    _, peak = convert(make_core(), Comparator(), np.array([0.0, 0.19]), 8, return_peak=True)
    assert peak[0] == pytest.approx(K * 0.2 * 1.0, rel=0.02)
    assert K * 0.2 * 1.5 < peak[1] <= 2.25 * K * 0.2 + 1e-9
