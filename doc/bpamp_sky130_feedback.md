# SKY130 amplifier: the feedback element's junctions

The fgn side of the amplifier joins fgn to vout through one pseudo-resistor element, two diode-connected pfet_01v8 of 0.42/0.35 um back to back, beside the reset switch XSWN, and all three sit in an n-well on vref. Every p+ diffusion of that side is a junction to vref. The crossing study (design note "SKY130 amplifier: crossings and mismatch on the extraction") found what that costs: the junctions shunt the DC feedback at sf, where the DC feedback fraction falls to 0.0054 and the output sits up to 0.56 V under vref with mismatch, and the same element reaches a lower corner of 51.7 Hz at fs and 85 C. The plan asks for a study of other forms of the fgn side before the design changes, against four figures:

| Figure | Limit | Where |
|---|---|---|
| DC feedback fraction | at least 0.5 | every process at 27 C and 85 C |
| vout's mean under a sustained 0.5 Vpp tone at 1 kHz, against its value without the tone | within 10 mV | every process at 27 C and 85 C |
| lower corner, every junction on fgn counted | at most 20 Hz | fs, 85 C, cap low |
| THD at 0.5 Vpp of the mismatch sample farthest from vref | at most 1% | tt and sf at 27 C and 85 C, 30 samples each |

No form that we drew holds all four. Every form moves vout's mean under the sustained tone by 88 mV or more, or leaves it no level at all, because the element rectifies the tone itself, whatever its junctions face. Of the forms drawn, the well on vout holds the other three figures at no cost and misses only the tone, by 164 to 174 mV. The sections below give each form, the methods, every figure and why the tone is missed.

## Forms

Each form is the block of designs/bpamp_sky130 on the schematic with its own fgn side, written by studies/feedback/feedback.tcl from the committed netlist. The fgp side, the OTA, the capacitors and the bias are unchanged. Each new form's chain length is the one that a sizer would take for it: the shortest of the kit's pseudo-resistor lengths (0.3, 0.35, 0.4, 0.5, 1, 2 and 4 um) whose lower corner at fs, 85 C and cap low stays within 20 Hz with the form's junctions in place. lengths.txt gives each form's corner at its length and at the next shorter one (the well on vout reads 18.6 Hz at 1 um and 24.4 Hz at 0.5 um).

| Form | fgn-side well | Chain element | What the form adds |
|---|---|---|---|
| vref | on vref | 0.42/0.35 um | nothing: the block as designed |
| vout | on vout | 0.42/1 um | the well's diode to the substrate |
| lowpass | on wn, a follower of xn | 0.42/1 um | a follower, a low-pass from vout to xn (one element of pfet_01v8 0.42/0.2 um and 24 MIM units of 3.2 pF to vss), a reset switch from xn to vout, the well's diode |
| follower | on wn, a follower of fgn | 0.42/0.4 um | a follower, the well's diode |
| middle | on wn, a follower of the chain's inner node | 0.42/0.5 um | a follower, the well's diode |

The follower is the same in the three forms that have one: a five-transistor OTA in unity gain with an nfet_01v8 pair of 10/8 um, a pfet_01v8 mirror of 10/8 um and a tail of two 2/8 um units in series under the reference's gate, about 50 nA, so that it charges the well within the reset pulse at power-up. Its devices are as long as the block's sinks to keep its offset small. The low-pass element is the longest length of the device survey (devices.txt) whose channel exceeds its junctions eight times at sf and 27 C, so that xn follows vout's DC level and the low-pass stays as slow as it can. Its 24 units put the low-pass corner near 130 Hz at fs and 85 C, where the element is fastest. The form middle is our own addition. Its reason is in "Why the element rectifies" below.

