# Bandpass amplifier on SKY130: sizing and schematic

The amplifier is the symmetric capacitive-feedback stage of the plan. Each input drives a floating node through C1, C2 and a pseudo-resistor join fgn to vout and fgp to vref, an explicit Cw hangs on each floating node, and CL loads vout. A reset input closes a pfet switch across each pseudo-resistor. All capacitors are cap_mim_m3_1 units of 8 um by 8 um. The OTA is a folded cascode with a pfet_01v8_lvt input pair in its own well, degenerated nfet_01v8 folding sinks biased from a replica, nfet_01v8 cascodes, and a low-voltage cascode mirror at the top, pfet_01v8_lvt under pfet_01v8 cascodes. Every bias comes from the 0.1 uA sunk at ibias, and the block holds no ideal element.

`arbuno size specs/bpamp.spec --kit sky130` writes the whole design into designs/bpamp_sky130/: sizes.tcl, the netlist bpamp.spice, the eight benches, the check deck of `arbuno check` and sizing.txt, which holds the tool's choices and its predictions at every corner. Each file says on its first lines that arbuno wrote it. CI writes them again and fails where they differ (`make design-check`).

The ports are in the order `vinp vinn vout vref ibias reset vdd vss`.

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | input | signal inputs, through C1 to fgp and fgn; vinp is non-inverting |
| vout | output | output, DC level equal to vref; meant for a high-impedance input such as the buffer's gate, since an external load adds to CL and lowers f_high, whose margin at ss_hot is 9.3% |
| vref | input | reference voltage, 0.85 V for these sizes |
| ibias | input | reference current of 0.1 uA sunk by the block; f_high falls nearly in proportion to it, so at ss_hot, 9.3% over its row, ibias must stay above about 0.0915 uA (5000/5466 of 0.1 uA); the supply current follows it too, as every branch is a whole number of its units, and by that ratio (not simulated) reaches the current row's 5 uA at ff_hot near 0.108 uA (5/4.63 of 0.1 uA) |
| reset | input | active high at vdd levels; while high, fgp is held at vref and fgn at vout |
| vdd, vss | supply | 1.8 V (1.62 V to 1.98 V) and ground |

## Circuit

| Group | Instances | Device and size | Current |
|---|---|---|---|
| Input pair | XINP, XINN | pfet_01v8_lvt, 40 fingers of 10 um, l = 2 um, body on the tail node | 1.7 uA each |
| Tail | XTAIL | pfet_01v8, 34 fingers of 10 um, l = 2 um | 3.4 uA |
| Folding sinks | XSINKP, XSINKN | nfet_01v8, 4 fingers of 10 um, l = 8 um | 2.0 uA each |
| Degeneration | XRDEGP, XRDEGN | res_high_po_0p35, l = 89.4 um (90 kOhm at tt) | |
| Cascodes | XCASP, XCASN | nfet_01v8, 10/4 um | 0.3 uA each |
| Top mirror | XMIRP, XMIRN | pfet_01v8_lvt, 10/8 um | 0.3 uA each |
| Top cascodes | XMCASP, XMCASN | pfet_01v8, 10/1 um | 0.3 uA each |
| Pseudo-resistors | XPRP1A, XPRP1B, XPRN1A, XPRN1B | one element a side, two pfet_01v8 0.42/0.35 um back to back, bodies on vref | |
| Reset switches | XSWP (fgp to vref), XSWN (fgn to vout) | pfet_01v8 0.42/0.15 um, bodies on vref, gates on resetb | |
| Reset inverter | XINVP, XINVN | pfet_01v8 0.84/0.15 um and nfet_01v8 0.42/0.15 um | |
| C1, C2, Cw | XC1P, XC2P, XCWP and the N side | 101, 1 and 1 units a side | |
| CL | XCL | 46 units | |

The bias branch holds five units of ibias. XREF takes ibias, XPBN, XPCN mirror it into the tail's diode XPB and into the top cascode bias, and XPB feeds the tail (34 of its own fingers), the sink replica (XREPF) and the cascode bias (XNCF) one finger each.

The sinks are biased from a replica. XREPS is five fingers of the sink in series, so it carries 0.1 uA at the sinks' current density, and it sits on 20 units of the degeneration resistor in series, which drop what the sinks' own resistors drop. Its cascode XREPC has the cascodes' width at three times their length, so it has their density too. The sinks then carry 20 units of ibias at whatever VDS the corner gives them.

Each cascode gate is one diode above a chain of degeneration units that carries ibias. The diode (XNCD, XPCD) has the cascode's density, so the chain's drop is what the cascode leaves below it: 37 units under the n-cascodes, which is the sinks' 20 units of drop plus their vdsat and a 50 mV margin at the worst corner, and 23 units above the p-cascodes for the top mirror's vdsat and margin. The chains track the sinks' own drop over the res corners. Stacks of narrow diodes could set these gates too, but their voltage cannot be read from the tables, which hold only the layout's finger width.

The degeneration uses res_high_po rather than res_xhigh_po. ngspice's dynamic gmin stepping lands the xhigh_po model, whose voltage coefficient turns the body resistance negative above about 70 V, in a root with a source node at 1.6e9 V. The op then looks converged, and the AC gain is nonsense. res_high_po has a linear model and converges at every corner with ngspice's default options.

## Sizing

