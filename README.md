# Arbuno

Arbuno is a sizing tool, written in Tcl, for operational transconductance amplifiers and the capacitive-feedback amplifiers built around them. One specification file goes in, and device sizes, SPICE netlists, ngspice testbenches and Magic layouts come out, for SKY130 and SG13G2. Its first product is a 40 dB capacitive-feedback bandpass amplifier (folded-cascode OTA, MOS pseudo-resistors, MIM capacitors) with a Miller buffer that drives an ADC.

So far the repository holds the sizing tool (specification reader, kit descriptions, gm/ID tables from ngspice, the closed forms, the predictions, the sizer and the check of its predictions against ngspice), the SKY130 amplifier that it sizes, with its reset, netlist, eight benches and the check deck, and its layout: six cells and the top cell bpamp, drawn by Magic Tcl scripts from the sizes and judged by signoff. The amplifier meets every binding row on the schematic and on its extraction, and the predicted gain, tau_h and band noise agree with ngspice at every corner. SG13G2 and the buffer are not built yet.

## Set-up

    make          # draw the layouts, extract bpamp and merge its floating nets, run signoff
    make test     # rebuild the tables and the design, draw, run every test, predict, run signoff, print the open items
    make merged-netlist  # signoff's extraction of bpamp, then build/extracted/bpamp_merged.spice
    make overload # the datasheet's late figures after an overload, on the schematic
    make design   # size the amplifier again and write designs/bpamp_sky130/
    make check    # the predictions against ngspice at every corner
    make tables   # write the committed gm/ID tables again

The project needs these tools on the PATH, with `PDK_ROOT` pointing at a folder that holds sky130A:

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification's rows |
| `magic` | the layout scripts, with the kit's device generators |
| `ngspice` | the gm/ID tables and the tests' simulations |
| `netgen`, `klayout` | run by signoff |
| `python3` with KLayout's Python module (or `$PYTHON_EXE`) | the centroid check of matched devices in tests/layout.test |
| `tclsh` 8.6 with tcltest, and tcllib's json package | bin/arbuno, the tests and the schematic writer |
| `gnuplot` (Debian gnuplot-nox) | the crossing study's histograms, outside CI |

`signoff run signoff/bpamp_sky130.toml` judges the SKY130 amplifier (`make`, a stage of `make test`). Only a run whose last line is SIGNOFF PASS is signed off. Today the run ends in SIGNOFF OPEN. The seven cells, the top cell included, pass drc, lvs and pex. Every row of the specification passes at the seven corners, and the gain in each of 30 mismatch samples. Three of the four planted faults are caught. tail_doubled is not caught by the supply current row, as design review R4 expects, and stays open in signoff/pending.

signoff judges the rows on our own extraction of bpamp, named by the cell's `extracted` key, which signoff matches against the schematic and against its own capacitance. `make merged-netlist` writes it from signoff's rc extraction of bpamp with `arbuno merge`, which makes the pieces of fgp, fgn and the pseudo-resistor chains' inner nets one node each. In signoff's rc extraction those nets are split into pieces joined by resistors of under an ohm, while their only DC path is a pseudo-resistor of about 1e-15 S. Double precision cannot resolve that, so the operating point lands wherever the rounding falls and rows fail that hold on the schematic. The merge drops only the resistance between pieces of those four nets (419 resistors on fgp, from 0.19 ohm to 61 kohm, 594 kohm in all) and keeps every device and every capacitance to other nets. At ss_hot and ff_hot, where the raw extraction's operating point landed within 1 mV of vref, the raw and merged figures agree within 0.02% (design note "Bandpass amplifier on SKY130: sizing and schematic", The floating nodes on the extraction).

