# Comparator

The comparator reads the sign of intp - intn once per period. A resistor-loaded preamp drives a StrongARM latch, and an SR latch holds the decision on comp until the next strobe.

| Port | Dir | Meaning |
|---|---|---|
| inp, inn | in | intp and intn, 0.55 to 1.15 V each |
| strobe | in | The latch decides on the rising edge and resets while strobe is low |
| comp | out | 1 when inp was above inn at the last rising edge of strobe |
| ib | in | 1 uA sink from the bias block, into a diode-connected pfet_01v8_lvt |
| pd | in | High for power-down. comp is then held at 0 |

## Preamp

An nfet_01v8_lvt pair (W/L 4/1) with a 2 uA tail drives two 200 kohm res_high_po loads. The low-Vt pair keeps the tail in saturation down to an input common mode of 0.55 V at ss_cold, and at 1.15 V the drains, only 0.2 V below vdd, still leave the pair saturated. The gain is 3.8 to 5.1 over the corners, which divides the latch offset and keeps the latch's kickback off the integrator. The tail comes from ib through a pfet_01v8_lvt mirror (W/L 4/2) and an nfet_01v8 diode (W/L 4/1, weak inversion).

## Latch and output

The StrongARM latch resets while strobe is low, so it draws current only while it decides. Its input devices (W/L 2/0.5) are longer than the rest for matching. Both latch outputs drive identical inverters, which set and reset a NOR latch, and comp is an inverter on the latch's qb. The latch clock is strobe gated by pd, so a strobe during power-down does nothing.

When the latch clock rises, the tail's falling source couples about 0.45 V of common mode into the preamp outputs through the input devices' gate capacitance. This reaches inp and inn only through the preamp pair's gate-drain capacitance.

## Power-down

With pd high, ib is tied to vdd, the NMOS bias to vss, the latch is held in reset and the output latch is cleared, so comp is 0. The preamp outputs rest at vdd through their loads. The supply current at ff_hot is then leakage only, because the logic pfets are 0.25 um long (see comparator-pfet-leakage.md).

## Results

Figures from the comparator_tran testbench. The inputs sit on 2 pF at 0.85 V, and the differential is stepped through the capacitors to +1 mV for the first strobe and -1 mV for the second. t_decide_ns runs from the strobe edge to comp crossing 10 % or 90 % of the supply, whichever is the worse of the two decisions. decisions_ok is 1 when both decisions are right 125 ns after the strobe, and the first one is still held after the input has reversed. kick_mv is the largest excursion of inp or inn around the strobe, and it is nearly all common mode. idd_comp_ua is averaged over one whole 1 us period that contains a strobe.

| Figure | Budget | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| t_decide_ns | < 100 at ss_cold | 1.04 | 1.65 | 0.75 |
| decisions_ok | 1 | 1 | 1 | 1 |
| kick_mv | small | 0.40 | 0.26 | 0.56 |
| idd_comp_ua | about 8 at tt | 4.13 | 3.98 | 4.28 |

At ss_cold with ib at 0.73 uA (the low end of the bias block's ib_comp over corners) the decision still takes 1.65 ns. The decisions were also right at input common modes of 0.55 and 1.15 V at all three corners.

The systematic offset is below 0.1 mV, since a 0.2 mV differential was decided correctly in both directions at tt. Twelve mismatch seeds of the preamp alone at tt gave offsets from -6.2 to +6.2 mV with a sigma of 3.7 mV. The latch's own offset adds to this after division by the preamp gain.
