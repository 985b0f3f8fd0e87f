# Sizing tool: specification, kits, gm/ID tables and closed forms

The core of Arbuno reads one specification file, describes each kit, builds gm/ID tables from ngspice and evaluates the closed forms of "An Autozeroing Floating-Gate Bandpass Filter" in their general form. The sizer and the netlist writer are built on it. Everything runs from `bin/arbuno`:

    bin/arbuno validate specs/bpamp.spec --kit sky130
    bin/arbuno tables --kit sky130
    bin/arbuno predict tests/cases/bpamp_sky130_sizes.tcl

## Specification file

specs/bpamp.spec holds the amplifier's targets independently of the kit, with the numbers of the locked limits. The tool adds its own margin when it sizes, and the file keeps min and max as the specification gives them.

| Key | Subkeys | Value in specs/bpamp.spec |
|---|---|---|
| block, topology | | bpamp, capfb_bandpass |
| kits | | sky130 sg13g2 |
| gain_db | min, max | 39, 41 |
| f_high_hz | min | 5000 |
| noise_uvrms | max, from_hz, to_hz | 6, 10, 10000 |
| supply_ua | max | 5 |
| thd_pct | max, vout_pp, f_hz | 1, 0.5, 1000 |
| area_um2 | max | 80000 |
| recovery_mv | max, pulse_ms, after_ms | 25, 1, 1 |
| fg_offset_mv | max | 5 |
| f_low_hz | max, stretch | 20, 1 |
| psrr_db, cmrr_db | min, f_hz, stretch | 80, 1000, 1 |
| ibias_ua | | 0.1 |

The file is read as key and value pairs and never evaluated. Every key at every level is checked before it is stored, so a repeated key is caught rather than overwritten. Numbers must be plain finite decimals, which refuses NaN, Inf, hexadecimal and overflowing text such as 1e999. The reader also refuses an unknown or missing key, min above max, from_hz at or above to_hz, a stretch flag other than 0 or 1, a frequency, current, area, THD or swing at or below zero, and a kit that does not exist or is not listed. It stops with the file name, the key and the reason and writes nothing. The sizes reader and the kit reader share the same pair checker (arbuno/pairs.tcl). Each refused input is a file in tests/cases/ (spec_*.spec), and tests/spec.test checks each message in full.

## Kits

A kit file in kits/ names the PDK, the model library and its process sections, the device flavours with the finger width and count that the layout draws, the table grid, the names that ngspice gives each device's operating-point parameters and noise generators, the pseudo-resistor sizes to table, and the unit capacitor. The corners are not repeated there. Each kit reads them from the locked limits (signoff/bpamp_sky130.limits.toml and signoff/bpamp_sg13g2.limits.toml), so the tables and the predictions always run at the process, supply and temperature that signoff uses. The SKY130 kit also lists the combined library's files for one corner (corner_files), with the process, res and cap settings filled in from the corner, which `arbuno check` includes to simulate the res and cap corners that the library's .lib sections do not pair. The library's paired rescap files exist only for low and high in any pairing and for typical with typical, so a corner that crosses nom with low or high (as the crossing study does) takes the typical pair, whose parameters none of the block's devices reads. Given a seed, the same files come with the mismatch switch on and ngspice seeded, one sample a seed, which draws the samples of signoff's mismatch rows for the same seeds (design note "SKY130 amplifier: crossings and mismatch on the extraction").

| Kit | Devices, finger width x fingers | Lengths (um) | VDS (V) | VGS (V) |
|---|---|---|---|---|
| sky130 | nfet_01v8 and pfet_01v8, 10 um x 8; pfet_01v8_lvt, 10 um x 80 | 0.5, 1, 2, 4, 8 | 0.1, 0.2, 0.4, 0.9 | 0.1 to 1.8 in 20 mV |
| sg13g2 | sg13_lv_nmos, 10 um x 8; sg13_lv_pmos, 10 um x 80 | 0.5, 1, 2, 4, 8 | 0.1, 0.2, 0.3, 0.6 | 0 to 1.2 in 20 mV |

A corner's supply sets no bias in a table of single devices, and the grid reaches the nominal supply in VGS. The header of each table names the corner's process, temperature and supply. SKY130 instances carry the drain and source areas and perimeters of their fingers (0.29 um of diffusion beside each finger), because the models otherwise give a fixed junction leakage that dominates at low current. The SG13G2 models compute them from w, l and ng.

## gm/ID tables

`arbuno tables --kit KIT` writes tables/KIT/CORNER.csv, CORNER_pseudo.csv and, where the kit has a reset switch, CORNER_switch.csv. Each corner is one ngspice run in its own folder under build/runs/tables/, with one thread, and the runs go in parallel up to the core count. Every device, length and VDS of the grid is one instance on its own drain source, and the gate voltage steps through the grid. At each step an operating point gives the currents, conductances, capacitance and voltages, and one noise analysis at 1 Hz gives every noise generator of every device at once. A chain of current-controlled sources sums the drain currents into the noise output, so each device's own generators appear in the output with unit gain.

