# Pseudo-resistor leakage over temperature

The bandpass amplifier sets the DC level of each floating input node through a MOS pseudo-resistor across the feedback capacitor C2 (0.134 pF, one MIM unit). The element is two pfet_01v8 in series, each diode-connected and back to back, with each body on its own source. Its resistance at zero bias sets f_low = 1/(2 pi R C2). The second design review argued that this conductance halves about every 10 C, so that an element sized for 20 Hz at 85 C gives 3.5 mHz and R x C2 = 46 s at -40 C. It also said that ngspice's default gmin of 1 pS hides the effect, giving about 1 Hz on its own. An earlier quick run of one pair (w=0.42 l=1, 1 mV step at 0.5 V) gave 5e12 to 7e12 ohm at -40, 27 and 85 C with gmin = 1e-18, and about 1.5e12 ohm with the default gmin. We checked both claims and the quick run with ngspice 45 and the combined SKY130 library.

## What we ran

Everything is in studies/pseudo_resistor/ and reruns with

    make -C studies/pseudo_resistor

which writes one deck per case into runs/, runs 55 ngspice jobs two at a time with one thread each (.spiceinit), and prints every table below into runs.txt. The whole set took 119 s, two runs at a time, in the run that wrote the committed runs.txt. The 23 runs of wells.cir are described in the section on wells at the end.

| File | Contents |
|---|---|
| pairs.cir | the pair and a single diode-connected device, each in a bare and a drawn variant |
| zero_bias.cir | three sizes of both variants, operating point and 1e-12 Hz AC at zero bias |
| step.cir | the quick run repeated (0.5 V common level, 1 mV step, default tolerances) |
| temp_check.cir | .temp against "option temp" given in the control block |
| wells.cir | one 0.42/0.35 element with its wells on its own sources or on vref, with the kit's well diode |
| run.tcl, Makefile | the run list (corner, .temp, gmin per deck), the runs and the tables |

The bare variant is the pfet as our schematics write it today, with w and l only (as in bpamp_pair.spice). The drawn variant adds the diffusion that the kit's xschem symbol gives one finger, ad = as = 0.29 w and pd = ps = 2 (w + 0.29) in um. The sizes are w/l = 0.42/1, 0.42/4 and 1/10.

We used the tt, ss and ff sections, temperatures -40, 0, 27, 50 and 85 C, and gmin of 1e-12 (the default), 1e-18 and 1e-24. ngspice accepts all three, and the junction conductances in the table change with gmin as expected. At -40 C, 1e-18 is still three times the drawn junction's own conductance, so we take 1e-24 as the model's own value.

### Method

We read the resistance from the operating point rather than from a DC step. Each device's conductance is gm + gds for the channel (gate on drain, body on source) plus gbd for its drain junction, which lies between the middle node and that device's source. The pair is the two halves in series. The kit's pfet_01v8 has gate tunnelling switched off (igcmod = igbmod = 0), and GIDL vanishes at zero drain bias, so these terms are the whole DC conductance. As a check we ran AC at 1e-12 Hz and read the real part of the current at the grounded end.

All nodes sit at 0 V. The subcircuit has no terminal to ground, so the common level does not change the element, and at 0 V the solver keeps its resolution for conductances of 1e-19 S. At tt the AC check agrees with the operating point within 1% everywhere except the drawn pairs at -40 C (0.87 to 1.19). The single device, which has no floating middle node, agrees to four digits at every temperature, so we take the operating-point sum and read the pair's AC deviation as rounding in the AC solve (an inference, not tested further).

Every deck sets .temp. The temperature was checked in each run through a behavioural source reading temper, and vth moves from 1.028 V at -40 C to 0.826 V at 85 C (0.42/1). In ngspice 45, "option temp=85" in the control block did take effect (temper 85, vth 0.8261 V), and "reset" returned the circuit to the deck's .temp.

## Results

Pair resistance at tt, with f_low for C2 = 0.134 pF. The channel (gm + gds) and junction (gbd) columns are per device, at gmin = 1e-24.

