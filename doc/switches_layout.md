# DAC switches and hold load layout

dac_switches and hold_array are drawn by Python writers (fogsize/layout/dac_switches.py and hold_array.py) that write Magic Tcl into layout/, held equal to a fresh render by signoff. Each writer reads its cell's schematic as fogsize.cells renders it from design/sizes.toml, so the devices that Magic draws are those that LVS compares against.

## dac_switches

![dac_switches layout](dac_switches_layout.png)

![top-plate switches of dac_switches](dac_switches_top_switches.png)

The pictures are drawn by `make picture` from build/layout/dac_switches.gds: the whole cell, and its middle about the three top-plate switches (the window that `python3 -m fogsize.layout.dac_switches --top-switches` gives).

The cell follows the plan of the row cells (the note "Comparator layout", section Row cells): nfets in a row under a routing channel, pfets in a row over it in an nwell with its own n-tap ring, metal2 stubs to shared metal3 tracks, and a p-tap ring about the whole.

- A switch wider than 4 um is drawn as one-finger devices of nearly equal width whose widths add up to the schematic's exactly (bit 9's 19.52 um nfets as five fingers, the 30.06 um top-plate pfets as eight). LVS adds the widths of devices in parallel, so the 266 devices of the schematic match the 377 that are drawn. The 4 um finger keeps both rows low, because the row's tallest device sets its height.
- The devices stand from the LSB side to the MSB side: the reset and sample control at the left end, the LSB side's groups (term_lsb, then bits 0 to 4), the top-plate switches, and the MSB side's groups (term_msb, then bits 5 to 9). The top-plate switches stand in the middle, vx's at the LSB side's end and then vout's with hold's copy beside it, so that the array and hold above the middle of the strip and the comparator below it reach all three on short routes. A first order, with vx's switch at the left end and vout's and hold's at the right, left them 720 um apart. Each group holds its inverter, its two NAND3 gates and their inverters, and then its vin, vrefp and vrefn switches with the nfet and pfet fingers of each side by side.
- Every bottom-plate net, both terminations, vx, vout and hold leave their tracks at the middle of their stubs on a metal4 column to the top edge, toward the array, and carry their pins there on metal4. The bit inputs leave in the same way at the bottom edge. The references, vcm, reset, sample and the supplies have their pins on metal3 at the right edge.
- The MSB termination's switch is always on, with its gates on vdd and vss. Those gates take stubs to the supply tracks.
- vout's switch and hold's copy are the same devices in the same order, side by side, hold's 18 um right of vout's, and each has its own exit. Their wiring in the extraction is 30.89 fF on vout and 31.02 fF on hold.
- vx's switch brings 30.90 fF of wiring to vx, mostly the coupling of its eight fingers' drain stripes to vcm and reset_b. It adds to the parasitic on vx that C_S absorbs.

The cell is long because every device has its own columns, and its tracks run nearly its whole length. The extraction gives 3168 fF of wiring, most of it on the supplies, the references and the control lines. reset_b, refs, sample_b, sample_on and reset_on carry 0.79 pF between them and each toggles once a conversion, about 0.13 uW at 50 kS/s and 1.8 V, which the supply bench will count once it runs on the adc_core extraction.

| pin | edge | layer |
|---|---|---|
| bottom0 to bottom9, term_lsb, term_msb | top, above their groups | metal4 |
| vx, vout, hold | top, above their switches | metal4 |
| bit0 to bit9 | bottom, below their groups | metal4 |
| vin, vrefp, vrefn, vcm, reset, sample, vdd, vss | right | metal3 |

## hold_array

![hold_array layout](hold_array_layout.png)

The picture is drawn by `make picture` from build/layout/hold_array.gds.

- 32 units stand in four rows of eight at the array's pitch (8.56 um with C_S trimmed from the core's extraction; 8.62 um when the figures below were taken), in two pairs of rows with a vss shield between the pairs, as vout's units lie in rows 0 and 1 and rows 6 and 7 of the array. Each unit therefore sees a strap of its own net 0.4 um above and below its plate, the array's gap shields on its sides and the array's via lane to its bottom plate, as vout's units do.
- hold has six straps, as vout has, running on to the middle of the dummy column on the right and, on the left, to a metal5 bus as far from the ring as vout's bus is in the array.
- The 33rd unit is the trim. It stands in the dummy column, where the array has C_S. The kit's smallest MIM device, 2 um a side, is about 9.2 fF, several times the femtofarads that hold must follow, so the trim is a unit drawn wider and not a device of its own. It keeps the unit's length, 4.66 um, so that it fits the rows, and takes what it needs in its width, and the dummy column stands further out by what it is wider than a unit, so that the other units keep the array's pitch. A step of 0.01 um on its width moves it by about 0.1 fF. The sizer sets it to what vout sees, C_U + C_PX/32 with the parasitic on vx, and more by the offset that the trim rounds on the core's extraction find (the note "Core layout", section Trims from the extraction): it is now 5.82 by 4.66 um. The figures below were taken with the schematic's value, 4.68 um a side, before those rounds.
- A ring of 27 dummy units, with top and bottom plates shorted and joined in metal3, and a ptap guard ring on vss enclose the block. Bottom plates reach a metal1 line under each row that runs into the ring.
- hold is labelled on the metal5 bus and vss on the ring's metal1.