The stretch rows, which signoff judges but gates nothing on, are met at every corner on the extraction: the lower corner, psrr and cmrr. A stretch row that is missed must stand in signoff/pending with its worst figure, and `arbuno stretch` holds that list to the run's report. `make couplings`, the stage after signoff in `make test`, holds the difference between the two floating nodes' coupling to every net of the extraction within the share of the 80 dB rows that the layout may take (design note "Cells of the SKY130 bandpass amplifier", Floating nodes' coupling). `make test` prints the pending list at the end.

## Sizing tool

| Command | Does |
|---|---|
| `bin/arbuno validate specs/bpamp.spec ?--kit KIT?` | reads the specification and prints every key, or stops naming the file, the key and the reason |
| `bin/arbuno tables --kit sky130` (or `sg13g2`) | one ngspice run per corner of the locked limits, in parallel, into tables/KIT/ |
| `bin/arbuno predict SIZES ?--spec FILE?` | every closed-form figure at every corner, with each device's share of the noise |
| `bin/arbuno size specs/bpamp.spec --kit sky130` | sizes the amplifier and writes designs/bpamp_sky130/: sizes.tcl, bpamp.spice, the benches and sizing.txt; a specification that no size meets, an unknown kit or a missing table stops it with its reason, and nothing is written |
| `bin/arbuno check designs/bpamp_sky130 ?--spec FILE? ?--pending FILE?` | simulates the schematic at every corner and prints the predicted gain, tau_h and output noise against ngspice, with each error and limit; a miss fails unless its row is on the pending list, and so does a listed row that is met |
| `bin/arbuno merge NETLIST --nets NET,NET... --out FILE` | makes the pieces NET__SUFFIX of each named net (glob patterns allowed) in an extracted netlist one node, and drops the resistors and capacitors between pieces of one net; a missing net, a short line, an element of another kind or a continuation line stops it |
| `bin/arbuno couplings NETLIST --limit FF` | sums each floating node's capacitors to every other net of an extraction, over the pieces of both, prints the two sides beside each other and fails when the differences add up to more than the limit; a missing file, a garbled value, a continuation line or a missing floating node fails it |
| `bin/arbuno stretch REPORT ?--pending FILE?` | reads the stretch rows from the spec check of a signoff report.json and requires each missed one, and only those, to be listed as arbuno:stretch:ROW with a figure in its reason; `make` runs it after `signoff run` |

The design note "Sizing tool: specification, kits, gm/ID tables and closed forms" in doc/ describes the specification keys, the table grid and method, the table points checked against direct ngspice runs, the printed forms of the paper that differ from the derived ones, and the predictions for the hand-written sizes in tests/cases/. The design note "Bandpass amplifier on SKY130: sizing and schematic" describes the circuit, the sizing steps and margins, the benches with their calibration, every row at every corner on the extraction and on the schematic, the wiring capacitance and the gain ratio by hand, and the planted faults.

## Predictions against ngspice

`make check` runs in CI. Worst errors over the seven corners, from `bin/arbuno check designs/bpamp_sky130` on bcbc345:

| Figure | Worst error | Corner | Limit | Status |
|---|---|---|---|---|
| Midband gain | -0.066 dB | ff_hot | 0.5 dB | met at every corner |
| tau_h | -5.4% | ss_cold | 25% | met at every corner |
| Output noise, 10 Hz to 10 kHz | -12.5% of the rms figure | ss_cold | 30% | met at every corner |
| Whole-band output noise (eq. 12 with the excess factor, flicker and pseudo-resistors) | predicted 0.982 to 1.134 times the .noise run | | printed only | |

The design note "Predictions against ngspice" in doc/ gives every corner, the whole-band parts and the planted fault kappa_dropped, which signoff's faults check plants and the check catches.

## Cells

| Cell | Contents | Status in the signoff run of `make test` (areas from the CI run of f66b8cc) |
|---|---|---|
| bpamp | the whole amplifier, drawn by layout/sky130/bpamp.tcl from the six cells below | drc, lvs and pex pass, 72,148 um2; every row met at the seven corners on the merged extraction; faults: three of four caught, tail_doubled listed in signoff/pending |
| bpamp_pair | input pair, two pfet_01v8_lvt of 400 um by 2 um, 20 units of 4 fingers in common centroid, own n-well, n-tap and p-tap rings | drc, lvs and pex pass, 7,624 um2 |
| bpamp_caparray | one side's capacitor array, 103 cap_mim_m3_1 units of 8 um by 8 um (C1 101, C2 1, Cw 1) in a ring of dummies | drc, lvs and pex pass, 16,467 um2 |
| bpamp_ota | tail, sinks in common centroid, cascodes, top mirror interdigitated, bias branch, sink replica and cascode-gate diodes, n-tap and p-tap rings | drc, lvs and pex pass, 4,911 um2 |
| bpamp_resistors | 82 res_high_po_0p35 units of 89.4 um in two groups of strips with dummies, p-tap ring, nothing above metal2 | drc, lvs and pex pass, 9,387 um2 |
| bpamp_pseudo | pseudo-resistors and reset switches in n-wells on vref, reset inverter | drc, lvs and pex pass, 272 um2 |
| bpamp_cload | CL, 46 cap_mim_m3_1 units on one metal3 sheet on vss, to lie over bpamp_resistors | drc, lvs and pex pass, 4,522 um2 |

The sizes are in designs/bpamp_sky130/sizes.tcl, written by `arbuno size`. The cells' schematics beside them are written by designs/bpamp_sky130/write_cells.tcl, and the layout scripts are in layout/sky130/. layout/sky130/centroids.py checks from the GDS that the matched devices of a cell share one centroid (it needs KLayout's Python module in python3 or $PYTHON_EXE). The cells, their floorplan and the area estimate against the drawn cells are described in doc/, in the design note "Cells of the SKY130 bandpass amplifier".