| w/l | Variant | T (C) | R, gmin 1e-12 (ohm) | R, gmin 1e-18 (ohm) | R, gmin 1e-24 (ohm) | f_low, 1e-12 (Hz) | f_low, 1e-24 (Hz) | Channel (S) | Junction (S) |
|---|---|---|---|---|---|---|---|---|---|
| 0.42/1 | bare | -40 | 1.47e12 | 5.48e12 | 5.48e12 | 0.81 | 0.22 | 3.6e-20 | 3.7e-13 |
| 0.42/1 | bare | 27 | 1.56e12 | 7.04e12 | 7.04e12 | 0.76 | 0.17 | 6.5e-16 | 2.8e-13 |
| 0.42/1 | bare | 85 | 1.43e12 | 5.02e12 | 5.02e12 | 0.83 | 0.24 | 1.6e-13 | 2.4e-13 |
| 0.42/1 | drawn | -40 | 2.00e12 | 1.32e18 | 3.88e18 | 0.59 | 3.1e-7 | 3.6e-20 | 4.8e-19 |
| 0.42/1 | drawn | 0 | 2.00e12 | 4.45e15 | 4.46e15 | 0.59 | 2.7e-4 | 2.2e-17 | 4.3e-16 |
| 0.42/1 | drawn | 27 | 1.97e12 | 1.22e14 | 1.22e14 | 0.60 | 9.7e-3 | 6.5e-16 | 1.6e-14 |
| 0.42/1 | drawn | 50 | 1.63e12 | 8.90e12 | 8.90e12 | 0.73 | 0.13 | 7.3e-15 | 2.2e-13 |
| 0.42/1 | drawn | 85 | 2.64e11 | 3.04e11 | 3.04e11 | 4.5 | 3.9 | 1.6e-13 | 6.4e-12 |
| 0.42/4 | drawn | -40 | 2.00e12 | 1.34e18 | 4.09e18 | 0.59 | 2.9e-7 | 9.5e-21 | 4.8e-19 |
| 0.42/4 | drawn | 85 | 2.69e11 | 3.11e11 | 3.11e11 | 4.4 | 3.8 | 1.5e-14 | 6.4e-12 |
| 1/10 | drawn | -40 | 2.00e12 | 1.14e18 | 2.64e18 | 0.59 | 4.5e-7 | 8.7e-23 | 7.6e-19 |
| 1/10 | drawn | 85 | 1.79e11 | 1.97e11 | 1.97e11 | 6.6 | 6.0 | 3.2e-15 | 1.0e-11 |

The bare rows of the two longer sizes lie between 5.5e12 and 8.3e12 ohm at gmin 1e-18 and 1e-24, and between 1.47e12 and 1.61e12 ohm at the default gmin. studies/pseudo_resistor/runs.txt holds all sizes and temperatures, the ss and ff rows and the single-device rows. The ss and ff corners move the drawn pairs by less than 2%, and the bare pairs by at most 11% (0.42/1 at 85 C, where the channel takes a share).

Ratio of resistance between -40 and 85 C at gmin = 1e-24, with the interval over which the conductance halves.

| Quantity | 0.42/1 | 0.42/4 | 1/10 | Halving interval (C) |
|---|---|---|---|---|
| Drawn pair, tt | 1.28e7 | 1.32e7 | 1.34e7 | 5.3 |
| Drawn pair, ss and ff | 1.27e7 | 1.31e7 to 1.33e7 | 1.34e7 | 5.3 |
| Channel of one device | 4.4e6 | 1.6e6 | 3.6e7 | 5.0 to 6.1 |
| Bare pair | 1.09 | 0.69 | 0.66 | none |

The quick run repeated (0.42/1, 1 mV step at 0.5 V, default tolerances). R is 1 mV over the current at each end.

| Variant | gmin | T (C) | R at 0.5 V end (ohm) | R at 0.501 V end (ohm) | Operating-point value (ohm) |
|---|---|---|---|---|---|
| bare | 1e-12 | -40, 27, 85 | 1.46e12, 1.55e12, 1.43e12 | same | 1.47e12, 1.56e12, 1.43e12 |
| bare | 1e-18 | -40, 27, 85 | 5.45e12, 7.30e12, 5.15e12 | 5.39e12, 6.70e12, 5.01e12 | 5.48e12, 7.04e12, 5.02e12 |
| drawn | 1e-18 | 27 | 1.15e14 | 2.88e14 | 1.22e14 |
| drawn | 1e-18 | -40 | -1.92e14 | 1.92e14 | 1.32e18 |

## Findings