## Hold against vout

`python3 -m fogsize hold NETLIST... --kick-mv K --gain G` reads extracted netlists, each of the subcircuit its file is named after. It sums the wiring and the MIM devices at their effective area (transistors are left out, because their models hold their own capacitances). It then gives vout's capacitance with vx floating and every other net held, hold's capacitance, their difference, and the input-referred kick error that the difference leaves, difference / C(vout) times the kick over the gain from the input to vout.

On signoff's extractions of this commit (`signoff run signoff/adc_core.toml --only drc,lvs,pex`, then the command on build/signoff/adc_core/netlists/dac_array.spice, hold_array.spice and dac_switches.spice):

| part, in fF | vout | hold |
|---|---|---|
| units | 32 x 46.27 = 1480.7 | 32 x 46.27 + trim 46.66 = 1527.4 |
| through vx (C_S and 4.7 fF of strap coupling, in series with the LSB side) | 51.3 | |
| wiring in the array or the hold block | 176.3 | 170.4 |
| wiring in dac_switches | 30.9 | 31.0 |
| total | 1739.2 | 1728.8 |

hold lies 10.44 fF below vout. With the kick on each input in the spec check of the clean-clone CI run of commit 4d37478 (the note "Conversion bench", section After the sizer's iteration: 43, 32 and 59 mV at tt, ss_cold and ff_hot) and the gain that vout's LSB gives in that run (0.401, 0.409 and 0.392 mV over 0.488 mV at the input, 0.822, 0.838 and 0.803), the difference predicts a kick error of 314, 229 and 441 uV at the input, against the kickback row's 122 uV. The kit's cap corners move the difference by under 0.06 fF (10.46 fF at low, 10.41 fF at high).

Two parts make the difference. C_S is drawn for the sizer's 14.79 fF on vx, while the array's extraction has about 148 fF of wiring on vx, so the path through vx gives vout 4.6 fF more than the trim adds to hold. vout's wiring in the array is also 5.9 fF above hold's, from its bus along the whole array and C_S's metal5 route to it. Neither is in the schematic, so hold's trim is sized from the extraction of the whole core, with M4's gates and the routes to them, in the same loop as C_S. On these cells, it would have to grow by about 5.2 um² of effective area, to about 5.19 um a side.

A first hold block in three rows of eleven, with four straps on a metal4 joint, lay 25.6 fF below vout (a predicted 1.08 mV at ff_hot). The rows of eight in pairs, six straps and the metal5 bus halved that difference.

The figures are checked against hand calculations. On the extraction, hold's capacitance is 32 units of 46.27 fF, the trim of 46.66 fF and its 170.37 fF of wiring, 1697.7 fF, which the command gives for the hold block alone. tests/test_switch_layouts.py holds vout's figure to 32 C_U plus C_S in series with the LSB side on a netlist built by hand, and the kick error to the design review's case, 1.9 fF on 1.5 pF under 75 mV with a gain of 0.75, about 127 uV. The prediction is also checked against a second simulation: on the schematic, where hold lay C_PX/32 below vout before the trim, the capacitance difference predicts 21.1 uV at ff_hot against the conversion bench's 18.8 uV, and 2.5 uV against 2.96 uV with the trim (the note "Conversion bench", section With hold's trim unit).

## Checks

All figures come from `signoff run signoff/adc_core.toml --only drc,lvs,pex` on the layouts of this commit.

| cell | drc | lvs | wiring from pex | area |
|---|---|---|---|---|
| dac_switches | no violation | 266 devices and 33 ports match | 3168 fF | 28344 um² (757.7 by 37.1 um inside its ring's outer edge) |
| hold_array | no violation | 33 devices and 2 ports match | 170.4 fF | 4372.6 um² |

- The guard-ring check (`make guard`) runs on hold_array too, and finds the ring about its 60 MIM devices closed, 0.6 um wide and on vss. The fault no_hold_ring leaves that ring out, and the check fails on it (signoff's faults check).
- tests/test_switch_layouts.py holds the fingers to the schematic's widths, the order of the groups and of the bottom-plate exits, vout's and hold's switches drawn alike, the labels of both cells, the hold block's pitch, straps and bus against the array's, and the capacitance command.
- Magic writes dac_switches in 0.9 s and hold_array in 0.4 s. The drc, lvs and pex groups of signoff for the six laid-out cells took 17.9, 4.6 and 4.6 s on eight cores.