The tool follows the plan's eight steps, with its own margins printed in sizing.txt: 90% of the noise, supply and area limits, 1.2 times the lowest upper corner, 50 mV above vdsat for every stacked device, and at least 200 mV of vref window at the worst corner.

- Currents are whole units of ibias, because each bias device is one unit. Of 0.9 x 5 uA, five units go to the bias, each output branch takes 3 units (15% of its sink), and the tail takes the rest, 34 units.
- The pair's flavour comes from the vref window of the first cut (80 fingers, l = 2 um) at every corner. pfet_01v8 has none left (0.574 V at ss_hot against 0.521 V at ss_cold), and pfet_01v8_lvt has 0.574 V to 0.981 V. Both are printed.
- The search then runs over the pair's length and finger count, the sink's finger count (2 or 4, since the layout puts the two sinks in one row in common centroid, which needs an even count) and the degeneration from 20 to 200 kOhm. For each candidate it sets the chains, drops it if the window is under 200 mV or a bias falls outside the tables, sets C1 from the centre of the gain row and the loop gain at the worst corner, sets CL to the most units that keep every corner's upper corner above 6 kHz, and predicts every figure at every corner. Of the candidates that meet every row with the margins, the one with the least noise at its worst corner is kept.
- C2 is one unit. C1 is 101 units, so that the worst corner's predicted gain, with the loop gain of the tables, sits at the centre of the row, 40 dB. Cw is one unit, because the clip-limited output range already covers the swing at every corner.
- Each device's VDS at tt comes from the headroom with vref set (the pair 0.86 V, the sinks 0.15 V, the cascodes 0.52 V), and the small-signal figures are read from the tables there.
- The p-side cascode's drain is the top mirror's gate, one VSG of the mirror under vdd whatever vref is. The tool requires that VDS to keep the cascode's vdsat plus the margin at every corner, and takes the first p-channel flavour of the kit whose diode allows it. pfet_01v8 leaves 0.045 V at ss_cold (1.62 V less its VSG of 1.209 V and the fold's 0.365 V), so the mirror is pfet_01v8_lvt, which leaves 0.506 V there and 0.70 to 1.32 V elsewhere.
- The supply rejection is set by that cascode (Supply and common-mode rejection, below), so the tool then sizes the chosen candidate again with each longer cascode length of the kit and keeps the shortest whose predicted rejection, (C1/C_T) gm r_down with r_down read at the diode's VDS, meets the psrr row at every corner, or else the one with the best worst corner. The kit's nfet_01v8 has nearly the same output conductance at 1 and 2 um (gm/gds of 126 and 127 at tt and 0.4 V) and a third less at 4 um (211). 8 um would need diodes of 24 um for the cascode gate and the replica, past the models' longest bin of 20.2 um, so 4 um is kept with a prediction of 78.9 dB at ff_hot. The prediction reads 2.8 to 6.1 dB under the bench on the schematic (84.1 dB at ff_hot there). Part of that is the sink's output conductance, which the tables give between their VDS points of 0.1 and 0.2 V: degenerated, 2.6e-7 S at tt against 1.7e-7 S from the operating point of the design before the change, 1.3 dB of the rejection. The rest we have not traced.
- The pseudo-resistor chain is sized as a ladder with its junctions (design review B1). Every body sits on vref, so each p+ diffusion of the fgn chain is a junction to vref that shunts the feedback from vout. The tool takes the fewest elements, then the shortest length whose lower corner stays within the stretch row's 20 Hz at every corner and whose DC feedback fraction beta stays at least 0.01. One element of 0.42/0.35 um is kept: 0.42/0.3 um gives 51.9 Hz at ff_hot. Beta runs from 0.012 (sf) to 0.90 (fs), 0.35 at tt, so the OTA's offset reaches vout at most 80 times at sf. Two elements would keep each device within 2.5 thermal voltages at full swing, but their extra junctions lower beta further.
- The reset switch is the kit's narrowest pfet_01v8 at the longest length whose settling time constant fits 20 times in the 1 ms reset pulse at every corner and whose step at vout stays within 0.2 of the recovery limit. Longer switches settle too slowly at ss_cold or tt, so l = 0.15 um is kept. sizing.txt lists each length tried with its reason.
- The unit capacitor follows each corner's cap setting (115.5 fF low, 132.8 fF nominal, 151.6 fF high, from the kit's model), and the degeneration resistor its res setting and temperature.

With these sizes the window is 0.750 V (ss_hot, the output's low end) to 0.956 V (ss_cold, the tail), and vref is 0.85 V. Each device's share of the noise, the predicted figures at every corner and the headroom at each corner are in sizing.txt.

The area estimate takes each cell's outline as the layout draws it, with every device of the netlist, CL over the resistors counted once and 25% for the channels between the cells (design note "Cells of the SKY130 bandpass amplifier", Area estimate against the drawn cells). It gives 68,777 um2 against 72,000 um2, which is 90% of the limit. The top cell is drawn at 72,148 um2 (signoff's bpamp.area_um2 on bcbc345), 4.9% above the estimate, because the lower row is now the wider and leaves more channel than the estimate's 25% (design note "Cells of the SKY130 bandpass amplifier", Top cell), so the area row passes with 10% to spare.