| Column | Unit | Source |
|---|---|---|
| device, l, vds, vgs | -, um, V, V | grid; voltages are magnitudes, also for p devices |
| id_w | A/um | drain current over total width |
| gm_id, gds_id | 1/V | gm and gds over the drain current |
| cgg_w | F/um | gate capacitance over total width |
| vdsat, vth | V | the model's own values, as magnitudes |
| sth_w | A^2/Hz/um | channel thermal noise (SKY130 generator id, SG13G2 idid and ididedge) |
| sfl_w | A^2/Hz/um | flicker noise at 1 Hz, the device total less every other generator |

The SG13G2 models print two flicker generators under one name, which is why the flicker column is the device total less the rest. A value that ngspice cannot give is written na and never as zero. gm_id and gds_id are na below 1 pA of drain current, where leakage rather than the channel sets them, and sfl_w is na where flicker is below a millionth of the total. The reader refuses to interpolate across an na.

The pseudo-resistor table (CORNER_pseudo.csv) holds, for one diode-connected device (pfet_01v8 or sg13_lv_pmos, 0.42 um wide, lengths 0.3, 0.35, 0.4, 0.5, 1, 2 and 4 um), its channel conductance g_ch_s (gm + gds, gate and drain together against the source, body on the source) and the junction conductance of one of its diffusions g_j_s (gbd), both at zero bias. The amplifier puts every body on vref, so at DC each diffusion is a junction to vref that shunts the chain. At tt the SKY130 0.42/0.35 device reads 6.03e-14 S of channel and 1.57e-14 S of junction. The reader refuses a table in which any row holds a field that is not a positive number.

The switch table (CORNER_switch.csv, SKY130 only) holds the reset switch (pfet_01v8, 0.42 um wide, lengths 0.15, 0.25, 0.5 and 1 um) at zero drain-source voltage with its body on the source, over the gate grid: its conductance g_s (gds), vth, the drain's share of the intrinsic charge qd_c (qd) and the overlap capacitance cov_f (cgdo).

Numbers are written with five significant digits, so the tables come out the same on every run. `make tables-check` builds them again into build/tables and fails on any difference from the committed files. `make test` runs it first. In the clean-clone CI runs of commit 67d0d43 the stage took 71 s on 2 cores and 34 s on 8 cores.

### Reading a table

`::arbuno::tables::lookup` returns every column of one device at one length and VDS, looked up by vgs, by id_w or by gm_id. Currents and noise densities are interpolated in their logarithm and everything else linearly. A lookup by gm_id runs over the rows above the peak of gm/ID, where it falls as vgs rises. VDS between two table values blends the two slices. A length that is not in the table, a value outside it, a non-numeric argument or an na nearby stops the lookup with the device, length, VDS and reason.

tests/tables.test compares one point of each kit with a direct operating point of the same device in ngspice.

| Point | Table | Direct ngspice |
|---|---|---|
| sky130 tt, pfet_01v8_lvt 800/2 (80 fingers), VDS 0.9 V, gm/ID 20 | vgs 0.3475 V, 4.568e-9 A/um | 4.574e-9 A/um, gm/ID 19.993 |
| sg13g2 tt, sg13_lv_pmos 800/2 (80 fingers), VDS 0.6 V, 1.8 uA | vgs 0.2441 V, gm/ID 31.435 | 1.801 uA, gm/ID 31.456 |

The SG13G2 point is the case of design review R12. As 80 fingers of 10 um the device needs 0.244 V, against 0.50 V as one finger of 800 um.

## Closed forms

arbuno/afga.tcl holds the paper's equations with a general C_T, C_o and B, and the additions of the design review. Each procedure takes SI units and refuses a non-finite or out-of-range argument by name.

| Procedure | Form |
|---|---|
| c_total, c_out, b_factor | C_T = C1 + C2 + Cw + Cin, C_o = C2 + CL + Cout, B = 1 - C2^2/(C_T C_o) |
| kappa, tau_h | kappa = (gm/ID) U_T, tau_h = U_T C_T C_o B/(kappa I_D C2) |
| a_h, a_h_printed | C1/(C_T B), and C1/(C_T - C2^2/C_T) as printed in Section 1.2 |
| gain_midband | (C1/C2)/(1 + C_T/(A0 C2)) |
| v_li, v_lo | eq. 10 |
| noise_whole_band | q U_T C_T/(kappa B C2 C_o), eq. 12 |
| dr, dr_printed, dr_derived | V_Lo^2/(2 V_out^2), eq. 13 as printed, V_Lo C_o B^2/(2q) |
| clip_dv_fg, v_li_clip, v_lo_clip | (2 U_T/kappa) atanh(2 I_b/I_tail), and the clip- and swing-limited ranges |
| band_white, band_flicker, band_share, pseudo_noise_band | band integrals with the first-order response, and 2 kT/C2 with its band share |
| f_low, f_max | 1/(2 pi R C2), and I_max/(2 pi C_o A) from Section 3 of "Programmable Low Pass Filter Using the Gated Diode in Breakdown Collapse Regime" |

