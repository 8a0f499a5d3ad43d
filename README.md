# fogsize

fogsize turns a converter specification into device sizes, schematics, layouts and views for a 10-bit split-capacitor SAR converter with a time-domain comparator on SKY130. The converter is meant for passive RFID sensor tags, so every microwatt of the core costs reading distance.

## Commands

On a fresh machine, from the repository's root:

```
make          # size, build and sign off the default specification
make check    # run the tests, build, and sign off
```

Both install the Python packages that the project imports (`pip install -e .`) on their first run.

## Tools

The project needs these on the PATH, with the SKY130 kit in `$PDK_ROOT`:

| tool | used for |
|---|---|
| `signoff` | the project's sign-off (`signoff help`) |
| Magic | layout generation, DRC and extraction |
| Netgen | LVS, through signoff |
| KLayout (Python module `klayout`) | DRC through signoff, and the guard-ring check |
| ngspice | benches, through signoff |
| Icarus Verilog (`iverilog`, `vvp`) | the SAR sequencer, which the benches run inside ngspice through d_cosim |
| xschem | the test of adc_core's symbol, which netlists it in batch |

`signoff run signoff/adc_core.toml` judges the design against the locked table in `signoff/adc_core.limits.toml`. Its last line decides, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which `make check` prints. A release needs that list empty.

## Layout of the repository

| path | contents |
|---|---|
| fogsize/ | the tool: specification, equations, sizer, characterisation, cell and layout writers, bench scripts, own checks |
| templates/ | Jinja2 sources of netlists, bench decks and Magic Tcl, and the Tcl that Magic runs for the LEF |
| cells/, benches/, layout/ | rendered netlists, bench decks and Magic Tcl, held equal to a fresh render by signoff |
| rtl/ | the SAR sequencer |
| design/sizes.toml | device sizes |
| design/iteration.toml | the ngspice iteration's chosen corrections and every candidate's figures |
| signoff/ | the configuration, the locked table and the pending list |
| tests/ | pytest cases, own inputs in tests/cases, planted faults in tests/faults |
| views/ | adc_core's views for the level above, held equal to a fresh build by signoff |
| doc/ | design notes and the review table |

`python3 -m fogsize equations` prints the numbers of the converter paper recomputed with our equations, beside the paper's own (the note "Comparison with the paper").

`python3 -m fogsize size` prints the device sizes, each with the constraint that set it and its margin (the note "Sizes" and design/sizes.toml). It characterises the kit's devices at three corners and the mismatch of M4, M6 and R1 at tt (fogsize.mismatch), sizes M4 and M6 for the offset row, and sizes the rest on its estimates. With `--record design/iteration.toml` the estimates carry the corrections that the ngspice iteration measured, which is how CI rebuilds the committed sizes.

`make size` runs the ngspice iteration, `python3 -m fogsize.sizer.iteration`, which CI does not run. It builds every candidate in its own tree under build/iteration, measures it through `signoff sim` at ss_cold and ff_hot, corrects the estimates and resizes for the least core power with every constraint held, and writes the chosen corrections and every candidate's figures to design/iteration.toml (the note "Sizes", section Iteration). Its run of the sizing note took an hour on eight cores for five candidates, about 12 minutes and 32 to 39 minutes of CPU each.

`python3 -m fogsize weights NETLIST` solves an array netlist, such as signoff's extraction, for the weight of each bit and prints the DNL at the carries, the parasitic on vx in units of C_U and the C_S that would absorb it.

`python3 -m fogsize.cells` renders the schematics of hold_array, dac_switches, vtc, tdc_flop, comparator and adc_core from the sizes.

`views/adc_core.sym` is adc_core's xschem symbol, written by `python3 -m fogsize.views symbol` from the .subckt line of cells/adc_core.spice with one pin for each port in that order. vdd is at the top and vss at the bottom, decision is the only output, on the right, and every other port is an input on the left, the bits below the controls. The symbol is a primitive, so xschem writes only its instance line and never a body of its own, and a netlist that uses it must include cells/adc_core.spice. `make render` builds it into build/render/views/, signoff holds the committed file equal to that build, and `make views` copies it into views/.

`make sequencer` compiles the sequencer for d_cosim into build/sequencer/. The conversion bench (the note "Conversion bench") and the supply bench run it against the adc_core schematic.

`benches/supply.sp` is the supply bench, which signoff runs on adc_core at each corner with the sequencer, and its post script `python3 -m fogsize.benches.supply post` prints the core's power while it converts at 50 kS/s, each source's share, the idle period's leakage and the hand calculation beside them (the note "Supply bench").