The fault pair_quartered (pair 100 um by 0.5 um) is predicted at 4.08 to 5.06 uV, and at ff_hot its bias lies below the tables' first gate voltage, so it is printed as outside. The noise bench on the netlist with the pair quartered reads 5.95 uV at tt (tests/size.test, run on 1433e90), 29% above the prediction of 4.60 uV. The prediction reads low for the unfaulted design too (3.87 against 4.16 uV at tt), as it leaves out the cascodes, the tail and the bias.

## Reset

While reset is high the inverter pulls resetb to vss and both switches conduct at VSG = vref. The switch on fgp holds it at vref, and the one on fgn closes the OTA as a follower, so fgn settles to vref plus the OTA's offset and vout to vref. The settling time constant is 1.8 us at tt and 20 us at ss_cold, the slowest (sizing.txt), within 1/20 of the 1 ms pulse. When reset falls, each switch leaves the drain's share of its channel charge and its overlap coupling on its floating node, 0.119 fC at tt. One switch alone would move vout by 0.90 mV at tt, but the two steps cancel, and vout lands within 0.19 mV of vref at every corner.

The predicted step of fgp is 7.58 uV at tt, against 8.3 uV in the recovery bench on the schematic (`signoff sim ... recovery --schematic` on ac0d6d8), and 4.11 to 11.91 uV over the corners against 4.5 to 13.2 uV, so the prediction reads 9% to 11% low at each corner. tests/size.test holds the tt figure within 0.75 to 1.4 times the simulated one.

Under a sustained tone at the output the fgn chain rectifies: its body sits at vref while the inner node follows vout, so it conducts more on one half of the tone than on the other, and vout's mean falls by 115 to 192 mV at 0.5 Vpp on the schematic (design note "SKY130 amplifier: the feedback element's junctions"). The THD row's figures are those of a tone's first eight periods from the operating point, the state that a reset leaves (Benches). Under a sustained tone THD rises as vout's mean falls: on the extraction of 39c3a77 (capacitance only, each run until vout's mean moved by less than 0.4 mV/s), at ss and 1.98 V between the corner temperatures the settled THD exceeds 1%, as it does on the schematic in some mismatch samples at ss_hot. Both stay listed as arbuno:found:sustained_tone.

Without a reset the output recovers from an overload only as fast as the pseudo-resistors let the floating node's charge go. While the output clips, the input step of 0.18 V moves fgn by about 0.16 V through C1/C_T. The overload bench shows almost no recovery within 1 s at five corners, which we read as the chain carrying little more than its saturation current with that much across it. The run ends at 1 s, so the time to recover is not measured. The overload bench reads, for the datasheet, on the schematic (`make overload`, the same decks as ac0d6d8):

| Output offset after an overload, no reset | tt | ss_hot | ss_cold | ff_cold | ff_hot | sf | fs |
|---|---|---|---|---|---|---|---|
| 10 ms after, mV | 555 | 570 | 275 | 330 | 591 | 44 | 718 |
| 1 s after, mV | 552 | 387 | 275 | 330 | 0.054 | 44 | 717 |

## Supply and common-mode rejection

The stretch rows ask for 80 dB of psrr and of cmrr at 1 kHz, the differential gain over the gain from vdd or from both inputs together. Before this change (97e587b) psrr was 66.6 to 79.2 dB on the schematic and 64.8 to 77.2 dB extracted, and cmrr 89.6 to 93.1 dB on the schematic but 66.6 to 68.8 dB extracted.

### Where vdd reaches vout

studies/supply (`make -C studies/supply`, table in studies/supply/supply.txt) runs the amplifier's schematic at every corner with vdd split into three sources, each driving one group of the devices that take vdd, and the AC volt on one group at a time. The top group is the top mirror, its cascodes and the resistor chain of their gate (XMIRP, XMIRN, XMCASP, XMCASN, XPCD, XRPC1), the bias group the tail and the three pbias sources (XTAIL, XPB, XREPF, XNCF), and the reset group the reset inverter. The split refuses a device on vdd that no group names, and the three groups add up to the whole supply within 0.1% at every corner. The groups keep each device with its gate's reference, since driving one source terminal alone would change a VGS that vdd in common never changes.

| Design | Corner | top, V/V | bias, V/V | reset, V/V | psrr, dB | path through the p-side cascode, V/V | hand estimate, V/V | p-side cascode VDS, V |
|---|---|---|---|---|---|---|---|---|
| before | tt | 0.0112 | 6.5e-5 | 6.4e-7 | 79.05 | 0.0108 | 0.0127 | 0.391 |
| before | ss_cold | 0.0477 | 5.2e-4 | 5.8e-7 | 66.61 | 0.0474 | 0.0549 | 0.085 |
| after | tt | 0.00533 | 1.6e-4 | 6.3e-7 | 85.67 | 0.00503 | 0.00580 | 0.920 |
| after | ss_cold | 0.00549 | 1.5e-4 | 5.7e-7 | 85.04 | 0.00525 | 0.00605 | 0.532 |
| after | ff_hot, the worst | 0.00667 | 4.6e-4 | 7.3e-7 | 84.09 | 0.00618 | 0.00699 | 1.299 |

The top group carries vdd to vout at every corner, before and after. The bias group stays 105 dB or more under the differential gain, and the reset inverter 160 dB.

