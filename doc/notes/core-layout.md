# Core layout

The integrator core is the one leaf that we draw. `make layout` runs layout/core.py, which reads cells/core.spice with its includes, flattens the core, has Magic's sky130 generators draw every distinct device once (build/layout/devices/), places the devices in rows and wires them with a fixed channel scheme. It writes build/layout/core.gds and doc/plots/core_layout.png. The script takes W and L from the netlists, so a new size of an existing instance needs no edit. A new instance must be added to the floorplan at the top of the script, unless it is a small device that can go in the rows that are filled automatically.

Every transistor is drawn with the generator's guard ring, which ties its well or the substrate locally, and with gate contacts on the top side only. A device wider than 12 um is split into fingers of at most 12 um on the 10 nm grid. Devices that appear as "/2" in the floorplan are drawn as two halves, which LVS merges back into the schematic's device.

## Floorplan

The block is 135.7 x 352.8 um (47,900 um2), rows of transistors above the capacitor array. From top to bottom:

| Rows | Contents |
|---|---|
| 1 to 3 | tail and bias units of the transconductor (PMOS 8/8 um), the PMOS cascodes, the degeneration units in the wells x and xc |
| 4 | input pairs xm1/xm2 and xmc1/xmc2, halves of 12/8 and 9/8 um |
| 5 | fixed output sources and their diode xmpbt, halves of 12/12 um |
| 6 | controlled output sources and the CMFB loads, halves of 6/6 um, then the dem source crossing |
| 7 | dem drivers, PMOS then NMOS |
| 8, 9 | remaining PMOS: chop logic and switches, power-down clamps, wake-up boosts, CMFB bias |
| 10 | dem sink crossing |
| 11 to 13 | fold sinks with the NMOS bias units (8/16 um) |
| 14 | sink and output cascodes, CMFB tails and bias |
| 15 | CMFB sensing pairs, degeneration resistors |
| 16, 17 | remaining NMOS |
| bottom | 2 x 4 MIM array, 15.8 um units |

## Matched groups

| Group | Arrangement |
|---|---|
| tails xmt1a-c (s1), xmt2a-c (s2) | 3 x 3 Latin square over rows 1 to 3, so that both sides have their centroid in the middle. The opposing-cell tails xmtc1 and xmtc2 sit on the other diagonal, point-symmetric about the bias diode xmpba in the centre |
| input pair xm1/xm2 | A BB A, one well for each A half and one shared by the B halves, each on its own source |
| opposing pair xmc1/xmc2 | C DD C, wells as above |
| degeneration xm3/xm4 | series pairs as units, A B B A in the shared well x |
| degeneration xmc3/xmc4 | parallel units, A B B A in the shared well xc, a dummy at each end |
| fold sinks xmn1a-f, xmn2a-f | A B B A, B A A B, A B B A over three rows |
| fixed output sources xmp1a/xmp2a | A B B A, with the halves of xmpbt at both ends |
| controlled sources xmp1b/xmp2b, loads xmla/xmlb | L A B M M B A L (L = xmla, M = xmlb), mirror-symmetric |
| CMFB tails xmta1/xmta2/xmtb2/xmtb1 | A B B A on the nodes a and cmc, xmcna and xmcnb outside |
| CMFB sensing xma1/xma2/xmb2/xmb1 | A B B A on the nodes a and cmc |
| dem source crossing xsource_s1/x1/x2/s2, sink crossing xsink_s1/x1/x2/s2 | S X X S, the straight pair outside and the crossed pair inside, a dummy at each end |
| MIM units | p n n p over n p p n |

Every matched row ends in dummies of the same size with all terminals on the bulk of the device next to them. LVS drops them as shorted devices. The dummies of the input pairs therefore sit in the s1 and sc1 wells and load s1 with about 50 fF more than s2 (125 against 77 fF in the extraction). This only moves a pole at tens of MHz. The MIM array has no dummy units, because a dummy MIM would be a new device in LVS.

## Wiring

Each row has a gate channel above it and a source, drain and tap channel below it, so the jumpers from two rows never share a channel. Every terminal goes straight up (gates) or down (source, drain, guard ring, resistor ends) on metal1 to its net's metal2 track, with a via1 at the crossing. The tracks in a channel are packed by the left-edge rule. A net that appears in more than one channel gets a vertical metal3 spine near the median of its terminals, with a via2 at each of its tracks. A spine that would overlap another in the channels they both span moves sideways in steps of the 0.8 um pitch.

The dem drive nets (dem and every net of xota.xdem but the four swapped nodes) swing rail to rail at every period. Their spines keep three pitches from the spines of the swapped and sided nets (sink1/2, source1/2, g1/2, t1/2, f1/2, the boost comparators kt, kn and kp, op, on, gp, gn, intp, intn, cmc and the CMFB node a) wherever both span the same channels, and their tracks never take a lane next to one of them (doc/notes/core-dem.md).

The nets of the capacitor array (vss, intp and intn) have their spines in a column at the right edge. The bottom plates lie on one metal3 sheet that a strap joins to the vss spine. The intp units reach metal4 buses above and below the array, and the intn units reach a metal5 strap through the middle of each row. Both run to their spines over the vss column.

| Port | Label layer |
|---|---|
| vdd, vss, pd, chop, otap, otan, intp, intn, ib_ota, ib_cmfb | metal3 (spine) |
| dem, vcmo | metal2 (track) |

## Results

| Check | Result |
|---|---|
| DRC, Magic full rules | 0 errors |
| DRC, KLayout sky130A_mr.drc (FEOL, BEOL, off-grid) | 0 errors |
| LVS, Magic and netgen | 183 devices and 12 ports match |
| Extraction (capacitance only) | 3,327 fF of wiring in all |

cells/core.spice no longer carries its estimated wire loads, because LVS refuses ideal elements. The estimates compare with the extraction as follows:

| Net | Former estimate (fF) | Extracted (fF) |
|---|---|---|
| intp, intn | 30 | 206, 196 |
| cmc | 10 | 75 |
| gp, gn | 10 | 123, 116 |
| op, on | 10 | 69, 67 |

Of the load on intp and intn, 43 fF couples the two nets, mostly along their tracks. The load adds about 10 % to the 2 pF integrating capacitance on each side.

The planted fault tests/faults/core_layout_dropped_via.patch leaves out the gate via of both halves of xm2, and LVS reports the unmatched nets.

## Failures met

- LVS: the degeneration resistors came out at L = 237.01 um against 240 um. Magic reads a snake of n segments of length l as n (l + 0.13) - 4.29 um (from n = 10 and 20), and the script now solves for l.
- LVS: with l = 12.085 um the resistors read 241.76 um, because the generator rounds l off the 10 nm grid. The segment length is rounded to 10 nm.
- DRC: when the spines moved from a column at the right into the rows, tracks whose spine lay left of their terminals did not reach it, which left via1 and via2 without metal2 enclosure and left metal2 slivers (about 1,800 errors in Magic and a few tens in KLayout). The track now spans both its terminals and its spine.
- DRC: the dummies of the 1/0.15 um dem switches carry both stripes on one net, and their two metal1 pads sat 0.12 um apart (met1.2). Pads of one net closer than 0.6 um are now joined.
- Offset: with the dem drivers in the automatic rows, the spine of straight ran beside that of sink2 and the core drifted by 4.7 nA a side at zero input with dem toggling. The drivers got a row of their own and their nets keep away from the sided nets (see Wiring and doc/notes/core-dem.md).
