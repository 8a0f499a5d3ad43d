# Core layout

fogsize/layout/adc_core.py places and routes dac_array, hold_array, dac_switches and the comparator, and writes layout/adc_core.tcl, held equal to a fresh render by signoff. `make layout` draws it last, from the cells that Magic wrote before it.

![adc_core layout](adc_core_layout.png)

The picture is drawn by `make picture` from build/layout/adc_core.gds.

## Floor plan

- dac_switches lies along the bottom. Its bit inputs leave at the core's bottom edge, and its reference, vcm, control and supply pins sit at the core's right edge.
- The array stands above the strip, mirrored, so that its vx joint and vout bus face the middle of the strip, where the top-plate switches are. Its vx joint lies straight over vx's switch. hold_array stands on the other side of the axis through the middle of vout's and hold's switches, with its bus as far right of the axis as vout's bus is left of it.
- The comparator stands over both, centred on that axis.
- The core measures 757.7 by 212.1 um, 160882 um² by signoff's figure.

## Routing

- Each bottom-plate net rises from its exit on metal3 to a metal2 track of its own in a channel over the strip, runs along it to the array's bus and rises up that bus on metal3. The tracks cross vx, vout and hold only where those rise on metal5 between the arrays.
- vx rises on metal5 from its switch to the lowest point of the array's vx joint, 42 um over the channel and the array's two lowest rows, where it crosses vout's straps.
- vout and hold rise on metal5 from their switches as a pair mirrored about the axis, jog outward together over the arrays and rise to the comparator's inputs. Each has a branch of the same length to its own array's bus. vdd rises on metal4 up the axis between them, from the strip's vdd track to the comparator's.
- vss joins the strip's ring, the arrays' rings and the comparator's ring through metal1 bridges.
- compare and decision leave the comparator on metal4 at the core's top edge.
- Every port is labelled on metal in the top cell, and vout, vx and hold are labelled there too, on their metal5 routes.

## Checks

The core is not yet entered in signoff's configuration, because the benches that signoff would then run on its extraction are not ready for it (below). A run of `signoff run signoff/adc_core.toml --only drc,lvs,pex` on the layout of this commit, with adc_core's layout entered in a copy of the configuration that is not committed, gave:

| check | result |
|---|---|
| drc | no violation |
| lvs | 465 devices and 20 ports match |
| pex | 5120 fF of wiring (5057 fF before the array's guard lines) |
| area | 160882 um² |

The guard-ring check (`make guard`) runs on adc_core too and finds 164 MIM devices inside closed vss rings. tests/test_core_layout.py holds the pair's mirror image, vx's straight rise, a track for each bottom-plate net, the labels and the placement.

## First figures from the extraction

These come from the same uncommitted configuration, at tt, on the layout of commit 7958da2, before the array's guard lines, and are not judged by signoff.

- `python3 -m fogsize hold build/signoff/adc_core/netlists/adc_core.spice --kick-mv 59 --gain 0.803` gives 1766.2 fF on vout against 1754.0 fF on hold, hold 12.26 fF low, which predicts 510 uV of kick error at ff_hot. On the cells alone the difference was 10.44 fF (the note "DAC switches and hold load layout"), so the core's routes add about 1.8 fF to vout.
- The linearity bench at tt without mismatch (`signoff sim CONFIG linearity --corner tt --samples 0`) gave a DNL of 3.71 LSB at code 511 and -2.11 LSB at the 31/32 carry, with bit 9's weight 506.72 against bit 5's 32. Part of that was the bench's own: driving vrefp reached vout through vrefp's wiring whichever bit was raised, 0.195 LSB. The bench now measures that baseline and takes it off (linearity note, "Method"), and gives 1.12 LSB at code 511 and -0.81 LSB at the 31/32 carry, with the LSB side's weights 1.021, 2.058, 4.115, 8.199 and 16.422 and bit 9's 511.54. Solving the extracted capacitors alone for the weights gives 1.030 to 16.570 and 511.54. The LSB side weighs 2.6 % too much, so C_S is too large for the extraction, and its trim is not made yet. The sizer's trim function (fogsize.sizer.array.bridge_trim) on these weights, with the extraction's 55.35 fF between vx and vout (48.22 fF of C_S's MIM and 7.13 fF of wiring) over a unit of 49.24 fF, gives 1.93 units (94.9 fF) of parasitic on vx and asks for a bridge of 1.0945 units where 1.1242 stand, so C_S's MIM would shrink to 46.75 fF, about 4.68 um a side. That moves vout by about -1.4 fF through vx, and hold's trim unit would then grow by about 10.9 fF, to about 5.21 um a side. Both trims change the sizes that the schematic's benches run on, so they wait until the core's extraction replaces the schematic in signoff.
- The conversion and supply benches' post scripts first found no columns for the comparator's inner nets, which the extraction names xcomparator_edge_p and so on where the schematic has xcomparator.edge_p. They now read either name (tests/test_bench_common.py). At tt on the extraction, the conversion bench then gives exact codes in both modes, a compare window of 1057.7 ns, 449 mV of headroom and a kick error of 318.9 uV in 10-bit mode and 307.7 uV in 6-bit mode, past the kickback row's 122 uV, against the 363 uV that the capacitance difference above predicts at tt. The supply bench gives 3.705 uW of core power at mid-scale, against 2.411 uW on the schematic, still inside the 10 uW row.
- Each conversion run took about 3.3 minutes of CPU on the extraction and the supply run 4.2 minutes, against about 1.9 and 2.3 minutes on the schematic, and each linearity run about 8 s against 2 s.