Inside the top group the mirror's diode holds the mirror node one VSG under vdd, and that node is the drain of the p-side cascode XCASP. A volt on vdd therefore drives 1/r_down into the p branch, the mirror hands it to vout, and the loop refers it to the input through the pair's gm and lifts it by C_T/C_2: vout/vdd = (C_T/C_2)/(gm r_down). A second run holds XCASP's drain at its DC level, with a copy of its current drawn from the mirror node, and the top group then gives 2.5e-4 to 5.4e-4 V/V, so 92% to 99% of it is this path. By hand at ss_cold before the change, from the run's operating point: XCASP at VDS 0.085 V has gm 9.11 uS and gds 0.354 uS; below it the pair's drain (0.384 uS) and the sink (0.568 uS divided by 1 + gm R with R = 96.2 kOhm, 0.100 uS) give 2.06 MOhm, so r_down = (1 + 9.47 uS x 2.06 MOhm)/0.354 uS = 58.0 MOhm. With C_T/C_2 = (105 x 151.6 fF + 1.553 pF)/151.6 fF = 115.2 and the pair's gm of 36.2 uS, vout/vdd = 115.2/(36.2 uS x 58.0 MOhm) = 0.0549, against 0.0474 measured. The estimate reads 13% to 18% high at every corner of both designs (the study prints each).

At ss_cold the pfet_01v8 mirror's VSG is 1.21 V at 1.62 V, so the mirror node sits at 0.41 V, 0.085 V above the folding node, and XCASP is out of saturation. Its output resistance falls to a fifth of that at tt (58.0 against 268 MOhm by the same hand calculation) and psrr to 66.6 dB. Elsewhere the same path with XCASP saturated holds psrr at 77 to 79 dB, because at 1 um and 2 um the kit's nfet_01v8 gives a gm/gds of only about 130 at 0.3 uA.

The change starts where the path does, at the top mirror and the cascode under its diode (Sizing, above). The mirror is now pfet_01v8_lvt, whose diode leaves XCASP 0.53 V at ss_cold, and the tool now checks that room at every corner for any kit. The n-cascodes are 4 um long, which raises their gm/gds in the tables from 126 to 211 at tt. The cascode-gate diode and the replica's cascode follow at 12 um. Every row keeps its margin (Every row at every corner, below).

### Common-mode rejection

On the schematic cmrr is 89.5 to 92.8 dB after the change and was 89.6 to 93.1 dB before. On the extraction it fell to 67 dB because the two floating nodes saw different wiring in the input pair's cell: fgn coupled 10 fF more than fgp to tail, which follows the common mode. The pair's rows now alternate the order of the two devices' tracks, the top row gets the tap strip and the shielding source track that every other row sees, and the differences of every net add up to 0.375 fF, against the 0.43 fF that the row leaves the layout (design note "Cells of the SKY130 bandpass amplifier", Floating nodes' coupling). `make couplings` holds that sum in CI.

## Results on the extracted block

The top cell bpamp is drawn (design note "Cells of the SKY130 bandpass amplifier", Top cell), and signoff extracts it with resistance and capacitance: 12,667 resistors and 1,184 coupling capacitors beside the 351 MIM units and the transistors.

### The floating nodes on the extraction

The extraction splits fgp and fgn into about 176 pieces each, joined by resistors down to 0.18 ohm (5.5 S), while the only DC path from either net to the rest of the block is its pseudo-resistor, about 1e-15 S at tt. In double precision 5.5 + 1e-15 is 5.5, so the matrix that ngspice factors has no reliable pivot for the floating nets, and the operating point places them wherever the rounding falls. The fg_offset row reads 0.50 to 96 mV where the schematic reads at most 0.09 mV, and at the cold corners no operating point converges except by ngspice's transient fallback, which leaves the OTA's branches far off (a supply current of -25 to 26 uA, a gain down to -57 dB). signoff's extraction also names the nodes differently on each run, so the factor order and the rounding change, and which rows fail changes with them. These runs judged the rows on signoff's own extraction, before the configuration took the merged netlist below:

| Run of signoff run signoff/bpamp_sky130.toml (KLU) | Failing rows |
|---|---|
| whole run, layout of 2a9576f, decks of fdc9c8d (stopped in the recovery bench) | gain at ss_cold, ff_cold and sf (38.76 dB), 2 of the 30 mismatch samples (-43.5 and -41.9 dB), f_high, noise, current and thd at the cold corners, fg_offset (79 mV at tt) |
| whole run, ac0d6d8 | gain at ss_cold (-51.2 dB) and sf (37.07 dB), f_high at ss_cold, noise, current and thd at the cold corners, fg_offset (96 mV at sf); the 30 samples pass (40.096 to 40.137 dB) |
| spec only (--only spec), ac0d6d8 | gain at three corners (-56.9 dB at ss_cold), f_high at ss_cold (no corner found), noise and thd at three corners, current at ff_cold (25.5 uA), fg_offset (91.3 mV at sf); the 30 samples pass |
| spec only, ac0d6d8, a second copy | the same figures as the run of fdc9c8d, the two samples included |
| whole run in the clean-clone CI run of 976d2be | gain at ff_cold (-41.3 dB) and one more corner, f_high at ff_cold (1.7 Hz), noise at three corners (5.9e9 uV at ss_cold), current at ff_cold (25.8 uA), thd at two corners, 2 of the 30 samples (-41.5 dB), fg_offset (86.9 mV at sf) |

The decks take ngspice's KLU solver, which finds the extracted block's operating point about four times as fast as the default Sparse solver. The failures do not come from KLU: the same extraction with its floating nets merged passes every row under KLU.

