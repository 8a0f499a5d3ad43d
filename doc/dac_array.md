# dac_array

The array holds the 64 units of the split DAC, the bridge capacitor C_S and a ring of 35 dummy units, all sky130_fd_pr__cap_mim_m3_1, inside a ptap guard ring on vss. The MIM top plate (capm, reached on metal4) of every unit goes to vout or vx, and the metal3 bottom plate goes to the unit's group net. Sizes come from design/sizes.toml, which the sizer writes (doc/sizing.md).

## Ports

| port | side | contents |
|---|---|---|
| vout | MSB | top plates of the 32 MSB-side units, bottom plate of C_S |
| vx | LSB | top plates of the 32 LSB-side units, top plate of C_S |
| bottom9 to bottom5 | MSB | 16, 8, 4, 2 and 1 units |
| bottom4 to bottom0 | LSB | 16, 8, 4, 2 and 1 units |
| term_msb | MSB | the MSB termination unit, which stays on vrefn |
| term_lsb | LSB | the LSB termination unit |
| vss | | guard ring and dummies |

C_S has its top plate on vx because the bottom plate carries the larger parasitic to the substrate, and that parasitic only attenuates vout while on vx it would be a weight error.

## Placement

Rows 2 to 5 hold the LSB side, so that vx stays short, and rows 0, 1, 6 and 7 the MSB side. Bits are numbered as in the ports, with TM and TL for the terminations.

| row | c0 | c1 | c2 | c3 | c4 | c5 | c6 | c7 |
|---|---|---|---|---|---|---|---|---|
| 7 | 9 | 8 | 9 | 6 | 7 | 9 | 8 | 9 |
| 6 | 8 | 9 | 9 | 7 | TM | 9 | 9 | 8 |
| 5 | 4 | 3 | 4 | 1 | 2 | 4 | 3 | 4 |
| 4 | 3 | 4 | 4 | 2 | TL | 4 | 4 | 3 |
| 3 | 3 | 4 | 4 | 0 | 2 | 4 | 4 | 3 |
| 2 | 4 | 3 | 4 | 2 | 1 | 4 | 3 | 4 |
| 1 | 8 | 9 | 9 | 5 | 7 | 9 | 9 | 8 |
| 0 | 9 | 8 | 9 | 7 | 6 | 9 | 8 | 9 |

Every unit has a partner at the point reflection through the array centre, in the same group, so every group of two or more units has its centroid on the centre in both axes. A single unit cannot sit on the centre of an even array. The unit bit and the termination of each side are therefore each other's partners, each half a pitch off the centre on both axes, with their joint centroid on it. On the MSB side the bit-5 unit and TM lie in rows 1 and 6.

The carries are balanced by row as well as by position. At 511/512, bit 9 holds four pairs from rows 0 and 7 and four from rows 1 and 6, and so do bits 8 to 5 with TM taken together. The same holds at 255/256 and 127/128.

C_S replaces the dummy at row 3 of the left dummy column, mirrored so that its bottom-plate contact faces outward.

## Wiring

- Bottom plates reach metal1 lines that run under each row, one line for each group present in the row, through a via2 and via1 stack in the lane between the capm and the bottom-plate contact stripe. The lines leave to the right and rise to metal2 between the dummy column and the ring, then run to one metal3 bus per net.
- Routing rule: each row's bottom-plate lines lie between two vss guard lines on metal1, 0.4 um wide, 2.1 um above and below the row's centre, which run from the ring's left side to its right side and join its metal1 at both ends. No bottom-plate line is the outermost metal1 of its row, so none faces a top-plate strap through the gap between two rows.
- Magic refuses a via4 on the MIM contact, so each top plate reaches a metal4 strap in the channel above its row through a metal4 tab.
- Every unit sees a strap of its own top net just above and just below its plate, at the same distance (0.4 um), so the plate-to-strap parasitic is the same for every unit of a side. Where the MSB and LSB rows meet, the channel holds the vout strap, a vss shield and a vx strap, so vout and vx do not face each other there. Straps run on to the middle of both dummy columns.
- vx straps are joined by a metal4 joint left of the ring. vout straps reach a metal5 bus further left. C_S's bottom plate leaves from its left edge in metal3 and reaches that bus over metal5, which crosses only the vx joint.
- Each column gap holds vss metal on three levels: a metal3 strip between the plates, a metal4 piece beside each bottom-plate contact stripe, and a metal2 cover over the lines. Without them, units beside a dummy lost the coupling of their contact stripe to the next top plate, the unit beside C_S coupled straight to vout, and the lines coupled to the top plates through the gaps, each by 0.1 to 0.2 fF. The gap is 2 um wide because capm keeps 1.34 um from unrelated metal3.
- Dummies have their top and bottom plates shorted, and their plates are joined in metal3 into one chain tied to the ring through a via stack at the lower left corner. The gap strips join that chain in the dummy rows.
- The guard ring is a closed band of tap, li1 and metal1, 0.6 um wide, with one row of licon1 and one of mcon along its middle. Magic fills each contact box with cuts at the layer's pitch (0.34 um for licon1, 0.36 um for mcon), centred in each tile, so each row's rectangle of centres spans a whole number of pitches, moved off the ring's middle by at most a quarter pitch. Without that the iteration's array left 0.37 um between two mcon cuts at the ring's top corners, which the guard-ring check refused (the rows writer's rings take the same rule).