The plan's fifth candidate, an element whose conductance a replica sets above the junctions, was not drawn. With the well on vref the junctions on fgn face vref, and the lower corner is set by the chain's transfer conductance y_t. By the ladder of the tool (design note "Sizing tool: specification, kits, gm/ID tables and closed forms") with the survey's junction of 6.42e-12 S a diffusion at 85 C, a fraction of 0.5 needs a channel of at least 4.25e-11 S a device in today's element, which gives y_t = 1.85e-11 S and a lower corner of 25.4 Hz with C2 at the low cap corner (115.5 fF). So an element of today's shape misses the lower corner even with an ideal replica. A single device with no inner node leaves a window of 1.29e-11 to 1.45e-11 S (fraction 0.5 and 20 Hz), 6% either side of its centre, which no replica holds against the device's own threshold mismatch, and a single gate-biased device conducts up to e^(0.25/(n U_T)) times more one way than the other under the tone.

## What was run

Everything is in studies/feedback/ and reruns with `make -C studies/feedback -j6`. The study writes each form's netlist into runs/FORM/, then runs one job for each form and point, each mismatch condition, each process at -40 C and each form's cost, one ngspice run at a time in each job through the benches' runner (::arbuno::bench::run, as `arbuno check` uses). table.tcl reads every job's result and writes the generated note "SKY130 amplifier: feedback forms at every point", which holds every form's figures at every point. The runs are those of commit d913398 in the project folder, with seven jobs at a time on 8 cores. The jobs took 10 minutes, and the whole-loop runs of sustained.txt, which run one after the other, most of another half hour.

| File | Contents |
|---|---|
| feedback.tcl | the forms and their netlists, the decks, the fraction's reader, the held-level search, the whole loop's shift, the judging and the added area |
| run.tcl | one job: a point, a mismatch condition, the cold recovery of one process, or a form's cost |
| table.tcl | the generated note |
| devices.tcl | the zero-bias channel and junction of each candidate device at every process at -40, 27 and 85 C (devices.txt) |
| sustained.tcl | the tone's element-alone figure against a long transient of the whole loop, and the whole loop's THD under the tone at the limits' hot corners (sustained.txt) |
| lengths.tcl | each form's lower corner at its chain length and at the next shorter one (lengths.txt) |
| integration.tcl | one tone run of two forms under other integration settings (integration.txt) |
| mechanism.tcl | today's element alone under the tone with its bodies on five nodes (mechanism.txt) |

A point is a process (tt, ss, ff, sf, fs) at 27 C or 85 C, at 1.80 V with res and cap nom. At each point:

- **DC feedback fraction.** The op deck of the block with vout forced 10 mV either side of vref and reset low. fgn's DC level then depends on the fgn side alone, since the OTA's gate draws nothing, and the fraction is the change of fgn over the change of vout. The reader refuses a level that is missing or not a finite number, vout forced over less than a millivolt, and a fraction outside 0 to 1.01.
- **Lower corner.** The block's ac deck at cap low, which reports gain, lower and upper corner. Every junction of the form is in the kit's models, so the lower corner counts them.
- **THD.** The block's THD deck, eight periods at 0.5 Vpp.
- **Sustained tone.** The fgn side alone: the chain, the switch with its gate at vdd, the well's diode, the form's follower and low-pass, and the reference that biases the follower. fgn is held at vref, where the loop holds it, and vout at a DC level with the 0.5 Vpp tone on it. The low-pass form's node xn is held too, since its time constant is seconds. Each run settles for 1000 periods and reads each held source's mean current over two windows of 20 whole periods. Newton's method on the held levels, with Broyden's update, finds the levels at which every held current is zero. Without the tone the levels come from an operating point. The shift is vout's level with the tone less its level without. The search stops when no level moves by 1 mV and fails after 30 runs, or where the last run still drifts by more than 1 mV between its windows. A step past the supply is cut back to the rail, and a second step past the same rail means that the form leaves vout no level within the supply, which the table gives as "no level" and the judging counts as missed. The runs use Gear's method at gmin 1e-22 S and abstol 1e-18 A. Where its step collapses the run is repeated under the trapezoidal rule, and each point's result counts such runs: four runs in all, three of the low-pass form at sf and 27 C and one at ss and 27 C.
- **Mismatch.** The op deck with vout - vref printed, as the crossing study extends it, for seeds 1 to 30 at tt and sf, 27 C and 85 C, with THD of the sample farthest from vref.
- **Cold recovery.** The block's recovery deck at each process at -40 C and 1.80 V.
- **Cost.** Supply current and input-referred noise from the block's op and noise decks at tt, 27 C and fs, 85 C, and the added area estimated from each added device's gate widened by 1 um each way and each MIM unit at the array's pitch of 8.84 um, with a quarter more for wells and wiring.