This is a limit of double precision against a design whose floating nets hang on femtosiemens, not a fault of the block. So signoff judges the rows on our own extraction, through the `extracted` key of the bpamp cell in signoff/bpamp_sky130.toml, which signoff documents for a project's own extraction: it matches that netlist against the schematic and requires it to hold at least half of the capacitance of Magic's extraction. `make merged-netlist`, which `make` and `make test` run before `signoff run`, writes it in two steps. `signoff extract signoff/bpamp_sky130.toml bpamp -D merged=` empties the key for this one command, so that signoff writes Magic's rc extraction of bpamp instead of copying the merged netlist. `arbuno merge` then makes the pieces of fgp, fgn and the two chains' inner nets (prp1m, prn1m) one node each, drops the resistors and capacitors between pieces of one net, and keeps every device and every capacitance to other nets (build/extracted/bpamp_merged.spice).

The merged netlist loses only the floating nets' own resistance: 419 resistors on fgp, from 0.19 ohm (median 3.7 ohm) to 61 kohm where the extraction runs through a terminal of a device, 594 kohm in all; 416 resistors and capacitors go between the pieces of fgn and 5 on each chain's inner net. Where the raw extraction's operating point happened to land within 1 mV of vref, the two agree: at ss_hot (fg_offset 0.94 mV) the gain reads 40.126 dB on both, f_high 5504.9 against 5504.7 Hz and the noise 4.6653 against 4.6646 uV; at ff_hot (0.64 mV) 40.080 dB on both, 6827.2 against 6827.1 Hz and 4.9927 against 4.9920 uV (whole run of ac0d6d8 on signoff's own extraction against `signoff run --only spec` of ac0d6d8 on the merged netlist). So the resistance that the merge drops moves no figure by more than 0.02%.

### Every row at every corner

