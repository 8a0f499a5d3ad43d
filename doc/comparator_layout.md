# Comparator layout

The comparator, its two vtc and its tdc_flop are drawn by Python writers (fogsize/layout/vtc.py, tdc_flop.py and comparator.py) that write Magic Tcl into layout/, held equal to a fresh render by signoff. Each writer reads the cell's schematic as fogsize.cells renders it from design/sizes.toml, so the devices and sizes that Magic draws are those that LVS compares against. Magic's sky130 generators draw every device, and the routing is box and paint.

![comparator layout](comparator_layout.png)

The picture is the comparator as `make picture` draws it from build/layout/comparator.gds: the signal side on the left, the reference side mirrored on the right, the flip-flop in the gap between them over the tracks, and the compare inverter in the gap under them.

## Row cells

vtc, tdc_flop and the compare inverter share one plan (fogsize/layout/rows.py).

- The nfets stand in a row under a routing channel and the pfets in a row over it, inside an nwell with its own n-tap ring on vdd. Every device has one finger, no ring of its own, and its gate contact on the side of the channel.
- The devices keep the order of the schematic along the row, each in its own columns, so the nfet and pfet of one gate sit side by side. The flip-flop's clock inverters go last, next to the clk pin.
- A terminal that is not on a supply reaches its net's metal3 track in the channel on a metal2 stub. A source or drain on a supply goes on metal1 to the p-tap rail under the nfets or to the n-tap ring over the pfets.
- Nets whose stubs lie at least 1 um apart share a track, packed from the left as in a channel router. This keeps the channel, and every stub across it, short. The vss track runs along the bottom of the channel and the vdd track along its top.
- A p-tap ring 0.6 um wide, with a row of licon and mcon, encloses the cell and is tied to the vss track on both sides.
- Every port's track runs to the cell's right edge and carries its pin there on metal3. tdc_flop's d pin is on its left edge.

The vtc adds its passive parts to this plan. R1 lies along the bottom of the cell, turned to run across it, with its right head under a metal2 drop to the source track and its left head on the ring. C1 (two units) and the cmp_out load stand in a row over the pfets. Their top plates reach their tracks through metal4 tabs, a bus under the two C1 units and a drop to the track. Their bottom plates are strapped to the ring on metal3. The rows sit at the right end of the cell, next to the pins, because the cell is as wide as R1. The source track also runs to the edge, labelled there but not a port, so that the comparator can label it in its own top cell.

## Comparator

- The signal side (xsignal) is placed as drawn and the reference side (xreference) as its mirror image about the axis between them. M4, R1 and C1 of each side therefore see the mirror image of the other side's surroundings.
- compare, compare_b, vdd and vss cross the gap between the sides straight on metal3, from one side's pins to the other's.
- The flip-flop stands in the gap over the sides' tracks, with metal2 columns from edge_p on the left and from edge_n, vss and vdd on the right. A first placement under the pair gave edge_p and edge_n 27 to 29 fF of wiring. In the gap they have 13 to 14 fF.
- The compare inverter stands in the gap under the tracks, its four pins rising to the crossing nets.
- A p-tap ring encloses the pair and the gap. It is tied to each side's ring by metal1 bridges. The flip-flop keeps its own ring.
- The comparator's top cell labels its ports and every net that a bench probes, so that they stay reachable under a layout fault (review DR-9).

| label | net | port |
|---|---|---|
| vinp, vinn | inputs | yes |
| compare | compare | yes |
| decision | flip-flop output | yes |
| vdd, vss | supplies | yes |
| cap_p, cap_n | C1 nodes | no |
| cmp_p, cmp_n | cmp_out of each side | no |
| edge_p, edge_n | sharpened edges | no |
| xsignal_source, xreference_source | M4's source of each side | no |

## Checks

All four layouts are clean in signoff's drc (the kit's KLayout deck and Magic's full rules), lvs and pex. The figures come from `signoff run signoff/adc_core.toml --only drc,lvs,pex` on the layouts of commit 5db7d60, with the sizes of the sizer's iteration, whose C1 is one unit and whose R1 is 275 um long. The first cut's layouts gave 21, 68 devices, 274.7 and 686.9 fF of wiring and 7688.5 and 20749 um2 for the vtc and the comparator.

| cell | lvs | wiring from pex | area |
|---|---|---|---|
| tdc_flop | 24 devices, 5 ports | 104.4 fF | 1007.5 um2 |
| vtc | 20 devices, 8 ports | 243.7 fF | 20340 um2 |
| comparator | 66 devices, 6 ports | 624.4 fF | 46976 um2 |