`python3 -m fogsize.benches.linearity` is the linearity bench, which signoff runs once for each corner and mismatch sample (the note "Linearity bench"). Its `steps` command compares the weights about vcm with large floating steps, and its `summary` command writes the worst figures of a signoff run to design/linearity.toml for the sizing note.

`python3 -m fogsize.benches.array_weights` is the array's weights bench, which signoff runs on the extracted dac_array once for each corner (the array's note, "Weights on the extraction"): each bit's weight solved from the extracted capacitances, and the worst DNL at the MSB carries once the LSB side is scaled so that the 31/32 carry is exact, about one second of CPU a corner.

`python3 -m fogsize.benches.hold_balance` is the hold balance bench, which signoff runs on the extracted adc_core at tt: the capacitance into vout, with vx floating, against hold's, about one second of CPU.

`python3 -m fogsize.benches.comparator` is the comparator bench, which signoff runs on the extracted comparator once for each corner and mismatch sample (the note "Comparator bench"): trip point, time gain, resolution in place and on the flip-flop alone, decision time, M4's margin from saturation, and the offset.

`python3 -m fogsize.benches.noise` is the noise bench, which signoff runs on the extracted comparator once for each corner (the note "Noise bench"): the ramp term from 300 seeded decisions in three ngspice processes and from the .noise density, the precharge term and M6's term through the cmp_out crossing. `make characterise` runs its decisions once with trnoise, outside CI, for the comparison in that note.

`python3 -m fogsize.benches.carry` is the carry bench, which signoff runs on the extracted adc_core once for each corner (the note "Carry bench"): the weights by .ac, then six transistor-level 10-bit conversions with the sequencer (benches/carry.sp), and the DNL at codes 31, 32, 511 and 512 from the residue of each trial before compare rises, with the rules that void a run. `make characterise` also runs its second method, whole-conversion bisection of its six transitions at ss_cold into design/carry_bisection.toml, and its long form, all four major carries at every corner; both are outside CI.

`python3 -m fogsize.views datasheet` writes doc/datasheet.md from the report.json, spec/table.md and spec/values.csv of a whole `signoff run` (`make datasheet` from the last one): the converter's timing and ports, every row of the specification with its worst figure, corner and margin, the energy a conversion and the Walden figure of merit, the comparator's offset sigma beside that of further samples, the layout and a plot of the worst sample's DNL and INL, drawn with matplotlib, the project's plotting library. After signoff, `make check` compares the committed datasheet's figures with the run's and fails on a missing row or a figure that differs beyond its last printed digit. `make offsets`, outside CI, runs the comparator bench on 300 samples and records the offset sigma of seeds 41 to 300, which signoff's own run does not use, in design/offset_samples.toml.

`make views` copies a fresh render over cells/, benches/, layout/ and views/ after a change to a writer, a template or the sizes, and then the LEF of a layout drawn from that render over views/.

`make trim` runs one round of the C_S and hold trims on adc_core's extraction, which CI does not run: the linearity bench's nominal weights at tt through `signoff sim`, read with the extracted netlist by `python3 -m fogsize trim` into design/trim.toml, whose chosen corrections the sizer applies, and then `make views`. A round whose 32-code carries lie within 0.05 LSB and whose hold difference lies within 0.6 fF leaves the corrections as they are (the note "Core layout", section Trims from the extraction). A round took under a minute on eight cores here.

`make layout` runs Magic on the Tcl of dac_array, hold_array, dac_switches, tdc_flop, vtc, comparator and adc_core, in that order, into build/layout/. The writers `python3 -m fogsize.layout.hold_array`, `fogsize.layout.dac_switches`, `fogsize.layout.tdc_flop`, `fogsize.layout.vtc`, `fogsize.layout.comparator` and `fogsize.layout.adc_core` read each cell's schematic as rendered from the sizes (the notes "Comparator layout", "DAC switches and hold load layout" and "Core layout"). `make guard` runs the guard-ring check on dac_array, hold_array, vtc, comparator and adc_core. `make picture` draws the pictures in those notes again from the GDS. `python3 -m fogsize hold` compares the capacitance of vout and of hold over extracted netlists.

`views/adc_core.lef` is adc_core's LEF abstract. `make build` writes it to build/layout/adc_core.lef with templates/lef.tcl, in which Magic reads build/layout/adc_core.gds and runs `lef write adc_core.lef -hide`. The twenty ports become pins, and each layer that the core draws becomes one obstruction over that layer's extent, with the pins cut out. The LEF's first line is a comment naming those commands. Signoff's lef check judges the committed copy against the layout, and [[rebuilt]] holds it equal to the build. The step takes about 13 s of CPU.

`python3 -m fogsize.benches.differences` writes the note "Comparator figures, schematic and extraction" from four `signoff sim` runs of the comparator and noise benches, two with `--schematic` and two on the extraction.