After the change of the top mirror, the cascodes and the pair's tracks. Extracted: the whole run of signoff/bpamp_sky130.toml (`make signoff`) on bcbc345, on the merged netlist; it passed all 11 rows and met the three stretch rows. Schematic: `signoff sim signoff/bpamp_sky130.toml BENCH --corner CORNER --schematic --samples 0` on bcbc345 for each bench and corner. Each cell gives the extracted figure, then the schematic's.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | sf | fs |
|---|---|---|---|---|---|---|---|---|
| gain, dB | 39 to 41 | 40.006 / 40.047 | 40.000 / 40.038 | 40.000 / 40.038 | 39.980 / 40.028 | 39.983 / 40.029 | 39.994 / 40.038 | 40.012 / 40.050 |
| f_high, Hz | at least 5000 | 6648 / 7260 | 5466 / 5925 | 6332 / 6866 | 8066 / 8870 | 6822 / 7518 | 6767 / 7454 | 6537 / 7075 |
| noise, uV | at most 6 | 4.11 / 4.05 | 4.57 / 4.49 | 3.49 / 3.43 | 3.70 / 3.65 | 4.87 / 4.80 | 4.08 / 3.97 | 4.15 / 4.13 |
| current, uA | at most 5 | 4.54 / 4.54 | 4.52 / 4.52 | 4.40 / 4.41 | 4.56 / 4.56 | 4.63 / 4.63 | 4.54 / 4.53 | 4.55 / 4.56 |
| thd, % (a tone's first eight periods from the operating point) | at most 1 | 0.019 / 0.016 | 0.135 / 0.133 | 0.016 / 0.014 | 0.015 / 0.013 | 0.466 / 0.487 | 0.019 / 0.016 | 0.066 / 0.067 |
| recovery after power-up, mV | at most 25 | 0.046 / 0.036 | 0.097 / 0.010 | 0.048 / 0.013 | 0.028 / 0.000 | 0.195 / 0.197 | 0.025 / 0.025 | 0.036 / 0.085 |
| recovery after an overload, mV | at most 25 | 0.025 / 0.008 | 0.017 / 0.001 | 0.001 / 0.004 | 0.006 / 0.129 | 0.061 / 0.027 | 0.011 / 0.017 | 0.120 / 0.052 |
| fg_offset, mV | at most 5 (tt and hot) | 0.016 / 0.022 | 0.011 / 0.011 |  |  | 0.047 / 0.047 | 0.015 / 0.018 | 0.026 / 0.027 |
| area, um2 | at most 80,000 | 72,148 | | | | | | |
| f_low, Hz (stretch) | at most 20 | 0.027 / 0.0286 | 1.09 / 1.15 | 0.0994 / 0.105 | 0.128 / 0.137 | 9.76 / 10.4 | 0.000518 / 0.000543 | 0.476 / 0.504 |
| psrr, dB (stretch) | at least 80 | 84.1 / 85.7 | 84.2 / 85.7 | 83.6 / 85.0 | 83.4 / 84.9 | 82.7 / 84.1 | 84.0 / 85.8 | 84.2 / 85.5 |
| cmrr, dB (stretch) | at least 80 | 89.9 / 91.2 | 88.3 / 89.5 | 90.0 / 91.2 | 91.4 / 92.8 | 89.9 / 91.5 | 90.1 / 91.5 | 89.8 / 90.9 |

The gain over 30 mismatch samples at tt is 39.981 to 40.017 dB extracted (sigma 0.0074 dB). Over 200 samples at tt the crossing study reads 39.979 to 40.023 dB (sigma 0.0067 dB), and every binding row of its four benches (ac, noise, op and recovery) holds at all 405 crossings of process, supply, temperature, res and cap; it does not run the THD bench. Mismatch takes the supply current over its row in 3 of the 200 samples and, at sf, the output up to 0.56 V from vref (design note "SKY130 amplifier: crossings and mismatch on the extraction", runs of a2390c5 and tables of eed5729). The area is signoff's bpamp.area_um2 in the same run, against the tool's estimate of 68,777 um2.

Before the change, on 97e587b. Extracted: the whole run of signoff/bpamp_sky130.toml in the clean-clone CI run of 8e87c85, on the merged netlist. Schematic: `signoff sim signoff/bpamp_sky130_fg.toml BENCH --corner CORNER --schematic --samples 0` on ac0d6d8 for each bench and corner (the configuration of that commit, which judged the same rows and benches). The sizes, netlist and decks of 8e87c85 are those of ac0d6d8 but for the op deck's second try, which does not run at a DC point that drives no current into the inputs, and 97e587b changed none of them.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | sf | fs |
|---|---|---|---|---|---|---|---|---|
| gain, dB | 39 to 41 | 40.131 / 40.181 | 40.126 / 40.172 | 40.133 / 40.178 | 40.103 / 40.160 | 40.080 / 40.136 | 40.119 / 40.173 | 40.137 / 40.181 |
| f_high, Hz | at least 5000 | 6704 / 7308 | 5505 / 5958 | 6392 / 6922 | 8149 / 8945 | 6827 / 7509 | 6828 / 7508 | 6587 / 7116 |
| noise, uV | at most 6 | 4.23 / 4.16 | 4.66 / 4.58 | 3.63 / 3.56 | 3.85 / 3.79 | 4.99 / 4.91 | 4.19 / 4.06 | 4.28 / 4.27 |
| current, uA | at most 5 | 4.54 / 4.54 | 4.51 / 4.52 | 4.40 / 4.41 | 4.56 / 4.55 | 4.62 / 4.62 | 4.54 / 4.53 | 4.54 / 4.55 |
| thd, % | at most 1 | 0.042 / 0.037 | 0.123 / 0.123 | 0.034 / 0.030 | 0.038 / 0.033 | 0.457 / 0.480 | 0.042 / 0.036 | 0.070 / 0.070 |
| recovery after power-up, mV | at most 25 | 0.253 / 0.011 | 0.189 / 0.055 | 0.081 / 0.359 | 0.145 / 0.030 | 0.103 / 0.246 | 0.007 / 0.109 | 0.029 / 0.014 |
| recovery after an overload, mV | at most 25 | 0.046 / 0.009 | 0.007 / 0.026 | 0.030 / 0.047 | 0.042 / 0.041 | 0.171 / 0.004 | 0.023 / 0.015 | 0.115 / 0.075 |
| fg_offset, mV | at most 5 (tt and hot) | 0.009 / 0.012 | 0.024 / 0.023 | | | 0.016 / 0.016 | 0.014 / 0.010 | 0.009 / 0.010 |
| area, um2 | at most 80,000 | 68,720 | | | | | | |
| f_low, Hz (stretch) | at most 20 | 0.0269 / 0.028 | 1.08 / 1.13 | 0.0991 / 0.104 | 0.128 / 0.137 | 9.66 / 10.3 | 4.8e-4 / 5.1e-4 | 0.473 / 0.50 |
| psrr, dB (stretch) | at least 80 | 77.0 / 79.1 | 75.3 / 77.2 | 64.8 / 66.6 | 76.9 / 79.1 | 75.8 / 77.4 | 76.7 / 79.2 | 77.2 / 78.9 |
| cmrr, dB (stretch) | at least 80 | 67.7 / 91.3 | 68.8 / 89.6 | 68.7 / 91.5 | 66.6 / 93.1 | 66.6 / 91.4 | 67.7 / 91.7 | 67.7 / 91.1 |
| Net | Wiring capacitance, fF | Largest parts, fF |
|---|---|---|
| fgp | 1,062 | vinp 751.4, vss 118.2, tail 87.1, foldp 46.9, fgn 36.9, foldn 13.4, vref 8.0 |
| fgn | 1,066 | vinn 751.4, vss 119.6, tail 97.1, foldn 46.9, fgp 36.9, vout 7.8, foldp 5.8 |
| vout | 435 | vss 393.1, fgn 7.8, vinn 7.1 |

Before the change the gain over 30 mismatch samples at tt was 40.099 to 40.145 dB extracted (sigma 0.0106 dB) against 40.146 to 40.194 dB on the schematic (sigma 0.0123 dB, `signoff sim ... ac --corner tt --schematic` on ac0d6d8).

Every binding row holds on the extracted block with margin, before and after. The change moves the binding rows as follows, each by its worst corner on the extraction:

| Row | Before | After | Margin |
|---|---|---|---|
| gain | 40.137 dB at fs (0.863 dB to 41) | 39.980 dB at ff_cold (0.980 dB to 39) | larger |
| f_high | 5505 Hz at ss_hot | 5466 Hz at ss_hot | 0.8 points smaller (9.3% over the row) |
| noise | 4.99 uV at ff_hot | 4.87 uV at ff_hot | larger |
| current | 4.62 uA at ff_hot | 4.63 uA at ff_hot | 0.01 uA smaller |
| thd | 0.457% at ff_hot | 0.466% at ff_hot | 0.009 points smaller |
| recovery after power-up | 0.253 mV at tt | 0.195 mV at ff_hot | larger |
| recovery after an overload | 0.171 mV at ff_hot | 0.120 mV at fs | larger |
| fg_offset | 0.024 mV at ss_hot | 0.047 mV at ff_hot | 0.023 mV smaller of 5 mV |
| area | 68,720 um2 | 72,148 um2 | 3,428 um2 smaller (9.8% under the row) |

So four binding rows lose a little margin. CL grew from 45 to 46 units, because the tool keeps the most units that hold its predicted upper corner 20% over the row, and the wiring then takes f_high 7.7% under the schematic at ss_hot. The area grew with the 4 um cascodes and their 12 um diodes in the OTA, four more units in the top cascode's chain for the lvt mirror's larger vdsat, and the pair's taller cell (design note "Cells of the SKY130 bandpass amplifier", Top cell). The current, thd and fg_offset moved by amounts that we have not traced further.

The upper corner falls 7.6% to 9.3% from the schematic to the extraction at every corner, from the capacitance that the wiring adds to vout and to the floating nodes. The noise rises by at most 2.8%. The recovery figures move by tenths of a millivolt against a limit of 25 mV: they are the difference of two switches' charge steps, so the wiring of resetb, 0.038 fF to fgp and 0.041 fF to fgn, moves them (in the run of 8e87c85 the step of fgp read 12.7 uV extracted against 8.3 uV on the schematic).

psrr and cmrr are met at every corner on the extraction: psrr 82.7 to 84.2 dB, worst at ff_hot, and cmrr 88.3 to 91.4 dB, worst at ss_hot (Supply and common-mode rejection, above). The extraction takes 1.3 to 1.7 dB of psrr and 1.2 to 1.7 dB of cmrr from the schematic's figures. signoff/pending no longer lists either row, and `arbuno stretch`, which `make` runs after `signoff run`, would fail if a missed stretch row of a later report were not listed.

The lower corner follows the ladder's prediction (10.5 Hz at ff_hot, 0.0287 Hz at tt and 5.2e-4 Hz at sf predicted). At the cold corners it is set by the benches' stand-in conductance of 1e-13 S (design review B2), not by the chain. We take the THD at ff_hot, 0.47%, to come from the chain, whose current at 1 kHz is 1% of C2's there and strongly nonlinear with 0.25 V across one element. At every other corner f_low is at least 9 times lower and the THD at most 0.135%. The fg_offset row leaves out the cold corners, where the floating nodes would take days to reach a DC level and the recovery rows judge the reset instead.

### Wiring capacitance and the gain ratio

From signoff's extraction of the layout of bcbc345 (`make merged-netlist`), summing the coupling capacitors by net:

| Net | Wiring capacitance, fF | Largest parts, fF |
|---|---|---|
| fgp | 1,045 | vinp 737.3, vss 113.7, tail 92.9, foldp 46.9, fgn 36.9, foldn 9.6, vref 8.0 |
| fgn | 1,045 | vinn 737.3, vss 113.7, tail 92.8, foldn 46.9, fgp 36.9, foldp 9.6, vout 7.8 |
| vout | 447 | vss 403.9, vinn 8.5, fgn 7.8 |

The 737.3 fF between each floating node and its input is the metal4 of the top plates over the metal3 bottom plates around the 101 units of C1, 7.3 fF a unit. vout's 404 fF to vss is CL's top plate over its vss sheet.

The sized ratio C1/C2 is 101 units to 1. On the n side, C1 gains the 737.3 fF of fgn to vinn and C2 the 7.8 fF of fgn to vout. With the unit of 132.8 fF at the nominal cap corner (sizing.txt):

    C1 = 101 x 132.8 + 737.3 = 14,150 fF
    C2 = 132.8 + 7.8 = 140.6 fF
    C1 / C2 = 100.6, against 101 sized: 20 log10(100.6 / 101) = -0.033 dB

The p side gives the same: 737.3 fF to vinp and 8.0 fF from fgp to vref. The bench's gain at tt falls by 0.041 dB from the schematic to the merged extraction (40.047 to 40.006 dB). The ratio accounts for 0.033 dB of it; we take the other 0.008 dB to be the loop gain, lowered by the 1.05 pF that the wiring adds to each floating node, and have not computed it.

### Faults on the extracted block

signoff plants the specification's four faults in a copy, writes the netlist, the cells, the layout and the merged netlist again (`make rebuild merged-netlist`, or for kappa_dropped the tool's patch alone), and judges the row that each must fail. In the whole run of bcbc345 (`make signoff`):

