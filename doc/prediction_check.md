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

From `bin/arbuno check designs/bpamp_sky130` in the clean-clone CI run of commit 1433e90, whose sizes have the degeneration of 89.4 um. The simulated gain and f_high at ss_hot (40.172 dB, 5958.4 Hz) are the figures of signoff's ac bench at that corner in the same run.

| Corner | Gain, predicted (dB) | Gain, simulated (dB) | Error (dB) | tau_h, predicted (us) | tau_h, simulated (us) | Error | Noise, predicted (uVrms) | Noise, simulated (uVrms) | Error |
|---|---|---|---|---|---|---|---|---|---|
| tt | 40.106 | 40.181 | -0.074 | 21.26 | 21.78 | -2.4% | 337.2 | 367.6 | -8.3% |
| ss_hot | 40.072 | 40.172 | -0.100 | 25.97 | 26.71 | -2.8% | 361.0 | 384.8 | -6.2% |
| ss_cold | 40.136 | 40.178 | -0.042 | 21.84 | 22.99 | -5.0% | 276.9 | 315.5 | -12.3% |
| ff_cold | 40.121 | 40.160 | -0.039 | 17.50 | 17.79 | -1.7% | 315.3 | 349.2 | -9.7% |
| ff_hot | 40.038 | 40.136 | -0.098 | 20.76 | 21.20 | -2.0% | 456.7 | 429.6 | +6.3% |
| sf | 40.107 | 40.173 | -0.066 | 20.88 | 21.20 | -1.5% | 333.6 | 360.3 | -7.4% |
| fs | 40.104 | 40.181 | -0.077 | 21.67 | 22.37 | -3.1% | 343.9 | 375.6 | -8.4% |

Every row is met at every corner. The worst errors are -0.100 dB (ss_hot), -5.0% and -12.3% (both ss_cold). The band noise reads low at every corner but ff_hot because the prediction leaves out the cascodes, the tail and the bias devices. At ff_hot the predicted pseudo-resistor part (2.1 uV at the input, with f_low at 10.5 Hz) outweighs that shortfall. The simulated gain lies 0.04 to 0.10 dB above the prediction at every corner, as it did with the degeneration of 79.3 um (07cdbd0). The run of 864edd1, with the former chain of two 0.42/4 um elements, gave -0.039 to +0.054 dB. We have not traced that shift, which stays well within the limit.

Whole-band output noise from 1 mHz to 1 GHz, same run, in uVrms:

| Corner | Eq. 12 (2qI) | Excess factor | Eq. 12 with excess | Flicker | Pseudo-resistors | Predicted | Simulated | Ratio | Pair over 2qI | Sink over 2qI |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 390.8 | 0.967 | 384.3 | 239.6 | 247.0 | 515.9 | 469.8 | 1.098 | 0.560 | 1.737 |
| ss_hot | 378.9 | 1.090 | 395.5 | 197.0 | 255.4 | 510.4 | 462.9 | 1.103 | 0.670 | 1.855 |
| ss_cold | 347.5 | 0.717 | 294.2 | 255.2 | 5.9 | 389.5 | 394.0 | 0.989 | 0.399 | 1.500 |
| ff_cold | 407.3 | 0.780 | 359.6 | 285.2 | 21.9 | 459.5 | 452.3 | 1.016 | 0.400 | 1.497 |
| ff_hot | 443.7 | 1.175 | 481.0 | 193.4 | 292.7 | 595.3 | 526.8 | 1.130 | 0.666 | 1.853 |
| sf | 387.3 | 0.975 | 382.5 | 265.4 | 138.2 | 485.6 | 471.8 | 1.029 | 0.568 | 1.734 |
| fs | 394.5 | 0.961 | 386.8 | 213.0 | 249.7 | 507.3 | 465.9 | 1.089 | 0.554 | 1.734 |

Eq. 12 assumes two devices at 2qI each. The excess factor is the OTA's drain noise from the tables (both sides of the pair, the degenerated sinks, their resistors and the top mirror) over that 4qI. The pair's own thermal density is 0.40 to 0.67 of 2qI and the sink's 1.50 to 1.85, so the two nearly cancel and the excess lies between 0.72 and 1.18. The flicker part integrates the output's 1/f density through both corners, and the pseudo-resistor part is 2 kT/C2 times its share of the run.

The prediction reads from 1% low to 13% high. It is closest at ss_cold and ff_cold, where the predicted lower corner (1.3e-6 and 1.4e-5 Hz) lies near the run's start and the pseudo-resistor part nearly vanishes, and at sf (5.2e-4 Hz). Below 0 C the deck runs at gmin 1e-14 S with the reset's stand-in conductances, so the simulated figure there carries their noise-free 1e-13 S in place of the chain.

## Misses and the pending list

A row that misses at any corner fails the check unless its key (arbuno:predict:gain, arbuno:predict:tau_h, arbuno:predict:noise) is on signoff/pending with a reason that gives a figure. A listed row that is now met at every corner also fails, so the row has to be removed. All three rows are met, and all three are removed from the pending list. A missing or garbled pending list, a simulated figure that is missing or not a number, or a failed ngspice run stops the check with its reason and the line CHECK FAIL.

## Planted fault

tests/faults/kappa_dropped.patch drops kappa from tau_h in arbuno/afga.tcl, which multiplies the predicted tau_h by kappa (0.43 to 0.57). signoff/bpamp_sky130.toml plants it with `bin/arbuno check designs/bpamp_sky130` as its command. In the signoff run of `make test` on 864edd1 the faults item passed: the command exited with 1 and printed "tau_h missed". On a worktree of 864edd1 with the patch applied (`patch -p1`), the check reported tau_h missed at all seven corners, from -43.9% (ss_hot, ff_hot) to -57.8% (ss_cold), while gain and noise stayed met (noise worst +5.9% at ff_hot).

## Tests

tests/check.test covers the check itself. It holds errors just inside and just past each limit in both senses, two corners with unequal errors in both orders for each row, every state of the pending list, and a missing or garbled pending list. A stand-in for ngspice (tests/cases/stub/ngspice) prints a fixed log at every corner. The whole command must fail on a log without the whole-band figure, on one with a garbled band figure, and on one whose gain misses by 4.9 dB with no row listed, and it must pass on that last log once its row is listed. The kit's corner files at tt are compared with the library's own tt section. At tt the whole-band prediction must lie within 20% of its .noise run. With the parts at tt above, that window catches twice the power of any one part (ratio 1.404, 1.261 or 1.232) and the thermal part dropped (0.754), but not half the power of a part (0.959, 1.053, 1.070) nor the flicker or pseudo-resistor part dropped (0.974, 1.010). The pseudo-resistor part is compared with a hand calculation of 2 kT/C2 times its share in tests/predict.test, and each column of the printed whole-band table is checked against its source at every corner in tests/check.test. tests/benches.test runs the check deck on an RC low-pass at 10 kHz (gain 0 dB, f_high 9976 Hz, 11.403 uV in the band and 16.132 uV in all, against 11.40 and 16.14 uV by hand), and tests/afga.test checks the flicker integral through both corners against Simpson's rule and its wide-band limit.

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