tests/afga.test derives the three printed forms that differ and prints the difference. These lines come from the test run of this commit, at the plan's first cut (C1 15 pF, C2 0.15 pF, Cw 0.134 pF, Cin 4.1 pF, CL 5 pF, gm/ID 18.5, 27 C).

| Printed form | Printed | Derived |
|---|---|---|
| Eq. 11, coefficient of tau_h for C1 = C2 = CL | 1.5 | 2.000000000 |
| A_h | 0.773880 | 0.774009 (1.7e-4 higher) |
| Eq. 13 | 77.30 dB | 80.50 dB (printed is kappa = 0.4785 times the derived) |

The same run puts the clip of the folded cascode at 15.1 mV on the floating node, which gives V_Li = 19.5 mV against eq. 10's 70 mV. At 0.25 V of swing the clip-limited DR is 51.6 dB, near the 53 dB that design review R7 expects.

## Predictions

`arbuno predict SIZES` evaluates every figure at every corner of the kit from a sizes file. The noise band and the amplitude of the full-power bandwidth come from the specification (specs/bpamp.spec unless `--spec` names another), which must list the sizes' kit. Each device is looked up at its own current and VDS from the sizes, at the table length. The noise in the band is each device's thermal and flicker density referred to the input through the pair's gm and C_T/C1, for both devices of the pair, the sinks and the top mirror, plus the pseudo-resistors' 2 kT/C2 share over the squared gain. The fgn chain is a ladder of 2 n devices of conductance g_ch, with two junctions g_j at each inner node and at fgn (the first device and the reset switch). Its transfer conductance y_t sets f_low = y_t / (2 pi C2), and the DC feedback fraction beta = y_t / (y_in + 2 g_j), with y_in the conductance of fgn into the chain, gives how far fgn follows vout at DC. The OTA's input offset reaches vout times 1 / beta. A sizes file with a degeneration section divides the sinks' own noise by (1 + gm R)^2 and adds the resistor's 4kT/R times (gm R / (1 + gm R))^2, with R at the corner's res setting and temperature. Cascodes and the tail add next to nothing and are left out. The supply rejection psrr_db is (C1/C_T) gm r_down, with the p-side cascode read at the VDS that the top mirror's diode leaves it, vdd less the mirror's VSG and the folding node's level (diode_vds_v). That is the path that carries vdd to vout (design note "Bandpass amplifier on SKY130: sizing and schematic", Supply and common-mode rejection), and the sizer sets the cascode's length by it. The unit capacitor follows the corner's cap setting. Two hand-written sizes files (tests/cases/bpamp_sky130_sizes.tcl and bpamp_sg13g2_sizes.tcl) keep the tests of this command apart from the sizer, and `make test` prints both.

Selected figures for the SKY130 case, from `bin/arbuno predict tests/cases/bpamp_sky130_sizes.tcl` on the tables and kit of commit 07cdbd0, where the unit capacitor follows each corner's cap setting and the pseudo-resistor is one 0.42/0.35 element a side:

| Figure | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| kappa | 0.548 | 0.596 | 0.463 | 0.589 |
| Midband gain (dB) | 39.85 | 39.84 | 39.85 | 39.82 |
| Upper corner (Hz) | 9133 | 7453 | 9011 | 9101 |
| Input-referred noise, 10 Hz to 10 kHz (uVrms) | 7.78 | 8.33 | 6.97 | 9.15 |
| of which the sinks (uVrms) | 7.04 | 7.42 | 6.42 | 7.95 |
| Lower corner (Hz) | 0.029 | 1.15 | 1.3e-6 | 10.5 |
| DC feedback fraction of the fgn chain | 0.35 | 0.065 | 0.47 | 0.30 |
| Clip-limited DR (dB) | 52.3 | 52.6 | 53.4 | 51.1 |

Where the sizes hold a reset section, a second table gives at every corner the switch's on-resistance at VSG = vref, the slowest settling time constant while reset is high (the fgp side's R C_T pole, and on the fgn side the OTA as a follower through the switch), the charge that one switch leaves on its floating node when reset falls (the drain's share of the intrinsic charge at vref less its share at the grid's lowest VSG, and the overlap times vdd), the step of fgp (q / C_T) and the step at vout from one switch alone (q / C2). The two switches' steps cancel to first order. tests/size.test compares the fgp step at tt with the recovery bench (7.33 uV predicted, within 0.75 to 1.4 times the simulated step).

The case's sinks are plain 40/8 devices without degeneration, and they carry most of the noise, as design review R1 found, so the sizer degenerates them. The pair's thermal density is 0.41 to 0.69 of 2qI over the corners and the sinks' 1.55 to 1.93, the ratios that `arbuno check` prints beside eq. 12 (design note "Predictions against ngspice").

The predictions count only wiring in Cout and take each device's current from the sizes at every corner. The sizer reads each stacked device's vdsat at every corner and biases the sinks from a replica, so the currents hold over the corners (0.278 to 0.322 uA in each output branch on the schematic). It does not predict a tail out of saturation, because its window keeps the tail in saturation at every corner.
