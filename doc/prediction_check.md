# Predictions against ngspice

`arbuno check designs/bpamp_sky130` sets the closed forms of the sizing tool against ngspice on the amplifier that the sizer wrote. It predicts every figure from sizes.tcl, as `arbuno predict` does, and simulates the schematic netlist bpamp.spice with the check deck check.sp at each of the seven corners of the locked limits. Each corner runs with its own process, supply, temperature and res and cap settings. The kit file lists the combined library's files for a corner (corner_files in kits/sky130.tcl), which are the files that signoff includes, so the check can pair a process with any res and cap setting, as the ss_hot and ff_cold corners need.

| Figure | Predicted | Simulated | Error | Limit |
|---|---|---|---|---|
| Midband gain | (C1/C2) / (1 + C_T/(A0 C2)) | peak of the .ac response | predicted less simulated, dB | 0.5 dB |
| tau_h | U_T C_T C_o B / (kappa I_D C2) | 1 / (2 pi f_high), f_high from .ac | fraction of the simulated | 25% |
| Output noise in the band | each device's density with the response, plus 2 kT/C2 | .noise, 10 Hz to 10 kHz | fraction of the simulated rms | 30% |
| Whole-band output noise | eq. 12 with the excess factor, plus flicker and pseudo-resistor parts | .noise, 1 mHz to 1 GHz | ratio | printed only |

The check deck is written by `arbuno size` beside the seven signoff benches, from the same settings. It measures the gain and f_high as the ac bench does, then runs .noise over the specification's band and over the whole band. The check reads both bands from the deck and stops if the band run differs from the specification's band.

## Results

From `bin/arbuno check designs/bpamp_sky130` (`make check`) on bcbc345, whose top mirror is pfet_01v8_lvt and whose cascodes are 4 um long. The simulated gain at ss_hot, 40.038 dB, is the figure of signoff's ac bench on the schematic at that corner on the same commit.

| Corner | Gain, predicted (dB) | Gain, simulated (dB) | Error (dB) | tau_h, predicted (us) | tau_h, simulated (us) | Error | Noise, predicted (uVrms) | Noise, simulated (uVrms) | Error |
|---|---|---|---|---|---|---|---|---|---|
| tt | 40.001 | 40.047 | -0.047 | 21.35 | 21.92 | -2.6% | 321.7 | 350.1 | -8.1% |
| ss_hot | 39.983 | 40.038 | -0.055 | 26.08 | 26.86 | -2.9% | 347.6 | 369.0 | -5.8% |
| ss_cold | 40.015 | 40.038 | -0.023 | 21.93 | 23.18 | -5.4% | 259.9 | 297.2 | -12.5% |
| ff_cold | 40.007 | 40.028 | -0.022 | 17.57 | 17.94 | -2.1% | 297.5 | 329.6 | -9.8% |
| ff_hot | 39.963 | 40.029 | -0.066 | 20.86 | 21.17 | -1.5% | 444.5 | 412.9 | +7.6% |
| sf | 40.002 | 40.038 | -0.036 | 20.97 | 21.35 | -1.8% | 319.0 | 345.0 | -7.5% |
| fs | 39.998 | 40.050 | -0.052 | 21.76 | 22.49 | -3.3% | 327.4 | 355.3 | -7.9% |

Every row is met at every corner. The worst errors are -0.066 dB (ff_hot), -5.4% and -12.5% (both ss_cold). The band noise reads low at every corner but ff_hot because the prediction leaves out the cascodes, the tail and the bias devices. At ff_hot the predicted pseudo-resistor part (2.1 uV at the input, with f_low at 10.5 Hz) outweighs that shortfall. The simulated gain lies 0.02 to 0.07 dB above the prediction at every corner. Before the change of the top mirror and cascodes (clean-clone CI run of 1433e90) it lay 0.04 to 0.10 dB above, and the other worst errors were -5.0% and -12.3%.

Whole-band output noise from 1 mHz to 1 GHz, same run, in uVrms:

| Corner | Eq. 12 (2qI) | Excess factor | Eq. 12 with excess | Flicker | Pseudo-resistors | Predicted | Simulated | Ratio | Pair over 2qI | Sink over 2qI |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 383.3 | 0.951 | 373.8 | 208.8 | 247.0 | 494.3 | 443.4 | 1.115 | 0.560 | 1.737 |
| ss_hot | 371.6 | 1.081 | 386.5 | 170.9 | 255.4 | 493.8 | 443.5 | 1.113 | 0.670 | 1.855 |
| ss_cold | 340.8 | 0.697 | 284.5 | 221.6 | 5.9 | 360.7 | 367.2 | 0.982 | 0.399 | 1.500 |
| ff_cold | 399.6 | 0.757 | 347.6 | 250.6 | 21.9 | 429.1 | 424.9 | 1.010 | 0.400 | 1.497 |
| ff_hot | 435.3 | 1.163 | 469.5 | 170.8 | 292.7 | 579.1 | 510.6 | 1.134 | 0.666 | 1.853 |
| sf | 380.0 | 0.961 | 372.4 | 232.6 | 138.2 | 460.4 | 444.4 | 1.036 | 0.568 | 1.734 |
| fs | 387.0 | 0.942 | 375.6 | 184.4 | 249.7 | 487.2 | 440.5 | 1.106 | 0.554 | 1.734 |

