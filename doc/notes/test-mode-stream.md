# Test mode with its serial stream, on transistors

The test mode converts a shorted input (sel_zero in the input windows, chop as chop_en sets it), then one period of reset, then the reference (sel_refd in the input windows, chop low). sdo carries each period's decision during the next period, the last decision of the reference conversion for eight clocks, and then the four 13-bit counts, MSB first: up and down of the shorted conversion, then of the reference conversion. done pulses once, in the clock after the last count bit.

`make test-mode` (benches/test_mode.sp) runs the whole sequence once at n = 6 on the converter, core extracted and the rest as schematic, with chop_en high and 0 mV at the input, and reads the 52 count bits back from sdo in the middle of each clock. At tt (`signoff sim signoff/adc.toml test_mode --corner tt`, 2026-12-23, about 6.5 minutes on one core) it printed:

| Figure | Value | Expected |
|---|---|---|
| Code after the shorted conversion | 32 | 31 or 32 (a perfect part sits on the edge) |
| Up and down counts, shorted | 32, 32 | they sum to 64 |
| Up and down counts, reference | 64, 0 | 64, 0 for an offset of zero or above |
| Code after the reference conversion | 63 | saturated at 2^n - 1 |
| done pulses | 1 | 1 |

The reference conversion sits at full scale, so a part with a negative offset gives a few downs there (about 2^n x 2 abs(Vos)/400 mV). The self-checking controller bench (benches/logic/logic_tb.sv, the logic_bench row) checks the framing bit by bit at n = 6, 8 and 12 with model offsets of both signs; this run shows that the stream reads the same through the analog.
