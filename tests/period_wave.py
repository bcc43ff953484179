"""Stand-in waveform of the period deck, for the tests of the benches that read it."""

FIRST_PERIOD_S = 11.5625e-6


def write_wave(path, periods, dc_step, excess_of, shift_s=0.0, swap_v=0.0, swap_share=0.0):
    """The state at every window edge as the planted table gives it, with sel_in,
    strobe and chop as the period deck drives them, in wrdata's columns. The first
    input window after each chop swap carries swap_v, less swap_share of the state,
    plus the edge of the input at 0 mV after the other reference."""
    times, states, sel, strobe, chop = [], [], [], [], []
    state = 0.0
    start0 = FIRST_PERIOD_S + shift_s

    def point(time, value, selected, strobing, chopped):
        times.append(time)
        states.append(value)
        sel.append(1.8 if selected else 0.0)
        strobe.append(1.8 if strobing else 0.0)
        chop.append(1.8 if chopped else 0.0)

    point(0.0, 0.0, False, False, False)
    point(start0 - 1e-9, 0.0, False, False, False)
    for index, (level, crossed, chopped, measured) in enumerate(periods):
        start = start0 + index * 1e-6
        before = "crossed" if index and periods[index - 1][1] else "direct"
        kind = f"input_after_{before}"
        point(start, state, False, False, chopped)
        point(start + 1e-9, state, True, False, chopped)
        swapping = index and chopped and not periods[index - 1][2]
        other = "input_after_direct" if before == "crossed" else "input_after_crossed"
        swap = swap_v - swap_share * state + excess_of(other, 0.0) if swapping else 0.0
        state += dc_step(level, chopped) + (excess_of(kind, level) if measured else 0.0) + swap
        point(start + 0.5e-6 - 1e-9, state, True, False, chopped)
        point(start + 0.5e-6, state, False, False, chopped)
        reference = -200.0 if crossed else 200.0
        own = "crossed" if crossed else "direct"
        state += dc_step(reference, chopped) + (excess_of(f"{own}_after_{before}", level) if measured else 0.0)
        point(start + 1e-6 - 1e-9, state, False, False, chopped)
    end = start0 + len(periods) * 1e-6
    point(end, state, False, False, False)
    point(end + 1e-6, state, False, False, False)
    lines = []
    for row in zip(times, states, sel, strobe, chop):
        time, value, selected, strobing, chopped = row
        intp, intn = 0.85 + value / 2, 0.85 - value / 2
        lines.append(" ".join(f"{time:.12e} {column:.12e}" for column in (intp, intn, selected, strobing, chopped)))
    path.write_text("\n".join(lines) + "\n")


def no_excess(kind, level_mv):
    return 0.0
