# SKY130 amplifier: crossings and mismatch on the extraction

The seven corners of the locked limits pair the slow process with 1.62 V and the fast one with 1.98 V, and tie res and cap to the process. The operating range allows every other pairing as well. We ran the amplifier's four shortest benches (ac, noise, op and recovery) on the merged extraction of bpamp at all 405 crossings of process (tt, ss, ff, sf, fs), supply (1.62, 1.80, 1.98 V), temperature (-40, 27, 85 C), res (low, nom, high) and cap (low, nom, high). Every crossing was run, so the report needs no argument for a subset. We also ran 200 mismatch samples at tt.

Every binding row of the four benches holds at all 405 crossings; the THD bench was not run at the crossings. The stretch row of the lower corner is missed at the 27 crossings of fs at 85 C. Two weaknesses show only with mismatch: the supply current passes its 5 uA row in 3 of the 200 samples at tt, and at the sf corner the output's DC offset reaches 0.56 V, which clips the output (THD 40%). The three stay listed in signoff/pending, since none has a mend in this change.

## What was run

Everything is in studies/crossings/ and reruns with

    make merged-netlist
    make -C studies/crossings -j6

The study copies build/extracted/bpamp_merged.spice once into its runs/ folder with the commit it was built from, so a later build cannot change it midway. Each crossing and each sample is one make job that runs its benches one after the other, each bench in its own folder with one ngspice thread (::arbuno::bench::run, as `arbuno check` uses). table.tcl then reads every log and writes the design note "SKY130 amplifier: figures at every crossing", which holds the worst case of each row, the mismatch table and the figures of all 405 crossings. histogram.gp draws the samples' histograms with gnuplot (the Debian package gnuplot-nox, which only the study needs, so CI does not install it).

| File | Contents |
|---|---|
| crossings.tcl | the grid, the rows read from the locked limits, the log reader, the worst case and the spread |
| run.tcl | one crossing, one sample, or the second op run of one seed |
| table.tcl | the crossing table and the histogram data |
| chain.tcl | the fgn chain's device at each process and temperature against the measured lower corner (chain.txt) |
| current.tcl | the supply current over mismatch on the schematic, with the bias mirrors widened (current.txt) |
| offset.tcl | the output's offset over mismatch at sf, 27 C and 85 C, with THD (offset.txt) |
| histogram.gp | the histograms of the mismatch samples |

The benches are the committed decks of designs/bpamp_sky130. The op deck gets two more lines that print vout - vref, signed, in mV. The models of a crossing are the kit's corner files with its process, res and cap put in. The library's paired rescap files exist only for low and high in any pairing and for typical with typical, so a crossing of nom with low or high takes the typical pair. Those files set the wiring's tolerances, the generic layers' sheets and the vpp capacitors, which none of the block's devices reads (checked by searching the kit's model files for each parameter that they set). A mismatch sample switches the kit's MC_MM_SWITCH on and sets ngspice's seed to the sample's number.

Below 0 C the benches run at gmin 1e-14 S with the stand-in conductances of 1e-13 S that hold the floating nodes (design note "Bandpass amplifier on SKY130: sizing and schematic", Benches). So the lower corner at -40 C is the stand-ins' (0.099 to 0.128 Hz), not the chain's. The fg_offset row leaves out the cold corners in the locked limits, with temperature as the reason, so the study judges it only at 27 C and 85 C (270 crossings).

The crossing and sample runs are those of commit a2390c5 on a clean clone, with the layout of abff8b9, which a2390c5 does not change. They took 63 minutes with six jobs at a time on 8 cores that other runs shared, 48 for the crossings and 15 for the samples. The table, chain.txt, current.txt and offset.txt were written by eed5729 on the same clone and netlist, whose study scripts differ from a2390c5's only in where they find the project's modules, in chain.tcl writing its table to a file, and in offset.tcl, which is new.

## Worst case of each row

| Row | Limit | Worst | At | Range over the crossings |
|---|---|---|---|---|
| gain | 39 to 41 dB | 39.959 dB | ss, 1.62 V, 85 C, res low, cap low | 39.959 to 40.020 dB |
| f_high | at least 5000 Hz | 5313 Hz | fs, 1.62 V, 85 C, res low, cap high | 5313 to 8273 Hz |
| noise | at most 6 uV | 5.172 uV | fs, 1.62 V, 85 C, res low, cap low | 3.395 to 5.172 uV |
| current | at most 5 uA | 4.637 uA | ff, 1.98 V, 85 C, res high, cap low | 4.391 to 4.637 uA |
| recovery_powerup | at most 25 mV | 0.437 mV | ff, 1.98 V, 85 C, res high, cap low | 0.0012 to 0.437 mV |
| recovery_overload | at most 25 mV | 0.432 mV | tt, 1.98 V, 85 C, res low, cap low | 0.0001 to 0.432 mV |
| fg_offset | at most 5 mV (27 and 85 C) | 0.057 mV | fs, 1.98 V, 85 C, res low, cap low | 0.004 to 0.057 mV |
| f_low (stretch) | at most 20 Hz | 51.7 Hz | fs, 1.98 V, 85 C, res high, cap low | 4.3e-4 to 51.7 Hz |

