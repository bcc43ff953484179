# Mux

The mux connects the OTA inputs (otap, otan) to one of four sources and holds the integrator reset switch across intp and intn. It has no bias and no power-down pin: it is driven only by the controller's flops, and its static current is leakage.

| Select | otap | otan |
|---|---|---|
| sel_in | vinp | vinn |
| sel_refd | refp | refn |
| sel_refx | refn | refp |
| sel_zero | vcm | vcm |

Each connection is a transmission gate of nfet_01v8 and pfet_01v8, both W/L 1/0.15. With signals at 0.3 to 0.5 V the nfet carries almost all of the current, and the pfet mainly cancels the nfet's clock feedthrough. otap and otan each see exactly four identical gates, so injection and feedthrough appear as common mode.

## Break-before-make

The four selects change on the same clock edge. Each select has its own driver, in which a NOR of the inverted select and a delayed copy of it makes the switch enable. When a select falls, the NOR pulls the enable low within one gate delay. When it rises, the enable waits for the delayed copy, which comes from a 20 kohm res_high_po and a 76 fF MIM capacitor read by an inverter.

An RC delay read by an ordinary inverter gave a gap of 3.0 ns at ff_hot but 6.0 ns at ss_cold, because the inverter is slow to respond to a slow edge at the low supply and the resistor and capacitor are both high at that corner (see mux-gap-spread.md). The reading inverter therefore has a 24 um wide nfet, so it trips close to Vtn on the falling RC node. Vtn is highest at ss_cold, so that corner trips earliest, which offsets most of the extra gate delay. The 24 um gate adds about 30 fF to the RC node, which is part of the delay.

We measure the gap between the enable of one path crossing mid-rail and that of another. A switch counts as off only when both of its gates have crossed and as on as soon as either has. Every pair of paths is a possible change, so the bench reports the earliest turn-on less the latest turn-off as gap_min_ns, and the other way round as gap_max_ns.

Logic pfets are 0.25 um long. At minimum length a pfet_01v8 leaks 57 nA per um of width at ff_hot, against 5 pA at 0.25 um, and every gate has one pfet off with the full supply across it in one of its states.

## Reset switch

A plain 1.8 V transmission gate does not conduct at mid-rail at ss_cold, so the reset switch is an nfet_01v8_lvt and a pfet_01v8_lvt, both W/L 2/1, driven by two inverters from int_reset. When the switch is off its gates sit at the rails, at least 0.5 V beyond the channel, so subthreshold current is negligible and the remaining leakage comes from the junctions. The long channel keeps it so at ff_hot.

## Results

Figures from the mux_dc testbench. The reset leakage is the largest current into intp or intn with 450 mV across the open switch (1.075 V and 0.625 V, both orders). Values near 0.5 pA are the simulator's gmin floor rather than device leakage.

| Figure | Budget | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ron_max_kohm, paths at 0.3 to 0.5 V | < 5 at ss_cold | 1.50 | 2.72 | 1.14 |
| ron_reset_kohm, 0.75 to 0.95 V | < 100 at ss_cold | 6.9 | 36.8 | 4.4 |
| leak_reset_pa | < 10 at ff_hot | 0.55 | 0.53 | 1.01 |
| gap_min_ns | 2 to 5 | 3.03 | 3.80 | 2.61 |
| gap_max_ns | 2 to 5 | 3.03 | 3.80 | 2.61 |
| routing_ok | 1 | 1 | 1 | 1 |

The bench also checks the routing. The outputs are held 10 mV (otap) and 20 mV (otan) above the inputs, so the current in each input source shows which output it reaches, and routing_ok is 1 only if every select connects the inputs of the table above.