The project's guard-ring check (`make guard`) runs on dac_array, hold_array, vtc and comparator. It asks for a closed vss tap ring around every MIM device, and tdc_flop has no MIM device, so the check does not apply to it. The flip-flop's ring is drawn in the same way as the others and is checked only by drc and lvs. The fault no_vtc_ring leaves out the outer ring of every row cell, and the check fails on the vtc.

The check walked the metal stack through every via3. A MIM's top plate reaches metal4 through via3 on capm, so the walk joined each top plate to its bottom plate. On the vtc, whose bottom plates are on vss, this reported the ring shorted to cap and cmp_out. The walk now leaves out via3 over capm. The array's check passes as before, and two new test cases hold the contact on capm (passes) and a via3 beside capm (fails).

## The flip-flop on the extraction

On the first extraction the resolution row failed: 172 uV at tt against 120 uV (the bench's run on that layout, decision falling), while the schematic gave 31 uV. Most of the failure was the flip-flop. Each of its inner nodes carried 10 to 16 fF of wiring against about 2 fF of devices on the schematic. Runs of the bench at tt on that extraction, with the capacitors on one group of nets removed from the netlist, located the cause:

| capacitors removed | resolution at tt |
|---|---|
| none (signoff's run on that layout) | 118 uV |
| on edge_p and edge_n | 128 uV |
| on clk_b and clk_on | 109 uV |
| on the master's node alone | 49 uV |
| on the slave's nets and decision | 25 uV |
| every capacitor of the flip-flop's nets, each scaled by 0.25 | 69 uV |

Changes of the layout brought the figure to 96 uV: the two devices of each gate side by side, tracks 0.8 um apart, the vtc's rows at its pin end, the flip-flop in the gap next to the edge tracks, and shared tracks, which shortened the flip-flop's channel from 12 tracks to 7. On the layouts between, wider keepers (1 um) left the falling window at 167 ps, every flip-flop device three times as wide gave 95 uV, clock inverters of driver size 109 uV, and stubs spread by another 0.45 um 95 uV.

The cause was the master's sampling path. The master node follows d through its input gate with the RC of that gate and the node's wiring, about five times the schematic's. When the data edge comes just after the clock, the node therefore still moves when the gate shuts. The flip-flop now samples a copy of d buffered by two inverters of driver size (1 by 0.15 um nfet, 2 by 0.15 um hvt pfet), through an input gate of the same size. The two inverters match the clock's two, so d and clk take the same delay to their gates. At tt on the extraction the resolution went from 96 to 28 uV. On the schematic the worst falling resolution went from 57.1 to 14.0 uV at ss_cold.

## Schematic and extraction

The note "Comparator figures, schematic and extraction" lists every figure that the two benches print, at each corner, on the schematic and on the extraction, with the runs that made them (`python3 -m fogsize.benches.differences`). The rows on the extraction:

| row | limit | schematic | extraction |
|---|---|---|---|
| resolution | at most 120 uV | 14.0 uV, ss_cold | 52.9 uV, ss_cold |
| decision_time | at most 1000 ns | 671 ns, ss_cold | 719 ns, ss_cold |
| offset_sigma | at most 2 mV | 1.33 mV, 40 samples | 1.22 mV, 40 samples |
| noise | at most 150 uV rms | see the note | 86.9 uV, ff_hot |

The falling decision's window grew four times on the extraction (36.7 to 146.9 ps at ss_cold), while the time gain grew by 6 to 8 %. The decision time grew by 23 to 48 ns, mostly from a slower ramp: the C1 node carries 125 fF of wiring, and R1 C1 from the ramp grew from 68.7 to 72.7 ns at tt. The flip-flop's clock-to-Q at a large difference grew from 213 to 817 ps at tt. M4's margin from saturation fell from 136 to 123 mV at ss_cold, and that is still the comparator's least margin.

## Offset of the layout alone

At the corners the bench runs with no mismatch, so the trip point there is the offset that the circuit gives by itself. The schematic is not symmetric either, because the reference side clocks the flip-flop and the signal side is its data.

| corner | schematic | extraction | extraction minus schematic |
|---|---|---|---|
| tt | +79.7 uV | -96.1 uV | -176 uV |
| ss_cold | +61.3 uV | -33.9 uV | -95 uV |
| ff_hot | +101.6 uV | -74.2 uV | -176 uV |

The 95 to 176 uV that the layout adds is the asymmetry of its wiring. The two vtc are mirror images, so the difference comes from the nets that are not: the flip-flop's d and clk loads and columns, and the compare inverter in one half of the gap. It is under 9 % of the 2 mV offset row.