Eq. 12 assumes two devices at 2qI each. The excess factor is the OTA's drain noise from the tables (both sides of the pair, the degenerated sinks, their resistors and the top mirror) over that 4qI. The pair's own thermal density is 0.40 to 0.67 of 2qI and the sink's 1.50 to 1.85, so the two nearly cancel and the excess lies between 0.70 and 1.16. The flicker part integrates the output's 1/f density through both corners, and the pseudo-resistor part is 2 kT/C2 times its share of the run.

The prediction reads from 2% low to 13% high. It is closest at ss_cold and ff_cold, where the predicted lower corner (1.3e-6 and 1.4e-5 Hz) lies near the run's start and the pseudo-resistor part nearly vanishes, and at sf (5.2e-4 Hz). Below 0 C the deck runs at gmin 1e-14 S with the reset's stand-in conductances, so the simulated figure there carries their noise-free 1e-13 S in place of the chain.

## Misses and the pending list

A row that misses at any corner fails the check unless its key (arbuno:predict:gain, arbuno:predict:tau_h, arbuno:predict:noise) is on signoff/pending with a reason that gives a figure. A listed row that is now met at every corner also fails, so the row has to be removed. All three rows are met, and all three are removed from the pending list. A missing or garbled pending list, a simulated figure that is missing or not a number, or a failed ngspice run stops the check with its reason and the line CHECK FAIL.

## Planted fault

tests/faults/kappa_dropped.patch drops kappa from tau_h in arbuno/afga.tcl, which multiplies the predicted tau_h by kappa (0.43 to 0.57). signoff/bpamp_sky130.toml plants it with `bin/arbuno check designs/bpamp_sky130` as its command. In the signoff run of `make test` on 864edd1 the faults item passed: the command exited with 1 and printed "tau_h missed". On a worktree of 864edd1 with the patch applied (`patch -p1`), the check reported tau_h missed at all seven corners, from -43.9% (ss_hot, ff_hot) to -57.8% (ss_cold), while gain and noise stayed met (noise worst +5.9% at ff_hot).

## Tests

tests/check.test covers the check itself. It holds errors just inside and just past each limit in both senses, two corners with unequal errors in both orders for each row, every state of the pending list, and a missing or garbled pending list. A stand-in for ngspice (tests/cases/stub/ngspice) prints a fixed log at every corner. The whole command must fail on a log without the whole-band figure, on one with a garbled band figure, and on one whose gain misses by 5.0 dB with no row listed, and it must pass on that last log once its row is listed. The kit's corner files at tt are compared with the library's own tt section. At tt the whole-band prediction must lie within 20% of its .noise run. With the parts at tt above, that window catches twice the power of any one part (ratio 1.398, 1.210 or 1.246) and the thermal part dropped (0.729), but not half the power of a part (0.942, 1.064, 1.043) nor the flicker or pseudo-resistor part dropped (1.010, 0.966). The pseudo-resistor part is compared with a hand calculation of 2 kT/C2 times its share in tests/predict.test, and each column of the printed whole-band table is checked against its source at every corner in tests/check.test. tests/benches.test runs the check deck on an RC low-pass at 10 kHz (gain 0 dB, f_high 9976 Hz, 11.403 uV in the band and 16.132 uV in all, against 11.40 and 16.14 uV by hand), and tests/afga.test checks the flicker integral through both corners against Simpson's rule and its wide-band limit.

The check runs in `make test` as the stage "check", after the predictions.

## Mutation draw

A draw of 24 single-line mutants, recorded in the issue that asked for these tests, was made with Python's random and the seed 20261224 over arbuno/bench.tcl, check.tcl, predict.tcl, afga.tcl, spec.tcl and the reader part of tables.tcl. Each mutant was run against `tclsh tests/all.tcl` at commit 622b5c7, and the mutants of check.tcl also against `bin/arbuno check designs/bpamp_sky130`. 17 of the 24 were caught. The draw's own script is not in the repository, so the draw cannot be repeated from here; the figures of this paragraph are the issue's.