- c2_doubled: the gain reads 34.009 to 34.025 dB at the seven corners, so spec:gain catches it.
- pair_quartered: the noise reads 5.24 to 6.70 uV and misses the row's 6 uV at ss_hot (6.44 uV), ff_hot (6.70 uV) and fs (6.10 uV), so spec:noise catches it. At tt it reads 5.87 uV, under the row, where before the change it read 6.01 uV.
- kappa_dropped: the tool's prediction of tau_h loses kappa, and `arbuno check designs/bpamp_sky130` on a patched copy of bcbc345 misses tau_h at every corner (-44.3% to -58.3%, -49.3% at tt, against the 25% limit), as the fault requires (design note "Predictions against ngspice").
- tail_doubled: not caught, as design review R4 expects. The supply current reads 4.47 to 4.72 uA (4.62 uA at tt) with the fault against 4.40 to 4.63 uA (4.54 uA at tt) without it, within the current row's 5 uA. Every microampere from vdd returns through the sinks (20 units of ibias each) and the bias branches, so the doubled tail can only take the top mirror's 0.3 uA a side: the output branches starve, and the block stops amplifying. In `signoff run --only spec` of a copy of bcbc345's design with the patch applied and built (`make rebuild merged-netlist`), the fault fails gain (-58.5 to -51.1 dB), f_high (no corner found), noise, thd, gain_mismatch, both recovery rows, fg_offset and, with 34 more tail fingers drawn, area (89,121 um2). It stays open as bpamp_sky130:faults:tail_doubled in signoff/pending, which holds the run at SIGNOFF OPEN.

