Design review
=============

The plan of the converter was reviewed twice, by reading and by arithmetic, without simulating a circuit. Each fault below was shown with a failing case, and the plan was fixed. The last column says which test or run covers the case.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 36 26 26

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - high
     - With Rout·C of 200 us the integrator leaks 0.5 % a period. Near full scale the state stays on one side for long runs, so the leak bends both ends of the transfer and gives about 1.5 LSB of INL at n=10, over 3 LSB together with 1 % of Gm nonlinearity.
     - Rout·C at least 1 ms at ff_hot (600 Mohm per side), counting the reset switch, the CMFB sensing and any power-down pull-down.
     - Now: core_dc prints rout_c_us and rout_c_min_us at any corner. The model bench takes the core's output current over ±1 V of state in place of one Rout and prints inl_lsb at every corner (0.69, 2.99 and 0.69 LSB at tt, ss_cold and ff_hot). The model's known-answer tests: a leak of 200 periods gives 1.48 LSB at n=10, and a chord 1 % off at 200 mV gives 1.94 to 1.98 LSB.
   * - 2
     - high
     - A conversion that starts from a non-zero state (after an idle gap, back to back, after an overrange input, or the second test-mode conversion) is 2 to 3 LSB off at n=6.
     - int_reset and sel_zero whenever no conversion runs and the analog is on, and one whole period of them before every conversion.
     - Now: the controller does this, and ``make back-to-back`` runs +220 mV then 0 mV with enable held high (result in doc/notes/back-to-back.md). The logic bench checks eight clocks of int_reset and sel_zero before every first input window, with enable held high, after an idle gap and between the two test-mode conversions.
   * - 3
     - high
     - A Gm profile tuned flat at 0 and 200 mV can still hide a 1 % hump at 141 mV, which gives 3.8 LSB INL at n=10. The linear range also shrinks at -40 C.
     - Linearity figure max over abs(v) ≤ 200 mV of abs((v/200 mV)(G(v)/G(200 mV) - 1)), at most 0.2 % at every corner.
     - Now: core_dc prints gm_lin_pct. The model bench reads the whole I-V curve at every corner, so a hump anywhere in the profile reaches inl_lsb, and gm_curve.png shows the odd-part profile at the three corners.
   * - 4
     - medium
     - A 1.8 V transmission gate is off at the 0.85 V output common mode at ss_cold 1.62 V, so the reset leaves the last residue on the integrator.
     - Reset switch with a budget of its own (Ron under 100 kohm from 0.75 to 0.95 V at ss_cold, leakage under 10 pA at ff_hot), on low-Vt devices.
     - Now: the power bench starts from 150 mV on the integrator and prints residue_mv at ready. Because the core pulls both outputs to vss in power-down, that case is easy, so the bench also prints residue_clear_mv, the state left one period after a conversion ends with enable high, which the reset switch must clear at the working common mode. mux_dc prints the reset switch Ron and leakage at any corner.
   * - 5
     - medium
     - With the offset read as the nulling input but used with the sign of Vos, a part with Vnull = 3.2 mV is predicted at 33 against a real 30.
     - ota_offset_mv is Vnull, and the prediction is floor((200 mV - 2 Vnull)/LSB).
     - Now: pytest known answers for the prediction (Vnull of +5 mV gives 30, -5 mV gives 33). The model's tests: a Vnull of +5 mV moves the unchopped shorted-input code at n=6 from 32 to 30. A known series source on a mismatch-free core, converted on transistors, was not run; test_short checks the same prediction on transistors over three mismatch seeds.
   * - 6
     - medium
     - Gm read per output doubles K, and the state then reaches 540 to 870 mV, past the output swing at ff_hot.
     - Gm = (Iop - Ion)/Vid, K measured as the differential step after 500 ns of 200 mV.
     - Now: core_dc prints k and gm_us. The conversion bench prints peak_diff_mv (under 500 mV).
   * - 7
     - medium
     - With 1.5 mV systematic and 2 mV random offset, 14 to 21 % of untrimmed parts miss the conversion row, and CI runs that row without mismatch.
     - Systematic OTA offset under 0.75 mV, random sigma under 1 mV.
     - Now: ``make mismatch`` runs the conversion at -180, 0 and +180 mV over 30 fixed seeds at tt with the chop on and records the result (doc/notes/mismatch-record.md): 90 of 90 within 1 LSB. The chop, not the offset budget, is what holds the row.
   * - 8
     - medium
     - Counting only the conversions, the CPU budget missed test_short, power and a circuit fault on a long row, which would take CI past 30 minutes.
     - Every run counted, two minutes at most for one n=6 conversion, circuit faults only on short rows.
     - Now: the circuit faults sit on bias_startup and on inl, which runs without vin_mv, so each reruns block sweeps only. The first cut's conversion at ss_cold took 63 s on one core. With the chop and the extracted core a conversion took 440 to 590 s with eight in parallel and the whole CI run 35 minutes, over the budget; making the clock on the logic side halved the time points (doc/notes/cpu-time.md), and test_short runs its DC sweeps beside its conversion. The whole CI run on a clean clone then took 10.1 minutes on eight cores, each conversion 124 to 158 s with eight in parallel. With the model bench's 21 transistor conversions and the flow, the whole CI run on a clean clone took 26.7 minutes, 1327 s of it the rows and 216 s the four faults (README, Results).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 36 26 26

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - high
     - Wake-up and CMFB phase margin are specified on the extracted core, but their benches could keep simulating the schematic with estimated wire loads, and pass while the drawn wiring costs phase margin.
     - The core is drawn, and every row of the converter simulates its extraction. The cmfb bench opens cmc in a copy of the netlist that signoff hands it, so it works on the flat extraction as on the schematic.
     - Now: layout/core.py and signoff/core.toml (DRC, LVS, extraction and the phase margin of the extracted core), the core's layout key in signoff/adc.toml for wakeup and cmfb_phase_margin.
   * - 2
     - medium
     - One Rout at balance can hide an output resistance that collapses beyond 150 mV per side, which the n=6 rows cannot see and which would cost up to 3 LSB at n=10.
     - The core bench sweeps the differential output over ±250 mV with the CMFB closed. The model will take that current curve in place of one Rout.
     - Now: core_dc prints rout_c_min_us over the sweep, and the model bench takes the output current over ±1 V of state into inl_lsb (doc/notes/model-bench.md).
   * - 3
     - medium
     - The position of the counts in the test-mode serial stream, and the clock of done, are undefined, so a tester and the logic can disagree.
     - The last decision is held for eight clocks, then the 52 count bits follow one per clock, MSB first. busy stays high throughout and done pulses once, in the clock after the last bit.
     - Now: the stream in rtl/controller.sv, checked clock by clock by the logic bench at n=6, 8 and 12 with model offsets of both signs, and one transistor run of the whole test mode at tt (``make test-mode``, doc/notes/test-mode-stream.md).
   * - 4
     - medium
     - A start pulse during wake-up could be dropped, remembered, or converted at once with an unsettled bias.
     - A start during wake-up is remembered with its n and test, and the conversion begins when ready rises.
     - Now: the controller does this, the conversion bench raises start during wake-up, and the logic bench checks that such a start converts with its own n and test.