No crossing stops the block. Every run converged, and every figure of every crossing lies inside its binding row. Against the worst of the seven corners in signoff's run on the same netlist (below, Checks of the study), the crossings move the worst gain, upper corner and current by under 3% and the noise by 6%. The recovery figures grow from 0.20 to 0.44 mV but stay 57 times inside their rows, and the lower corner grows five times:

- The upper corner falls with cap high (CL grows with the MIM's sheet), with heat and with res low. Its worst, 5313 Hz, is 153 Hz under ss_hot's 5466 Hz and keeps 6.3% over the row.
- The noise rises with heat, with cap low (the pair's gate capacitance takes a larger share of C_T) and with res low (the sinks' degeneration falls). fs at 85 C was not among the corners and gives the worst, 5.17 uV.
- The supply current spreads by 5.6%. It is highest at ff, 85 C and 1.98 V, where the tail and the branches run fastest.
- The recovery figures stay under 0.5 mV at cold crossings and hot ones alike.

## The lower corner at fs and 85 C

The lower corner is f_low = y_t / (2 pi C2), with y_t the fgn chain's transfer conductance at zero bias. The chain's pfet_01v8 (0.42/0.35 um) conducts far more at fs than at ff. At 85 C fs gives 8.7e-11 S against ff's 2.0e-11 S, so the lower corner reaches 39.9 to 51.7 Hz there against 7.5 to 9.8 Hz at ff and 85 C. chain.txt tables the device at every process and temperature from arbuno's table deck, and the ladder of the sizer predicts the measured lower corner within 8% at every process and temperature above 0 C (1.80 V, res nom, each cap):

| Process, 85 C | Channel (S) | Junction (S) | beta | f_low predicted, cap nom (Hz) | f_low measured, 1.80 V, res and cap nom (Hz) |
|---|---|---|---|---|---|
| tt | 9.73e-12 | 6.42e-12 | 0.149 | 3.51 | 3.31 |
| ss | 4.99e-12 | 6.42e-12 | 0.065 | 1.31 | 1.24 |
| ff | 2.00e-11 | 6.42e-12 | 0.300 | 9.09 | 8.56 |
| sf | 1.05e-12 | 6.42e-12 | 0.0054 | 0.089 | 0.094 |
| fs | 8.68e-11 | 6.42e-12 | 0.682 | 48.4 | 45.3 |

No length of the single element holds both ends. To bring fs at 85 C and cap low under 20 Hz the channel must fall to 0.36 of today's. The same device at sf and 27 C (4.2e-15 S of channel against 1.6e-14 S of junction to vref) would then leave the DC feedback fraction beta at about 0.002, against the sizer's floor of 0.01 (ladder of one element, by hand from chain.txt). The channel's spread from sf at 27 C to fs at 85 C is a factor of 2.1e4, while the row and the floor leave room for 8.4e3 (at least 3.7e-15 S at sf and 27 C for the floor, at most 3.1e-11 S at fs and 85 C for the row). A wider element scales its channel and its junctions alike, so it moves the lower corner and leaves beta. A longer chain or a second element lowers beta further. The row stays listed as arbuno:crossings:bpamp_sky130:f_low.

## Mismatch at tt

200 samples at tt (1.80 V, 27 C, nominal res and cap), seeds 1 to 200, on the same netlist. sigma is taken with n - 1.

| Figure | Mean | sigma | Least | Greatest | Worst against its row |
|---|---|---|---|---|---|
| gain | 40.003 dB | 0.0067 dB | 39.979 dB | 40.023 dB | 40.023 dB, seed 135 |
| f_high | 6644 Hz | 258 Hz | 5837 Hz | 7572 Hz | 5837 Hz, seed 164 |
| noise | 4.124 uV | 0.077 uV | 3.896 uV | 4.373 uV | 4.373 uV, seed 56 |
| current | 4.552 uA | 0.210 uA | 3.954 uA | 5.239 uA | 5.239 uA, seed 81, 3 samples over 5 uA |
| vout - vref at DC | -0.25 mV | 1.83 mV | -4.31 mV | 6.45 mV | 6.45 mV, seed 171 (no row) |

![Histograms of the 200 mismatch samples at tt](bpamp_sky130_mismatch.png)

The gain's spread agrees with the 30 samples of signoff's gain_mismatch row (sigma 0.0074 dB, design note "Bandpass amplifier on SKY130: sizing and schematic", Every row at every corner). The upper corner spreads by 3.9%, and no sample comes within 800 Hz of its row.

The supply current spreads by 4.6%, so 3 of the 200 samples pass the 5 uA row, which the limits judge at the corners without mismatch. Its spread comes from the bias mirrors, whose small devices set every branch current together. The reference units XREF, XPBN and XPCN (nfet_01v8, 2/8 um) run 0.1 uA in weak inversion, and the pbias units XPB, XREPF and XNCF are single tail fingers (10/2 um) that the 34-finger tail copies. current.txt widens each group four times on the schematic, with the same 200 seeds:

| Schematic variant | Mean (uA) | sigma (uA) | Greatest (uA) | Samples over 5 uA |
|---|---|---|---|---|
| as drawn | 4.566 | 0.186 | 5.101 | 2 |
| reference units 4 times as wide | 4.635 | 0.156 | 5.120 | 1 |
| pbias units 4 times as wide | 4.550 | 0.147 | 4.999 | 0 |
| both | 4.632 | 0.100 | 4.900 | 0 |

With both groups widened the mean plus three sigma is 4.93 uA at tt. The fast, hot corner adds about 0.09 uA to the mean, so a mend also needs the nominal current lowered or the reference widened further. That is a change of the sizer's bias section and the OTA cell, which this study does not make. It stays listed as arbuno:crossings:bpamp_sky130:current.

## The output's offset at sf

At DC the loop holds fgn at fgp plus the OTA's input offset. Each p+ diffusion of the fgn chain is a junction to its well at vref, so holding fgn off vref takes a current through the chain, and vout moves by the offset over beta (design review B1). At tt beta is 0.35, and the offset's sigma of 1.83 mV at vout is an input offset of about 0.64 mV. At sf the slow pfet's channel falls under its junctions, and beta is 0.0124 at 27 C and 0.0054 at 85 C (chain.txt). offset.txt runs 30 samples at each:

| Crossing | vout - vref mean (mV) | sigma (mV) | Least (mV) | Greatest (mV) | fg_offset, greatest (mV) | THD of the sample farthest from vref | THD without mismatch |
|---|---|---|---|---|---|---|---|
| sf, 1.80 V, 27 C, nominal passives (the corner sf) | -146 | 252 | -561 | 54 | 1.39 | 39.5% (seed 13) | 0.019% |
| sf, 1.80 V, 85 C, nominal passives | -161 | 274 | -550 | 88 | 1.37 | 40.7% (seed 13) | 0.094% |

fg_offset stays within 1.4 mV, inside its 5 mV row, but vout sits up to 0.56 V below vref, and the output clips at 0.5 Vpp. The spread is two to five times the estimate of 0.64 mV over beta (52 mV at 27 C, 119 mV at 85 C), since the operating point puts hundreds of millivolts across the chain's element, where its conductance is far from the zero-bias value of the table, and mismatch moves the element's own threshold as well (an inference from the figures, not traced further). signoff judges mismatch only at tt, where beta is 0.35, so its run does not see this. A mend needs a chain whose junctions do not shunt fgn against its channel, which the sizer's choice of one element and length cannot give. It stays listed as arbuno:crossings:bpamp_sky130:offset.

## Checks of the study

- The op deck's offset of seed 1 (-1.5541 mV) agrees with vout - vref of a second op run of the same seed that printed the two voltages alone, to 2e-9 mV. The table refuses a difference above a part in a thousand or 0.1 uV. So a seed draws the same sample each time, and the deck's sign and scale hold.
- The gain of seeds 1 to 30 agrees with signoff's 30 gain_mismatch samples within 1e-5 dB (the whole signoff run in the clean-clone CI run of f27e7bd), so the study draws signoff's samples.
- The seven crossings that are the corners of the limits give, to every printed digit, the eight figures of signoff's own run there (the last `make signoff` in the working folder before the study, on the layout of abff8b9, whose input was the same merged netlist, sha256 bb2afc31). signoff's extraction names the nets afresh on each run, so the merged netlist differs from run to run, and with it the figures of the floating nodes that sit at microvolts: on another netlist of the same layout (the CI run of f27e7bd) fg_offset at tt reads 0.0202 against 0.0162 mV, and the recovery figures move by up to 0.1 mV, while gain, f_high, noise and current agree within 4 parts in a million.
- The predicted lower corner of the ladder lies within 8% of the measured one at every process and temperature above 0 C, at 1.80 V with res nom and each cap (chain.txt).
- tests/crossings.test holds the grid, the rows that the study reads from the locked limits, the reader of a run's logs (a missing log or deck, a garbled number, a missing or repeated figure and an ngspice error each refused), the worst case (unequal values in both orders, a value just past each limit, equal margins, a row limited by temperature), the spread against a hand calculation, and the second run's tolerance just inside and just past it.

## Listed items

signoff/pending held arbuno:crossings:bpamp_sky130 until the study ran. The three rows below replace it, each with its figure. None has a mend in this change.

| Row | Figure |
|---|---|
| arbuno:crossings:bpamp_sky130:f_low | 51.7 Hz at fs, 85 C, against the stretch row's 20 Hz |
| arbuno:crossings:bpamp_sky130:current | 3 of 200 samples at tt over 5 uA, greatest 5.239 uA |
| arbuno:crossings:bpamp_sky130:offset | vout down to 0.56 V under vref at sf with mismatch, THD 39.5% at the corner sf |