## Studies

Studies run outside CI and keep their decks, their run script and a short report. studies/pseudo_resistor measures the zero-bias resistance of a MOS pseudo-resistor over temperature, gmin and corner (`make -C studies/pseudo_resistor`), and its report is the design note "Pseudo-resistor leakage over temperature" in doc/. studies/supply finds which devices carry vdd to vout at 1 kHz on the schematic before and after the change of the top mirror and cascodes (`make -C studies/supply`, table in studies/supply/supply.txt), and its report is the section "Supply and common-mode rejection" of the amplifier's design note. studies/crossings runs the ac, noise, op and recovery benches on the merged extraction at all 405 crossings of process, supply, temperature, res and cap, and 200 mismatch samples at tt (`make merged-netlist`, then `make -C studies/crossings -j6`). Its report is the design note "SKY130 amplifier: crossings and mismatch on the extraction", with the generated note "SKY130 amplifier: figures at every crossing" and the histograms in doc/. Every binding row of those four benches holds at every crossing (the THD bench was not run there); the lower corner at fs and 85 C, the supply current over mismatch and the output's offset over mismatch at sf stay listed in signoff/pending. studies/feedback compares five forms of the fgn side on the schematic (today's well on vref, a well on vout, and wells on followers of a low-passed vout, of fgn and of the chain's inner node) for the DC feedback fraction, the lower corner, vout's mean under a sustained 0.5 Vpp tone, mismatch at tt and sf, cold recovery and cost (`make -C studies/feedback -j6`). Its report is the design note "SKY130 amplifier: the feedback element's junctions", with the generated note "SKY130 amplifier: feedback forms at every point". No form holds every figure: the element itself rectifies a sustained tone, every form moves vout's mean by 88 mV or more or leaves it no level, and the block as designed moves it by up to 192 mV, which stays listed as arbuno:found:sustained_tone.

## Tests

`tclsh tests/all.tcl` runs every tcltest file in tests/ and ends with a line 'N passed, N failed'; `-file NAME.test` runs one file alone. A case that fails for a known reason is listed in tests/misses with its reason, and does not fail the run. Inputs that we wrote are in tests/cases/. `make mutants` (tests/mutants/run, a stage of `make test`) applies each deliberate test bug in tests/mutants/ to its own copy of the project and requires the test file that the patch names to fail there and to pass in an unchanged copy; the design note "Predictions against ngspice" says where these bugs come from and which case catches each.

## CI

.ci/run installs its Debian packages, checks that the machine's tools and the kit are present, and calls `make test`, which prints each stage's time with the core count. The times below come from `bash .ci/run` on a clean clone of commit 4cc814e with an empty HOME, limited to 2 cores with `taskset -c 0,1`; it ended green with SIGNOFF OPEN, STRETCH PASS and COUPLINGS PASS. CI must end within 60 minutes on 2 cores.

| Stage | 2 cores |
|---|---|
| install | 4 s |
| tables (14 ngspice runs, rebuilt and compared) | 78 s |
| design (`arbuno size` again, compared with the committed files) | 18 s |
| layouts (six cells and the top cell) | 4 s |
| tests (563 cases) | 145 s |
| mutants (ten mutated copies and four unchanged ones, each running one test file) | 205 s |
| predictions | 2 s |
| check (7 ngspice runs, predictions against simulation) | 8 s |
| signoff bpamp_sky130 (extraction and merge of bpamp; drc, lvs and pex of seven cells; every row at 7 corners and the gain at 30 samples on the merged extraction; four planted faults; the stretch rows against the pending list) | 657 s |
| couplings (the floating nodes' coupling on both sides, from the extraction) | 0 s |
| whole run | 1,117 s |

The plan gives install, tables and unit tests a budget of 8 core-minutes, sizing, netlists and layouts 4, signoff bpamp_sky130 40, and the prediction check 12. On 2 cores, counted as wall time on both cores, install, tables and unit tests took 7.6 core-minutes, and 14.4 with the mutants, which the plan does not budget; sizing and layouts took 0.7, signoff bpamp_sky130 21.9 and the prediction check 0.3. Most of the signoff stage is the spec check (501 s) and the faults check (145 s).