- The quick run is reproduced, and it is a model artefact. Without ad, as, pd and ps, the kit's pfet_01v8 (BSIM4 version 4.5, run by ngspice's BSIM4v5 code) gives each junction a fixed saturation current of 1e-14 A, which is what ngspice's BSIM4v5 load routine does when no diffusion area or perimeter is given. That current does not scale with temperature, so each drain junction conducts 1e-14 A / (n kT/q), 3.7e-13 S at -40 C and 2.4e-13 S at 85 C, far above the channel. Two such junctions in series give 5e12 to 8e12 ohm at every temperature and size, and with gmin = 1e-12 added to each, 1.5e12 ohm.
- With drawn diffusion the junction leakage still dominates the channel at every temperature and size, by 13 to 8,700 times, but now it falls steeply with cooling. The pair's resistance rises 1.3e7 times from 85 to -40 C, and the conductance halves about every 5.3 C.
- None of the three sizes reaches 20 Hz at 85 C at zero bias. The drawn pairs give 3.8 to 6.0 Hz at 85 C and 0.29 to 0.45 uHz at -40 C.
- The default gmin pins every drawn pair at 1.95e12 to 2.00e12 ohm (two 1 pS conductances in series) from -40 to 27 C, which reads as f_low = 0.59 to 0.61 Hz. Even gmin = 1e-18 still lowers the drawn resistance at -40 C by 2.3 to 3.1 times.
- A 1 mV step at a 0.5 V common level came within 9% of the operating-point value wherever the element conducts 1e-13 S or more. At 27 C (8e-15 S) with gmin = 1e-18 the two ends already disagree by 2.5 times, and at -40 C the result has the wrong sign while the true value is 1.3e18 ohm.

## The review's case

- "Halves about every 10 C, some 5,800 times at -40 C". The model says the trend is real but much steeper. The drawn pair falls 1.3e7 times (halving every 5.3 C), and the channel alone 1.6e6 to 3.6e7 times. The review's own arithmetic (20 Hz / 5,800 = 3.5 mHz, R C2 = 46 s, ln 10 x 46 s = 106 s) is consistent. With our ratio, an element scaled to 20 Hz at 85 C would give about 1.6 uHz at -40 C, R C2 of about 1.0e5 s, and about 2.4e5 s (2.7 days) for a linear decay from 0.1 V to 10 mV. These are scaled figures, not a simulated element, and the decay assumes the small-signal resistance holds over 0.1 V.
- "Over 100 s" is therefore an understatement by about three orders of magnitude for this kit's model.
- "gmin alone gives about 1 Hz with 0.15 pF". The arithmetic holds for one 1 pS conductance (1.06 Hz). In the pair the two junction gmins sit in series, so default gmin gives 0.59 Hz with 0.134 pF (0.53 Hz with 0.15 pF). It hides the effect completely at 50 C and below.
- Our own netlists hide it a second way. The schematic writer emits no diffusion areas, so a bench built from it would see a nearly constant 0.14 to 0.24 Hz (0.74 to 0.83 Hz with default gmin) at every temperature. Benches that judge f_low or settling need ad, as, pd and ps on the pseudo-resistor devices and a gmin near 1e-24.

## What was not run

- No settling transient. A first attempt, C2 discharging from 0.1 V through the pair over up to 1e10 s, was stopped after 10 minutes without finishing. The large-signal behaviour of the element over 0.1 V is therefore not known from this study.
- No layout-extracted diffusion areas. The drawn values are the xschem defaults for one finger. A shared middle diffusion would change the junction term.
- No n-well to substrate diode in the runs above. The kit's pfet has no such terminal, so the section on wells below adds the kit's well diode as a separate device.
- No other flavour (lvt, hvt), no mismatch or Monte Carlo, no element with a biased gate, and no size that reaches 20 Hz at 85 C.
- No check of the kit's junction and subthreshold models against silicon at these current levels (down to 1e-20 A).

## Wells on vref

The amplifier now places the body (n-well) of every pseudo-resistor device on vref rather than on its own source, so that no well sits on a floating node (fgp, fgn) or on an inner chain node. The chain is now one element on each side, two pfet_01v8 (w = 0.42, l = 0.35, ad = as = 0.1218, pd = ps = 1.42) back to back and diode-connected, from fgp to vref and from fgn to vout. An off reset switch (pfet_01v8, w = 0.42, l = 0.15, same diffusion, body on vref, gate at vdd) has one diffusion on each floating node. With the old layout the well on the floating node is reverse biased to the substrate, and its leakage pulls the node away from vref. With the new layout that leak moves to vref, but every p+ diffusion on the floating node becomes a junction to vref. We measured both layouts for fgp.

### What we ran

wells.cir holds one element between a floating node and vref (0.83 V) with the substrate at 0 V and C2 = 0.134 pF from the floating node to ground. It has four variants, each on its own floating node:

- own well, the old layout. Each device's body is on its own source, so one well sits on the floating node and the other on vref.
- own well with the reset switch beside the element.
- vref well, both devices in one well on vref.
- vref well with the reset switch.