## Checks

| check | what it shows | run |
|---|---|---|
| signoff drc | KLayout deck and Magic's full rules | `make check` |
| signoff lvs | 100 devices and 15 ports match, sizes within 1 % | `make check` |
| signoff pex | the extracted netlist used by the benches | `make check` |
| guard-ring check | closed ring around every MIM, contacts and metal along it, on vss | `make build` |
| array_weights bench | the MSB carries of the extracted weights with the 31/32 carry made exact, at most 0.1 LSB (row msb_carry_error) | `make check` |
| tests/test_dac_array.py | unit counts, centroids, C_S's effective area, labels | pytest |

## Weights on the extraction

Signoff's pex netlist of this layout gives each unit about 2.9 fF of parasitic from its bottom plate to its own top net. Per unit, this parasitic differs between groups by up to 0.05 fF, and that spread comes from the wiring below the plates. On the first layout, before the gap shields, the spread was 0.12 fF.

`python3 -m fogsize weights NETLIST` solves the extracted capacitances for the weight of each group and runs the behavioural loop on them. The array_weights bench (fogsize/benches/array_weights.py), which signoff runs once a corner on the array's extraction, solves them the same way at the corner's MIM edge, scales the LSB side so that the 31/32 carry is exact, as the C_S trim does, and prints the worst |DNL| of the carries 63/64, 127/128, 255/256 and 511/512 as msb_carry_error_lsb. The C_S trim cannot remove what is left there, an error of the MSB bits' own weights.

Without guard lines, the outermost bottom-plate line of each MSB row faced the vout strap of the channel beside it through the gap between the plates, about 0.02 fF a column pitch. That added 0.44, 0.41, 0.19, 0.10 and 0.02 fF to vout for bits 9 to 5 and 0.08 fF for the termination, so bits 6 to 8 came out heavy against bits 5 and 9. The guard lines take that coupling. Weights in LSB of bit 5 over 32, with nominal MIMs and no mismatch, from signoff's pex of the array alone, before the guard lines (commit 669c2a4) and after them (this commit, in a run of `signoff run CONFIG --only drc,lvs,pex`, where drc and lvs were clean):

| | bit 0 | bit 1 | bit 2 | bit 3 | bit 4 | bit 6 | bit 7 | bit 8 | bit 9 |
|---|---|---|---|---|---|---|---|---|---|
| before | 1.0065 | 2.0294 | 4.0590 | 8.0868 | 16.1980 | 64.0338 | 128.0686 | 256.1491 | 512.0575 |
| after | 1.0061 | 2.0231 | 4.0357 | 8.0719 | 16.1424 | 63.9986 | 127.9976 | 255.9946 | 511.9901 |

The carries' DNL in LSB, as the weights stand and with the LSB side scaled so that 31/32 is exact:

| carry | before, as drawn | before, 31/32 exact | after, as drawn | after, 31/32 exact |
|---|---|---|---|---|
| 31/32 | -0.380 | 0 | -0.279 | 0 |
| 63/64 | -0.346 | +0.034 | -0.281 | -0.0014 |
| 127/128 | -0.345 | +0.035 | -0.280 | -0.0010 |
| 255/256 | -0.334 | +0.047 | -0.281 | -0.0017 |
| 511/512 | -0.574 | -0.194 | -0.280 | -0.0008 |

So msb_carry_error_lsb falls from 0.194 LSB at 511/512 to 0.0017 LSB at 255/256 at nominal MIMs (0.187 to 0.0016 at the high cap corner, 0.201 to 0.0017 at the low one). The array alone lacks the switches' parasitic on vx, for which C_S is drawn, so its LSB side is light as drawn, by -0.28 LSB at each 32-code carry; the core's C_S trim works on the core's extraction (the note "Core layout").

Second method: from the capacitor lines of the same extraction, summed with awk rather than through the bench's solver, bottom9 has 786.7002 fF to vout and 0.0696 fF to vx, bottom8 393.3494 fF and 0.0356 fF, vx 1681.859 fF in all and 52.881 fF to vout. Bit 9's weight over bit 8's is then (786.7002 x 1681.859 + 0.0696 x 52.881) / (393.3494 x 1681.859 + 0.0356 x 52.881) = 2.0000034, which the bench's solve gives to the same seven digits. The Magic extraction's treatment of the outermost line was not checked with a field solver.