Review of the offset chop
-------------------------

After the first cut the transconductor's random offset (8.5 mV sigma over eight seeds) put most untrimmed parts outside the conversion row, so the core gained an input and an output crossing that swap once in the middle of each conversion. The change was reviewed in the same way before it was built.

.. list-table::
   :header-rows: 1
   :widths: 4 8 36 26 26

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - high
     - The chop cancels the offset in the code but not in the range. At n=10 with +190 mV in and an offset of +8.5 mV, the first half of the conversion sees 207 mV, every decision is 1 and the state grows by 5 mV a period, so the code ends 8 LSB low. At n=6 the ±180 mV inputs go 2 LSB off from an offset of 23.7 mV.
     - The raw offset keeps a budget of its own (Vnull sigma under 7.5 mV over 30 seeds at tt, aim 4 mV), and the n=10 range is stated as ±(200 mV - 2 abs(Vos)). Chopping every period was rejected, because the gate load then no longer settles from window to window and leaves a gain error near 2.6 %. Dynamic element matching of the fold sinks and output sources is later work.
     - Now: ``make mismatch`` (30 seeds at -180, 0 and +180 mV with the chop on, and Vnull of each seed) and the test_short_unchopped bench, which converts the same parts with the chop off (doc/notes/chop-on-and-off.md). ``make model-range`` (doc/notes/model-range.md) converts ±190 mV at n=10 in the model with Vnull at ±3 sigma of the mismatch record: both overrange, and the range that converts within 1 LSB is ±146 mV.
   * - 2
     - medium
     - The residual offset read from the final state was divided by K·Vref, but one code is 2·K·Vref of final state, so a true 0.6 mV reads 1.2 mV and fails its budget.
     - One code of state is taken from the same run, as the difference between the state steps of periods with a low and with a high decision, which is 2·K·Vref.
     - Now: benches/conversion_fraction.py, run after every conversion, and its tests (+1 mV on an offset-free stand-in reads +0.16 LSB at n=6, -1 mV reads -0.16). test_short prints residual_offset_mv from the same measurement.
   * - 3
     - low
     - With the chop on, the full-scale reference conversion of the test mode overranges one half for either sign of offset (n=10 and +8.5 mV give 21 downs instead of none).
     - The reference conversion always runs with chop low.
     - Now: the reference conversion runs with chop low. The logic bench checks chop low through it and the counts in the stream with model offsets of both signs, and ``make test-mode`` read 64 ups and no downs for the reference conversion at tt.
   * - 4
     - low
     - The first cut's linearity figure of 0.58 % at ss_cold is mismatch-free, so it is odd, and the chop does not reduce it. It is worth 2.97 LSB at n=10 and leaves nothing of the 3 LSB row for the leak.
     - The transconductor itself must reach 0.39 % on the odd part of its curve at every corner, without counting on the chop.
     - Now: core_dc prints gm_odd_lin_pct at every corner (doc/notes/core-linearity.md), and the model bench's inl_lsb reads 0.69, 2.99 and 0.69 LSB. At ss_cold the bias block gives the transconductor 1.45 uA, and its odd part is then 0.59 %, over the budget; the row is met by 0.01 LSB and the budget stays open (doc/notes/model-bench.md).