## Each form against the four figures

From the generated note (runs of d913398):

| Form | Fraction, least | Tone shift, largest | f_low at fs, 85 C, cap low | THD of the farthest sample |
|---|---|---|---|---|
| vref | 0.0057 at sf, 85 C, missed | -191.8 mV at ss, 27 C, missed | 55.2 Hz, missed | 36.2% at sf, 85 C, missed |
| vout | 0.9997 at fs, 27 C, holds | +184.0 mV at fs, 27 C, missed | 18.6 Hz, holds | 0.80% at sf, 85 C, holds |
| lowpass | 0.977 at sf, 85 C, holds | -186.9 mV at sf, 27 C, missed | 18.9 Hz, holds | 0.29% at tt, 85 C, holds |
| follower | 0.0105 at sf, 85 C, missed | no level at sf, 85 C, missed | 17.1 Hz, holds | 47.4% at sf, 27 C, missed |
| middle | 0.224 at sf, 85 C, missed | no level at sf, 85 C, missed | 10.4 Hz, holds | 47.2% at tt, 85 C, missed |

| Form | Added supply current, tt, 27 C | Noise, tt, 27 C and fs, 85 C | Added area, estimated | Powerup recovery at -40 C, worst |
|---|---|---|---|---|
| vref | 0 (4.545 uA) | 4.047 and 4.874 uV | 0 | 0.065 mV |
| vout | 0 | 4.047 and 4.781 uV | 2 um2 | 0.097 mV |
| lowpass | 0.050 uA | 4.047 and 4.783 uV | 2,915 um2 | 0.070 mV |
| follower | 0.050 uA | 4.069 and 4.815 uV | 563 um2 | 0.023 mV |
| middle | 0.050 uA | 4.047 and 4.787 uV | 563 um2 | 11.1 mV |

### DC feedback fraction

Only the forms whose junctions face vout's DC level hold the fraction. With the well on vout every path from fgn leads to vout, and the fraction reads 1.000 at every point. The low-pass form's well follows vout's DC level through the follower and holds 0.977 to 0.993. Today's form falls to 0.0057 at sf and 85 C, as the crossing study found (its ladder gives 0.0054). The two forms whose well follows a node of the chain fail for another reason. Their junctions see the follower's offset, a fraction of a millivolt without mismatch, and the current it drives into fgn and into the chain's inner node must leave through a chain that carries little more than its saturation current once a few U_T lie across it, so fgn moves far from vout to pass it. At sf and 85 C both forms leave the block without an operating point near vref (gain -14.5 dB in the ac deck, no level in the tone's search), and at ss and 85 C the follower form sits with vout at 0.44 V without any tone, where its THD deck reads 13.8%.

### Lower corner

Today's element reaches 55.2 Hz at fs, 85 C and cap low. Every new form holds 20 Hz with its chain: the well on vout reads 18.6 Hz, most of it the floor of the two fgn diffusions facing vout (review F2), the low-pass form 18.9 Hz, the follower form 17.1 Hz and the form middle 10.4 Hz. The low-pass form pays for it elsewhere. Its well follows vout below the low-pass corner, so the junctions' feedback arrives through a second pole, and near the lower corner the response peaks: the ac deck reads its peak gain as up to 55.4 dB (sf, 85 C) where the two corners meet, against the gain row's 39 to 41 dB, and the upper corner it reports there is measured from that peak. The form middle peaks the same way, up to 50.9 dB.

### Sustained tone

Every form misses by eight times or more. The block as designed moves vout's mean down by 115 to 192 mV, so vout would span about 0.41 to 0.91 V at 27 C instead of 0.60 to 1.10 V. The well on vout moves it up by 174 to 184 mV, as review F1 found. The low-pass form moves it down by 95 to 187 mV, the follower form by 125 to 193 mV where its level lies near vref, and the form middle by 88 mV at sf and 27 C and by about 189 mV in the whole loop at 85 C.

The element-alone method was checked against a long transient of the whole block at 85 C, which settles within a few hundred periods there (sustained.txt, on the same netlists, written by d913398):

| Form | Point | Periods | Whole loop | Element alone | THD of the whole loop over the last ten periods |
|---|---|---|---|---|---|
| vref | fs, 85 C | 200 | -115.1 mV | -115.5 mV | 0.49% |
| vref | tt, 85 C | 600 | -143.4 mV | -142.6 mV | 0.16% |
| vout | tt, 85 C | 600 | +172.3 mV | +174.3 mV | 0.19% |
| lowpass | fs, 85 C | 200 | -94.5 mV | -95.4 mV | 0.14% |
| follower | fs, 85 C | 600 | -122.7 mV | -124.8 mV | 0.19% |
| middle | fs, 85 C | 600 | -188.9 mV | -484.2 mV | 0.56% |

The two agree within 2.1 mV for five forms. For the form middle the element alone drives vout's held level down to 0.36 V, which the element alone allows and the OTA does not: in the whole loop the output's trough reaches the OTA's low limit, and the mean stops near -189 mV. So the element-alone figures of the form middle are not confirmed, and its miss stands on the whole loop's figure. Where another form's element-alone shift comes near that limit (today's form at 27 C, down to -192 mV), the real loop may stop a little short of it, which the study did not run.

