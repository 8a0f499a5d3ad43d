# CI budget

CI must end within 60 minutes on a two-core machine. We measure it with the whole `.ci/run` on a clean clone under `taskset -c 0,1`, with an empty HOME, while other work holds the machine's other six cores. The figures below are from that run of commit b703bda, which passed in 49.7 minutes (SIGNOFF OPEN, with only the kickback row open in the spec check).

## Steps

| step | budget on two cores | two-core run of b703bda | two-core run of bd42775, before this step |
|---|---|---|---|
| install, pytest | 4 min | 6 s and 151 s, 2.6 min | 156 s of pytest |
| render and Magic build | 3 min | 29 s | 23 s |
| drc, lvs, pex | 5 min | 50, 43 and 43 s | not recorded here |
| benches, signoff's spec check | 26 min | 2175 s, 36.3 min | 33.1 min |
| faults, signoff's faults check | 18 min | 622 s, 10.4 min | 28.6 min |
| whole run | 60 min | 49.7 min | 64.7 min |

The signoff step took 2798 s. Its checks' own times add up to 136 s more than that, so some of them overlapped.

The run holds the 60 minutes with 10 minutes to spare, but the spec check takes 10.3 minutes more than the 26 that the benches are given, which the faults check's 7.6 minutes under its 18, the 6.6 minutes that install, build and the layout checks leave of theirs and the 4 minutes of spare pay for. That excess stands in signoff/pending as ci:step_budgets.

## Benches

CPU of each bench in the spec check of the same run, each run one ngspice process but the noise bench's decisions, which run as three. For the command benches it is the CPU that each run prints, Python and ngspice together; for the conversion and supply decks it is ngspice's analysis time, without the library's load.

| bench | runs | CPU in all | each run | architecture's figure |
|---|---|---|---|---|
| carry | 3 | 1295 s | 424 to 443 s, six 10-bit conversions | at most 6 conversions a corner |
| conversion | 6 | 1034 s | 189 to 219 s in 10-bit mode and 129 to 147 s in 6-bit mode, three conversions each | at most 6 conversions a corner |
| supply | 3 | 710 s | 216 to 254 s, three conversions and an idle period | at most 3 conversions a corner |
| comparator | 43 | 428 s | 65 to 70 s at each corner, 5.4 to 5.9 s a mismatch sample | about 50 s a run |
| linearity | 120 | 418 s | 2.7 to 5 s | at most 5 s a run |
| noise | 3 | 234 s | 65 to 85 s | at most 120 s a corner |
| array_weights | 3 | 1 s | under 1 s | |
| hold_balance | 1 | under 1 s | under 1 s | |
| all | | 4120 s | | |

On two cores the spec check's 4120 s take at least 2060 s, so the packing of the runs and the decks' library loads cost about 115 s.

- The noise bench now takes 65 to 85 s a corner, where its 1000 decisions took 428 to 530 s (the note "Noise bench").
- The carry and conversion benches are 56 % of the CPU. Their cost is the transistor-level conversion of the extracted core, about 70 s of CPU a 10-bit conversion, at the tolerances their answers need (the note "Carry bench", section Cost). The conversion bench converts six times a corner, within its count, and is not cut further: no ngspice option gave its gaps within the solver's own scatter for less CPU.
- The comparator bench's runs at the corners take 65 to 70 s against the about 50 s of the architecture's table.

## Faults

Signoff runs each fault's checks with one job, and the faults side by side.

| fault | build | check | CPU of its check |
|---|---|---|---|
| cs_equals_cu | make layout | dnl, the linearity bench's 120 runs on the patched extraction | 417 s |
| open_bottom_plate_dnl | make layout | the same | 431 s |
| c1_quarter | make layout | noise at three corners | 223 s |
| open_bottom_plate_lvs | make layout | lvs | |
| no_guard_ring, no_vtc_ring, no_hold_ring | make layout | the guard-ring check | |

The two DNL faults are now the serial path, 7.5 and 7.8 minutes after their builds, where c1_quarter's rerun of the noise bench took about 22 minutes before the noise bench's decisions were cut.