On one extraction of the faulted block, in an earlier whole run of the same design, the op bench at ss_cold fell to ngspice's transient fallback after gmin and source stepping failed. That point drove about 30 uA into each input, and the supply current read -8.5 uA, so signoff counted the fault as caught by a point that was no DC solution. With Newton's limit at 1000 instead of 100 the same netlist reached 4.47 uA, as on the schematic. The op deck now refuses a point that drives more than 1 nA into the inputs, and solves once more with that limit before it does (Benches). The ac, noise, thd, psrr and cmrr decks have no such guard.

## Benches

The benches are plain ngspice decks written by arbuno/bench.tcl beside the netlist. Each includes bpamp.spice, feeds the block from {vdd} with the reference current hung from vdd, holds reset low unless it drives it, and prints its figures as "name = number".

| Bench | Figures | Method |
|---|---|---|
| ac | gain_db, f_high_hz, f_low_hz | .ac from 1 nHz to 10 MHz at 50 points a decade, gain at the peak of v(vout), corners at 3 dB below it searched on each side of the peak |
| noise | vin_uvrms | .noise at 100 points a decade, inoise_total from 10 Hz to 10 kHz |
| op | idd_ua, fg_offset_mv | current from vdd, the reference included, and the larger of \|v(fgp) - vref\| and \|v(fgn) - vref\|; a point that drives more than 1 nA into vinp and vinn together is solved again with Newton's limit at 1000 iterations, and refused with an error if it still does |
| thd | thd_pct | gain at 1 kHz first, the input set for 0.5 Vpp out, then 4 periods to settle and 4 whole periods analysed at 512 points a period, harmonics 2 to 9 by correlation |
| psrr, cmrr | psrr_db, cmrr_db | two .ac runs at 1 kHz, the signal on the inputs and then on vdd or on both inputs |
| recovery | powerup_mv, overload_mv, inject_fgp_uv | one transient from uncharged capacitors (uic), with the reset pulse and the wait of the specification's recovery_mv (pulse_ms, after_ms): vdd and ibias ramp in 10 us with reset high for 1 ms, then an input step of vdd/10 for 1 ms and a reset pulse of 1 ms, each figure \|v(vout) - vref\| 1 ms after reset falls; time steps of at most 10 us, and the run stops one step after the last figure |
| overload | late_10ms_mv, late_1s_mv | for the datasheet, run on the schematic only (`make overload`): the same power-up and reset, the same overload with no reset after it, vout read 10 ms and 1 s after it ends; no row uses it, so signoff run leaves it out |
| check | gain_db, f_high_hz, vout_band_uv, vout_whole_uv, branch_p_ua, branch_n_ua | for `arbuno check`, with the current of each n-cascode |

The op bench probes fgp and fgn as nets of the block, so it runs on the extracted netlist once both are labelled in the layout. The branch currents name devices of the schematic, so only the check deck, which runs on the schematic, prints them.

ngspice puts gmin across every junction, 1 pS unless set, which outweighs the chain. Every deck runs its analyses at gmin 1e-22 S above 0 C. Below 0 C the chain's nodes conduct 1e-19 to 1e-17 S, and no operating point at that gmin converges (design review B2). There every deck but the recovery deck runs at 1e-14 S, and two bench conductances of 1e-13 S, fgp to vref and fgn to vout, stand in for the state that the reset leaves. A bench node reads the temperature (a B source on temper), and the control part sets gmin before each analysis and again after every reset, because ngspice's reset restores the deck's own options. The recovery deck solves no operating point and runs at 1e-22 S at every temperature.

tests/benches.test runs each deck on a stand-in with a known answer (tests/cases/bench_cal_*.spice): a divider with an RC on each side (-20.004 dB, 10.014 Hz and 19,973 Hz against -20 dB, 10 Hz and 20 kHz), a 1 MOhm resistor against 4kTR (12.868 uV), a resistor for the current, second harmonics of 0.5% and 2% (0.50005% and 2.0002%), known couplings of 60 dB and 80 dB, floating nodes at known offsets in both orders and below vref, a floating node that only the cold aid holds, a reset switch with an RC whose overload figure lands 0.27 mV above and 0.33 mV below the recovery limit, and DC paths that drive 1.05 nA out of vinp or into vinn (refused after the second try) and 0.95 nA (read after one). It also checks the gmin lines of every deck, with eight planted faults.