The switch body is on vref in both layouts, as in the new netlist, so its well is merged with the vref well. Its gate is at the corner's supply. In the old two-element chain the second well of the first element sat on the inner chain node. Here the element's far end is vref, so that well leaks into a driven node. The old layout had no switch, so the own-well variant without the switch is the old layout proper.

Each well gets the kit's well diode, sky130_fd_pr__model__parasitic__diode_pd2nw, from the substrate (anode) to the well (cathode). This model takes area in um^2 and perimeter in um, and its DC current does not depend on the process corner (only its capacitance and breakdown do). A well around one device is the minimum n-well around its diffusion, 0.42 um by 0.93 um (0.29 + 0.35 + 0.29) with 0.18 um on each side, widened to the 0.84 um minimum well width. That gives 0.84 um by 1.29 um, an area of 1.08 um^2 and a perimeter of 4.26 um. The enclosure and the width are the difftap.8 and nwell.1 rules of the SkyWater SKY130 PDK documentation (Design rules, Periphery rules). The well has no tap, which a real layout needs, and the diode's current scales with area and perimeter. The shared vref well is 2.16 um by 1.29 um (both devices and the switch side by side), but its diode leaks into vref and does not enter the results.

The cases are tt at 27 C and 85 C, ss at 85 C (ss_hot, switch gate at 1.62 V) and ff at 85 C (ff_hot, 1.98 V), each at gmin = 1e-22 and 1e-24. The deck uses the combined library's ss and ff sections, which carry nominal res and cap. The project's ss_hot and ff_hot corners set res and cap high or low as well, but the deck has no kit resistor or capacitor and the cap setting only moves the well diode's capacitance and breakdown, so neither changes a DC figure.

We read the floating node's offset from vref at the operating point. We read its conductance as the real part of 1/v at 1e-12 Hz, with a 1 A AC current source on the floating node, which gives the small-signal conductance at the node's own operating point. As a check we summed the operating-point conductances as in the Method section, with gbs of the left device added for the wells-on-vref variants (its source is on the floating node and its body on vref).

Every run uses one thread (.spiceinit) and fixed options. The solver's convergence tolerance on a node is reltol times its voltage (0.83 mV at 0.83 V with the default reltol of 1e-3), which is larger than the offsets at 27 C. We therefore ran each case twice:

- vref at 0.83 V over a grounded substrate, default tolerances, as specified.
- the same circuit lowered by 0.83 V (vref at 0 V, substrate at -0.83 V, vdd at supply - 0.83 V) with reltol = 1e-6, vntol = 1e-12 and abstol = 1e-22. Every branch voltage is the same.

The figures below are from the lowered frame. A run of the first frame at the tight tolerances (tt, 27 C) did not converge. Dynamic gmin, true gmin and source stepping all failed and ngspice fell back on a transient operating point, so that run gives no figure. We also ran tt at 0, 50 and -40 C in the lowered frame for the resistance over temperature. Every figure in this section comes from make -C studies/pseudo_resistor and is printed in runs.txt under the three tables headed Wells.

### Results

Offset of the floating node from vref, v(fgp) - v(vref) in mV, gmin = 1e-22 (make -C studies/pseudo_resistor, runs.txt, first wells table). The gmin = 1e-24 runs give the same values to four digits. The last column is the well diode's current out of the floating node in the old layout.

| Case | Own well | Own well with switch | Vref well | Vref well with switch | Well leakage (A) |
|---|---|---|---|---|---|
| tt, 27 C | -0.411 | -0.291 | 0 | 0 | 1.56e-17 |
| tt, 85 C | -6.68 | -3.82 | 0 | 0 | 5.46e-14 |
| ss_hot (ss, 85 C) | -9.45 | -4.62 | 0 | 0 | 5.46e-14 |
| ff_hot (ff, 85 C) | -4.09 | -2.80 | 0 | 0 | 5.46e-14 |

With the wells on vref, the offset is below 1.1e-18 V in every case, which is the solver's noise. In the frame with vref at 0.83 V (same table) the 85 C offsets agree with the lowered frame within 3 uV, and the vref-well offsets stay below 1.5e-8 V. At 27 C that frame scatters with gmin, from -0.391 to -0.439 mV for the own well and from -2.0 to 4.5 uV for the vref well, which is within its tolerance.

Conductance seen from fgp and the element's resistance with its wells on vref, gmin = 1e-22 (make -C studies/pseudo_resistor, runs.txt, second wells table). f_low is for C2 = 0.134 pF.