Review of the margins
---------------------

When every row was met, two had no room: INL at n=10 was 2.99 LSB against 3 at ss_cold, and the raw offset of 9.11 mV sigma left ±145 mV of input range at n=10 for a part at 3 sigma. The plan then gained a transconductor current held over the corners, dynamic element matching of the fold sinks and output sources (dem), an output swing checked at the low supply and a CI time of 20 minutes. The change was reviewed in the same way, and one more fault came from setting the transistors' fractional codes beside the model's. Findings 1 to 5 below are numbered 13 to 17 in the plan's own review, and finding 6 is its number 18.

.. list-table::
   :header-rows: 1
   :widths: 4 8 36 26 26

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - high
     - The transconductor's current held at 2 uA while the CMFB's stays PTAT (0.73 uA at ss_cold, 1.33 uA at ff_hot). The CMFB load sets the current of the controlled output units, so the loop has to steer about 0.3 uA through its degenerated pairs, and the output common mode goes to about 0.64 V at ss_cold and 1.08 V at ff_hot.
     - ib_cmfb comes from the same held current as ib_ota, at the same ratio. The comparator's current may stay PTAT.
     - Now: cells/bias.spice gives ib_ota and ib_cmfb from the same held units (a square-law stack fed twice, without a loop, so that the model bench's DC sweeps converge), -2.3 to +5.0 % of ib_ota at tt over the three corners and eight crossings, with ib_cmfb half of it within 0.1 % (doc/notes/bias-held-current.md). bias_startup prints ib_ota_ua and ib_cmfb_ua at every corner, and ``make crossings`` at every crossing.
   * - 2
     - high
     - dem at ss_cold near the end of the swing. t1 - t2 follows the output, and a swap that shorts them moves about 0.5 pF times (t1 - t2) each period, about 2 Mohm beside a source ro of 10 to 15 Mohm, so Rout·C falls 3 to 8 times. A DC sweep at a fixed dem cannot see it.
     - Rout·C is read from a transient with dem toggling and must stay inside its budget. The overlap, a gap, a gain-boosted cascode or the common-mode control moved to the swapped sinks are the designer's choice against it.
     - Now, at the three corners: cells/dem.spice swaps through a make-before-break crossing with an overlap of 0.25 to 1.55 ns (dem_overlap), and the leak bench with dem toggling (dem_leak, ``make dem-leak``) reads Rout·C of 2.03 to 2.40 ms over ±0.4 V against 3.88 to 4.69 ms with dem held low (doc/notes/core-dem.md). Not yet at the crossings, nor in the model's leak curve.
   * - 3
     - medium
     - With dem, the four pair halves and eight tail units stay unswapped at 1.2 to 2.2 mV each, about 4.2 to 4.6 mV sigma, over the 4 mV budget, and the worst of 30 seeds still overranges one half at ±180 mV.
     - The tails grow (four times the area at the same W/L, with a wake-up boost for their gate load) or run at a lower gm/ID.
     - Open: dem is in the core and the tails are unchanged. ``make mismatch`` over 30 seeds and ``make model-range`` have not run with dem.
   * - 4
     - high
     - At ff, 1.62 V, 85 C near full scale at n=10 the state reaches about ±175 mV a side, where Rout·C is 0.53 ms or less. Neither the held current, nor a lower K, nor a fixed lower output common mode holds it.
     - The output common mode follows the corner, from replicas of both output stacks, in the middle of the window between their saturation edges.
     - Now, partly: the model bench prints the peak state at n=10 (peak_state_mv) at every corner, and ``make crossings`` at every crossing with the model's INL. The replica reference is not built.
   * - 5
     - medium
     - CI took 26.7 and 29.2 minutes on clean clones, against 20. The model bench's 24 runs take about 100 CPU-minutes, because each agreement run repeats the full block sweeps beside its transistor conversion and every DC point needs gmin stepping.
     - An agreement run takes only what a code at n=6 needs beside its conversion, the DC sweeps converge from the previous point, and the dem states are counted in the time table. No row is dropped and no grid is coarsened past its accuracy.
     - Now, partly: the agreement runs no longer compute the INL or the noise and take the transconductor's current at their input, 0 and the references alone, the block curves come from up and down ramps in a transient in place of DC sweeps with gmin stepping at every point, the INL runs split their period deck into four decks side by side, and the bias's parallel units are one instance each. The clean-clone CI run took 28.7 minutes before dem and 30.5 minutes with it, with the per-bench times in the README and doc/notes/cpu-time.md; the 20 minutes are still missed.
   * - 6
     - high
     - At +120 mV the transistors' fractional error was +1.81, +3.34 and +1.27 mV at tt, ss_cold and ff_hot, where the model on DC curves gave -0.13, +0.95 and -0.22 mV. At n=8 the transistors read 205 and 50 at +120 and -120 mV at tt (ideal and model 204 and 51). About 2 mV at ±120 mV is about 5 LSB at n=10, so the INL row that the model met at 0.69 LSB was not met by the transistors.
     - A period bench sets each window's state change in a conversion against the DC curve and finds the cause. The model takes the charge of every window edge from it, its fractional code must agree with the transistors' within 0.1 LSB at n=6, and the circuit is mended until that model meets the INL rows.
     - Now: benches/period.py and doc/notes/window-edges.md. The cause is the transconductor's own settling after each window edge, most of it the degeneration midpoints, whose DC voltage is an even function of the input and must move at every edge (doc/notes/degeneration-midpoint.md). The period deck follows an ideal loop in steered groups, the model takes six kinds of edge and the chop swap's share of the state, and the row model_fraction_agreement of signoff/adc.toml holds it to 0.1 LSB at n=6 at every corner. Smaller degeneration units and the held bias bring the model's INL at n=10 to 1.13, 1.44 and 1.22 LSB at tt, ss_cold and ff_hot (1.12, 1.33 and 1.23 with the period deck as one deck, doc/notes/cpu-time.md). ``make inl-transistors`` sets conversions at n=8 and 10 against the model (doc/notes/inl-transistors.md).