The whole loop at the limits' hot corners (1500 periods, their supply, res and cap) shows what a sustained tone does to the THD row:

| Form | ss_hot: shift, THD | ff_hot: shift, THD |
|---|---|---|
| vref | -159.3 mV, 0.46% | -129.1 mV, 0.14% |
| vout | +172.0 mV, 0.17% | +172.4 mV, 0.22% |
| lowpass | -109.6 mV, 0.11% | -101.5 mV, 0.04% |
| follower | -154.1 mV, 0.22% | -167.8 mV, 0.27% |
| middle | -188.6 mV, 0.84% | -189.3 mV, 0.81% |

On the schematic the THD stays within its 1% at these two corners in every form. On the extraction of the block as designed (39c3a77, capacitance only, run until vout's mean settles), at ss and 1.98 V between the corner temperatures, the settled THD exceeds 1%, so the sustained tone costs linearity as well as the output's DC level, which the buffer and the ADC behind it need within vref plus and minus 0.25 V. At 27 C the whole loop takes seconds to settle, so the study does not take it to its settled mean there.

## Why the element rectifies

mechanism.txt holds today's element alone, fgn held at vref and vout carrying the tone, with both bodies moved from node to node. Two of the bodies are ideal bench sources, which only show what each arrangement removes:

| Bodies on | tt, 27 C | fs, 85 C |
|---|---|---|
| vref (the block as designed) | -191.5 mV | -115.5 mV |
| vout | +188.6 mV | +145.6 mV |
| the midpoint of fgn and vout, ideal | +48.6 mV | +44.0 mV |
| the fgn-side device on vref, the vout-side device on vout | +50.9 mV | +32.3 mV |
| a copy of the chain's inner node, ideal | -4.1 mV | -3.8 mV |

On each half of the tone one device conducts forward into the inner node, and the other passes the current on at zero gate drive, which limits it. On the positive half the limiting device is the fgn-side one, and its source is the inner node, pulled up to vout. With a body at vref that source sits 0.25 V above the body, and the forward body bias lowers the threshold, so the positive half conducts several times more than the negative half, whose limiting device has its source near fgn and no body bias. The element pumps charge into fgn, and the loop answers by lowering vout's mean until the halves balance. A body on vout reverses the asymmetry and adds the fgn diffusion's forward bias on every negative half (review F1). A body at the midpoint still leaves the fgn diffusion 0.125 V of forward bias, which at 85 C carries more than the chain. Only a body that follows the inner node itself leaves the limiting device without body bias in either half and no junction forward-biased, and holds the tone within 4 mV.

The form middle tries to build that body and shows why it fails. A follower's input on the inner node adds its gate, about 0.3 pF, to a node of a few femtofarads, so the node no longer follows the tone, and the follower's DC offset drives junction current into that node, which the chain cannot carry at sf. A body that follows the inner node at the tone's frequency without loading it, and holds its DC level within a few microvolts of the node's, would be needed. None of the forms drawn does that, and we know of no circuit of the kit's devices that does.

## Mismatch and the output's offset

| Form | vout - vref over 30 samples, least to greatest | sigma, worst condition |
|---|---|---|
| vref | -534 to +109 mV (sf) | 249 mV at sf, 85 C |
| vout | -1.02 to +1.20 mV | 0.57 mV |
| lowpass | -5.65 to +3.94 mV | 2.28 mV at sf, 85 C |
| follower | -717 to +129 mV | 356 mV at sf, 85 C |
| middle | -715 to +49 mV | 354 mV at sf, 85 C |

With the well on vout the output's offset is the OTA's input offset alone, and fg_offset stays within 1.2 mV. The low-pass form adds its follower's offset and the low-pass element's share. Today's form repeats the crossing study's result on the schematic.

## The choice

No form holds every figure. The misses, against the limits above:

| Form | Misses |
|---|---|
| vref | fraction by 0.494 (0.0057), tone by 182 mV, f_low by 35.2 Hz, THD by 35.2 points |
| vout | tone by 174 mV |
| lowpass | tone by 177 mV, and its response peaks up to 14.4 dB over the gain row near the lower corner; it costs 2,915 um2 and 50 nA |
| follower | fraction by 0.490, tone (no level at sf and 85 C), THD by 46.4 points |
| middle | fraction by 0.276, tone (179 mV in the whole loop at fs and 85 C, no level at sf and 85 C), THD by 46.2 points; its powerup recovery reads 11.1 mV, within the 25 mV row |

The well on vout misses one figure, at no cost in current, noise or area, and holds the lower corner only 1.4 Hz inside its row. Its nominal THD at 85 C rises from 0.24% to 0.80% (eight periods, tt), since the tone forward-biases the fgn diffusion on every negative half. Today's form misses all four. We do not change the design in this study. The next change, which builds the chosen form, must decide between the well on vout with the tone listed as unmet and a form that follows the inner node, which this study did not find.

## Checks

- **Fraction against the ladder.** Today's form at tt and 85 C reads 0.1526, against 0.149 from the ladder of one element with the survey's channel (9.73e-12 S) and junction (6.42e-12 S); tests/feedback.test holds the two within 10% from the committed run of that point.
- **Tone against the whole loop.** Within 2.1 mV for five forms at 85 C. The form middle's element-alone figure is not confirmed (above).
- **Integration.** integration.txt runs one tone run of two forms under other settings. Today's element at sf and 27 C gives the same held current within 0.038% under the trapezoidal rule and within 0.0033% at reltol 1e-4. The low-pass form at tt and 27 C agrees within 0.25% under the trapezoidal rule and 0.039% at abstol 1e-17.
- **Resolution.** At sf and 27 C the held current is resolved to about 5e-19 A against a chain of about 6e-16 S, so a level there is good to about a millivolt, a tenth of the limit.
- tests/feedback.test also holds each form's netlist, the fraction's reader and the tone run's reader (a case just past each limit, missing and garbled runs), the search (linear, coupled, exponential, a root outside the supply, a drift just either side of its limit, too many runs), the fallback to the trapezoidal rule with a stand-in ngspice, the whole loop's shift, the judging (a case just past each limit, unequal values in both orders, a missing level) and the added area against a hand sum.

## Listed items

- arbuno:found:sustained_tone: the block as designed moves vout's mean by up to 192 mV under a sustained tone, and its settled THD on the extraction exceeds 1% at ss and 1.98 V between the corner temperatures (Sustained tone, above). No form of this study holds the 10 mV.
- The rows arbuno:crossings:bpamp_sky130:f_low and :offset stay, since the design does not change here.