| Case | G, own well (S) | G, vref well (S) | R, vref well (ohm) | R with switch (ohm) | f_low, vref well (Hz) | f_low with switch (Hz) |
|---|---|---|---|---|---|---|
| tt, 0 C | 1.57e-15 | 1.96e-15 | 5.10e14 | 4.19e14 | 2.3e-3 | 2.8e-3 |
| tt, 27 C | 3.81e-14 | 5.22e-14 | 1.92e13 | 1.47e13 | 0.062 | 0.081 |
| tt, 50 C | 3.93e-13 | 5.78e-13 | 1.73e12 | 1.26e12 | 0.69 | 0.95 |
| tt, 85 C | 8.26e-12 | 1.32e-11 | 7.56e10 | 5.09e10 | 15.7 | 23.3 |
| ss_hot | 5.85e-12 | 1.03e-11 | 9.69e10 | 5.97e10 | 12.3 | 19.9 |
| ff_hot | 1.35e-11 | 1.89e-11 | 5.30e10 | 3.95e10 | 22.4 | 30.0 |

The operating-point sums agree with the AC values within 1.5% in every row, and gmin = 1e-24 gives the same wells-on-vref conductance to four digits. At -40 C the run at gmin = 1e-22 converged, but its operating-point sums and AC values disagree by more than 5% (the own-well AC conductance is negative), and the run at gmin = 1e-24 did not converge (gmin and source stepping failed, transient operating point). We give no figure at -40 C. From 0 to 85 C the element's resistance falls about 6,700 times, halving about every 6.7 C.

Channel against junction with the wells on vref, per device, from the operating point at gmin = 1e-22 (make -C studies/pseudo_resistor, runs.txt, third wells table). Every p+ diffusion has the same junction conductance to the vref well. The last column is the share of G (vref well, without the switch) carried by the one junction that ties fgp straight to vref.

| Case | Channel gm + gds (S) | Junction (S) | Junction / channel | Share of G in the fgp junction |
|---|---|---|---|---|
| tt, 0 C | 2.70e-15 | 4.26e-16 | 0.16 | 22% |
| tt, 27 C | 6.03e-14 | 1.57e-14 | 0.26 | 30% |
| tt, 50 C | 5.65e-13 | 2.17e-13 | 0.38 | 38% |
| tt, 85 C | 9.73e-12 | 6.42e-12 | 0.66 | 49% |
| ss_hot | 4.99e-12 | 6.42e-12 | 1.29 | 62% |
| ff_hot | 2.00e-11 | 6.42e-12 | 0.32 | 34% |

The off switch's channel conducts 4.6e-19 to 1.1e-17 S at 85 C, so it adds only its junction, one more 6.42e-12 S from fgp to vref at 85 C.

### What it means

- With the wells on vref the floating node no longer leaks to the substrate, and its offset from vref is zero within the solver's resolution at all four cases. In the old layout the well diode on fgp pulled it 0.41 mV below vref at 27 C and 4.1 to 9.5 mV below at 85 C, the largest at ss_hot where the channel is weakest.
- The price is a junction to vref on every p+ diffusion. The one on fgp shunts the element directly, and both junctions of the middle node now go to vref, where the old layout had one of them on fgp. The junction is 0.16 to 0.66 times the channel conductance at tt from 0 to 85 C and 1.3 times at ss_hot, so it carries 22% to 62% of the element's conductance.
- The element's resistance is therefore 1.25 to 1.77 times lower with the wells on vref than with the old layout (lowest ratio at 0 C, highest at ss_hot). The switch's junction lowers it by a further 1.2 to 1.6 times. At 85 C f_low from the element and switch is 19.9 to 30.0 Hz with C2 = 0.134 pF.
- The junction leakage and the channel both rise steeply with temperature, so the element still spans more than three decades between 0 and 85 C.
- On fgn the element ends at vout, but its junctions still go to vref, so they shunt the feedback instead of adding to it. The amplifier's lower corner there follows the chain's transfer conductance from vout to fgn, which the sizing tool computes as a ladder (design review B1): 10.5 Hz predicted at ff_hot against 10.3 Hz in signoff's ac bench on 07cdbd0. That is lower than the 22 to 30 Hz above, which count the junctions as conductance to the far end.

### What was not run

- fgn's element alone, whose far end is vout while its junctions go to vref. The amplifier's benches and the sizing tool's ladder cover it instead.
- Any temperature below 0 C. The -40 C runs give no figure, as stated above.
- The project's res and cap corner files. The ss and ff sections were used with nominal res and cap, which does not change a DC figure of this deck.
- A well with a tap, a well shared with other devices, and layout-extracted diffusion. Every figure assumes the drawn diffusion and the minimum well stated above.
- The amplifier itself, any transient, mismatch, and leakage of the MIM capacitor or of the input devices' gates on the floating node.