Of the seven that survived, one is equivalent: a constant added in the THD window, which spans whole periods, so the output does not change and no test can catch it. The other six are kept as deliberate test bugs in tests/mutants/. Each is a patch whose header names, in a line 'Caught by: FILE.test', the test file that must fail on it. `tests/mutants/run` (`make mutants`, a stage of `make test`) applies each patch to its own copy of the project and runs that file alone there (`tclsh tests/all.tcl -file FILE.test`), and runs the same file alone in an unchanged copy, where it must pass. A patch that does not apply, one that names no file, a named file that fails unchanged, or a mutant that the file lets pass fails the stage. With WHOLE=1 the runner runs the whole of tests/all.tcl in each mutant's copy instead. From `WHOLE=1 tests/mutants/run` on commit 5828f9d, every one is now caught by the whole suite, and these are the cases that fail:

A second draw, recorded in the issue that asked for its repair, took 30 single-line mutants with Python's random and the seed 20261225 over arbuno/bench.tcl, check.tcl, predict.tcl, reset.tcl, merge.tcl, netlist.tcl, outline.tcl, size.tcl, ota.tcl and spec.tcl, and ran each against `tclsh tests/all.tcl`, `bin/arbuno check designs/bpamp_sky130` and `make design-check`. By the issue's figures 27 were caught, 4 of them only by design-check (ota.tcl line 253 and size.tcl lines 14, 198 and 209, which CI runs), one is equivalent (the starting value of `tail` in ota.tcl's search, which the loop body always sets before it is read), and two survived. Both are kept below as m26 and m27. The survivor in ota.tcl sat at line 499; the refusal that it changed was rewritten with its case, and the same mutation now sits at line 511. size-f-high-inside now runs a whole `arbuno size` that succeeds in the unit tests; the four mutants that only design-check caught have not been run against it.

| Mutant | Change | Cases that fail now |
|---|---|---|
| m04_ac_points | bench.tcl writes the ac and check decks with 100 points a decade instead of 50 | size-decks-committed, which writes every deck from the committed sizes and compares it with designs/bpamp_sky130/ byte for byte; before, only `make design-check` saw it |
| m08_idd_scale | predict.tcl prints idd_ua with the scale 2e6 | predict-printed-table, which reads every printed figure and input-referred contribution back against its value in its row's unit, with the test's own scale for each unit |
| m09_pseudo_swapped | predict.tcl's whole_run passes c2 and kelvin in each other's place, so the pseudo-resistor part drops to almost zero | predict-whole-run-pseudo, the part at tt against 2 kT/C2 times its share by hand (6.10251e-8 V² since the one-element chain of 07cdbd0), and check-log-whole-band-doubled |
| m16_excess_scale | predict.tcl prints the excess factor with the scale 0 | predict-printed-table |
| m18_refusal_swapped | afga.tcl's b_factor passes its refusal's reason and argument in each other's place | afga-b-factor-co-below, C_o just below C2, whose error must name co; mutants-missed fails too, as its stand-in patch is run against afga.test, which now fails |
| m23_eq12_exc_scale | check.tcl prints the eq12_exc column with the scale 2e6 | check-log-whole-band-columns, which requires eq12_exc to equal eq12 times the square root of excess, and the other columns their sources, at every corner |
| m24_beta_no_fgn_shunt | predict.tcl's ladder leaves fgn's own junctions out of the DC feedback fraction (added with the reset, not part of the draw) | predict-ladder-two, predict-lower-corner and predict-ladder-simulated (`tests/mutants/run m24_beta_no_fgn_shunt` on 07cdbd0: predict.test 38 passed, 3 failed) |
| m25_injection_no_overlap | reset.tcl leaves the overlap out of the switch's charge (added with the reset, not part of the draw) | predict-reset-tt, the charge and steps at tt against hand figures, and predict-reset-printed-wrong (`tests/mutants/run m25_injection_no_overlap` on 3c7a247 with the patch naming predict.test: 39 passed, 2 failed); on 07cdbd0, when the patch named size.test, size-injection-simulated failed too (30 passed, 1 failed) |
| m26_limit_divided | check.tcl prints each percentage limit as 100 over the limit (400% for tau_h) while the verdicts stay right (second draw) | check-log-limits, which reads the limits of 0.5 dB, 25% and 30% from the table and the summary |
| m27_window_divided | ota.tcl names a least vref window of 0 mV in the refusal of `arbuno size` when no size is a candidate (second draw) | size-f-high-past, a specification whose f_high no load capacitance reaches, which requires the refusal's counts of each cause and its window of 200 mV |

The predict-printed-table-wrong and check-log-whole-band-doubled cases each take the command's output, change one figure and require the reading helper to name that figure alone. Under a mutant they fail too, because the output that they start from already carries the mutant's error. The runner's own cases are in tests/mutants.test, with their patches in tests/cases/mutants/: a patch that is missing, one that names no test file, one that does not apply, one that names a test file that does not exist, and one that changes only a comment, which must be called missed.
