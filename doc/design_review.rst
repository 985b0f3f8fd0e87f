Design review
=============

This page keeps the findings of the design reviews of the plan, with the
test or run that covers each. The first two came before any design work. The
first review worked twelve cases by hand and with single-device ngspice
runs, and each finding changed the plan. The second review read the plan and
the specification only. Where the covering test does not exist yet, the
entry says so and names the work that will add it, and the open item stands
in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - With the first-cut sizes at tt, each folding sink in weak inversion has
       more gm (49 uS) than a pair device (33 uS) and adds 2.6 to 3.1 uVrms
       at the input. The total reaches 6.7 uV before the pseudo-resistors,
       against a limit of 6 uV. An excess factor of 1.2 had hidden this.
     - high
     - Budget every device from its own table densities. Run the sinks at
       low gm/ID, with long stacks or poly-resistor degeneration. Add the
       pseudo-resistors' 2 kT/C2 with its share of the band, and keep f_l
       near 1 Hz.
     - Yes on the schematic. ``arbuno size`` budgets every device from its
       table densities at every corner, degenerates the sinks with 80 kOhm
       of res_high_po, and prints each device's share, the pseudo-resistors'
       included, in designs/bpamp_sky130/sizing.txt. The signoff noise row
       is met on the schematic at every corner, worst 5.02 uV at ff_hot
       (signoff run of a37492e). The row stays open until the layout
       (bpamp_sky130:spec:noise).
   * - R2
     - Headroom at ss, 1.62 V and -40 C, and at 85 C. The pair needs 1.01 V
       and the sink stack 0.25 V, which leaves vref between 0.50 and 0.53 V.
       SKY130 mirrors at 80 mV deliver 75% to 89% of their current, so the
       output branch, with 12% of the sink current, falls to 0.02 uA or
       below at ff and 85 C, and the gain fails.
     - high
     - Budget each stacked device at its real VDS at every corner, bias the
       sinks from a replica, and give the output branch a share that covers
       the worst error and the mismatch spread. Table pfet_01v8_lvt too and
       choose the pair's flavour by worst-corner margin. Predict a tail out
       of saturation, and stop when no vref remains.
     - Yes on the schematic. ``arbuno size`` reads each stacked device's
       vdsat from the tables at every corner, sets the cascode gates from
       chains of degeneration units so the sinks and the top mirror keep
       vdsat plus 50 mV, biases the sinks from a replica, gives each branch
       15% of its sink, prints the window of both flavours and picks
       pfet_01v8_lvt (0.574 to 0.981 V, against none for pfet_01v8). The op
       bench prints both branch currents, 0.278 to 0.322 uA over the
       corners. tests/size.test stops a specification with 0.75 V of swing,
       for which neither flavour has a window, and names both.
   * - R3
     - A bias DAC that moves only the tail. Any code more than 14% above the
       default drives the output branch current negative.
     - high
     - The DAC switches the reference that feeds the tail, the sinks and the
       cascode biases together.
     - Not yet. The co-simulation bench of gain and bandwidth selection
       (arbuno:select:corners).
   * - R4
     - The planted fault tail_doubled. Every microampere from vdd returns
       through the sinks or the bias branches, which the tail does not set,
       so the supply current rises by about 1% while the cascodes turn off.
     - medium
     - No change to the design. The fault names the current row, and its
       miss stays listed with this reason, which blocks a release.
     - signoff's faults item tail_doubled, planted in every run of
       signoff/bpamp_sky130.toml on the merged extraction: spec:current
       does not catch it (the supply current rises by 1.3% to 2.4% over
       the seven corners), and it stays listed as
       bpamp_sky130:faults:tail_doubled.
   * - R5
     - The planted fault pair_quartered. The pair's flicker noise rises about
       nine times while Cin falls sixteen times, so the faulted figure sits
       within a few per cent of 6 uV. A bench that divides output noise by
       the midband gain would also read the row 14% to 21% low.
     - medium
     - The noise row is ngspice's input-referred density integrated over the
       band. The tool predicts the faulted figure at every corner, and a
       miss stays listed.
     - Partly. ``arbuno size`` prints the faulted figure at every corner
       (4.18 to 5.19 uV, and outside the tables at ff_hot), and
       tests/size.test compares it at tt with the noise bench on the faulted
       netlist (4.65 predicted, 6.00 uV simulated, within the test's 25%). The fault item is not
       planted yet (arbuno:faults:pair_quartered).
   * - R6
     - The noise comparison of use case 2. Eq. 12 integrates to infinity,
       while the band to 10 kHz holds 53% to 63% of it, and the kit's
       thermal density is 0.43 (pair) and 1.54 (sink) times 2qI. The
       prediction then reads 34% to 56% high in power.
     - medium
     - The band figure integrates each device's spectrum with the response
       over the band. Eq. 12 stays as the whole-band figure against a
       whole-band .noise run. The 30% limit applies to the rms figure.
     - Done. tests/afga.test checks the band integrals, the band share and
       the flicker integral through both corners against hand numbers and
       a Simpson integration. ``arbuno check`` compares the band figure
       with .noise over the band at every corner (-2.2% to -11.7% of the
       rms figure against 30%), and prints eq. 12 with the excess factor,
       the flicker and pseudo-resistor parts and the thermal density over
       2qI against a .noise run from 1 mHz to 1 GHz (1.007 to 1.138 times
       the simulation). Figures from the check on commit 864edd1.
   * - R7
     - Eqs. 10 and 13 give V_Lo = 7.1 V and DR = 81 dB on a 1.8 V supply.
       The folded cascode clips at 15 mV on the floating gate, where one
       branch turns off, so V_Li is 20 mV and DR about 53 dB.
     - medium
     - Report eqs. 10 and 13 as printed beside the clip-limited figures, and
       size Cw with the smaller.
     - Partly. tests/afga.test checks the clip point at this case (15.1 mV,
       V_Li 19.5 mV, DR 51.6 dB at 0.25 V of swing), and ``arbuno predict``
       prints eqs. 10 and 13 beside the clip-limited figures. The THD bench
       at 0.5 Vpp meets the row on the schematic at every corner, worst
       0.14% at ff_hot (signoff run of a37492e).
   * - R8
     - The Miller buffer at ss, 1.62 V and -40 C follows 0.25 to 0.75 V. A
       pfet_01v8 input tops out at 0.5 to 0.6 V, and an nfet_01v8 input
       cannot go below 0.52 V.
     - high
     - A pfet_01v8_lvt input pair, and an input-range row locked with the
       buffer's limits.
     - Not yet. The buffer's input-range row (mbuf_sky130:spec:input_range,
       whose limits also follow case S2 below).
   * - R9
     - A specification with a key given twice, with max NaN or with max Inf.
       Tcl's dict keeps the last value, NaN compares false both ways and Inf
       removes the limit, so every planned check passes.
     - medium
     - Read key and value pairs, reject repeats at every level, and accept
       only finite decimal numbers, naming the file, the key and the reason.
     - Yes. tests/spec.test refuses a repeated key at the top and inside a
       target, NaN, Inf, -Inf, 1e999, hexadecimal, min above max and the kit
       nokit, each a file in tests/cases/, and checks that the message names
       the file, the key and the reason. The sizes and kit readers share the
       same checker.
   * - R10
     - CI on 2 cores. Each SKY130 ngspice run loads models for about 4 s,
       the amplifier's signoff makes up to 93 runs, three layout faults
       re-extract about 380 MIM units each, and the planned tables make 84
       runs, which is 23 to 28 core-minutes before any analysis.
     - medium
     - Budget each stage in core-minutes for 2 cores, one table run per kit
       and corner, the fewest THD periods, and the core count recorded with
       each time.
     - Partly. One table run per kit and corner (14 runs), four settling and
       four analysed periods in the THD bench, and the README's CI table
       gives each stage's time with its core count, from a measured run. The
       schematic benches at seven corners and 30 samples took 35 s on 2
       cores. The layout and its faults are not built yet.
   * - R11
     - Each side's 113 + 1 + 1 units become a 13 by 13 block with its dummy
       ring, CL adds 38 units, and the real pitch is 8.84 um or 9.48 um. The
       arrays alone take 29,000 to 37,000 um2, not 24,000 um2.
     - low
     - Count whole units, dummies and the real pitch in the tool's area
       estimate.
     - Partly. bpamp_caparray is drawn with whole units, its dummy ring and
       the pitch that the rules give (11.0 um by 9.54 um, because each
       unit's bottom plate stands alone), and signoff measures 16,467 um2
       for one side. ``arbuno size`` estimates the area from whole units,
       the dummy ring and that pitch, since 1433e90 with the array's own
       shape rule (16,905 um2 a side, 16,909 um2 drawn), and
       tests/size.test checks the estimate against a hand count. The area
       row waits for the layout (bpamp_sky130:spec:area).
   * - R12
     - SG13G2 headroom. The plan took 0.5 V for the pair from one 800 um
       finger, where 80 fingers of 10 um need 0.24 V, so the real limit at
       1.08 V is the top mirror at 85 C.
     - low
     - Tables at the layout's finger width and count, and the limiting
       constraint stated for each kit.
     - Partly. tests/tables.test looks up sg13_lv_pmos 800/2 at 1.8 uA as 80
       fingers of 10 um (0.244 V) and compares the current with a direct
       ngspice operating point. ``arbuno size`` states the limiting
       constraint at each end of the window for SKY130 (ss_hot output and
       ss_cold tail). The SG13G2 kit has no resistor or bias description
       yet, so the sizer refuses it.

Second review
-------------

The second review read the plan and the specification and simulated
nothing. Each case below was judged against the plan as it stands, and
case S5 against a study of one pseudo-resistor in ngspice. None of the parts
they concern is built yet, so each rule now stands in the part's design
notes and each case in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - S1
     - The plan names no control pins, bit order or code table. If the five
       shift stages drive the switches and the DAC directly, the amplifier
       runs on a mix of old and new bits for four clocks, and on random bits
       after power-up. The co-simulation bench measures only after a full
       code, so it passes.
     - medium
     - A holding latch loaded by a load pin, a reset to the default code,
       defined pins and code table, and a bench of the power-up state and of
       the outputs while shifting.
     - Not yet, as use case 5 is not built
       (arbuno:select:gain_steps:register). The rule is in "Gain and
       bandwidth selection: requirements for its design", section Control
       register.
   * - S2
     - The buffer's input range of 0.25 to 0.75 V assumes vref = 0.5 V. With
       the degeneration that the noise budget needs (about 73 kOhm, 0.15 V
       at 2.05 uA), vref moves to about 0.6 to 0.65 V and the output to 0.85
       to 0.9 V, so a buffer that meets its locked row can still clip the
       amplifier's peaks.
     - high
     - vref and its tolerance become a specification key shared by both
       blocks, and the buffer's input-range limits follow from the sized
       amplifier's vref plus and minus 0.25 V before that row is locked.
     - Not yet, as the buffer is not built (mbuf_sky130:spec:input_range).
       The rule is in "Miller buffer: requirements for its design", section
       Input range follows the amplifier's vref.
   * - S3
     - Bias codes above the default scale the drop across fixed sink
       degeneration (0.30 V at twice the default), so the output clips about
       0.1 V below vref on its low swing. At rest the stack still works, and
       the THD row runs only at the default code, so every row passes.
     - medium
     - Size the sink stack and vref for the highest code, or switch the
       degeneration with the code, and run the 0.5 Vpp THD bench at every
       bias code over the corners.
     - Not yet, as use case 5 is not built (arbuno:select:corners:swing).
       The rule is in "Gain and bandwidth selection: requirements for its
       design", section Output swing at every bias code.
   * - S4
     - Nothing requires the buffer to settle before the ADC samples. A
       buffer of 20 kHz unity-gain bandwidth with a good phase margin leaves
       53% of a step after 5 us of tracking, and both planned rows pass.
     - high
     - State the ADC's sample rate, tracking time and resolution, and add a
       settling row with the 2 pF capacitor precharged to either end of the
       range and switched in through 1 kOhm, at every corner.
     - Not yet, as the buffer is not built (mbuf_sky130:spec:settling). The
       rule is in "Miller buffer: requirements for its design", section
       Settling into the sampling capacitor.
   * - S5
     - Only the pseudo-resistors set the floating nodes' DC level and there is
       no reset. Their conductance falls steeply with cooling, so after
       power-up or an overload the amplifier can take very long to recover
       at -40 C, while every bench starts from a solved operating point. The
       default gmin of 1 pS hides the effect, reading as about 1 Hz on its
       own. The study "Pseudo-resistor leakage over temperature" confirms
       the case and finds it stronger: 1.3e7 times from 85 C to -40 C
       rather than 5,800 times, and a second hiding place in netlists
       without diffusion areas, where ngspice holds each junction at a fixed
       1e-14 A.
     - high
     - A reset of the pseudo-resistors, a recovery bench at -40 C from
       unsolved initial conditions with gmin well below the element's
       conductance, and diffusion areas on every transistor of the netlist.
     - The reset is built (V1), and the recovery rows hold on the schematic
       at every corner, from uncharged capacitors at gmin 1e-22 S (worst
       0.20 mV after power-up and 0.17 mV after an overload, both at
       ff_cold). Every device of the netlist carries diffusion areas. The
       rule is in "Bandpass amplifier: requirements beyond the locked rows",
       sections Power-up and overload recovery, and Diffusion areas in every
       netlist. The study reruns with ``make -C studies/pseudo_resistor``.

Review of the reset and the floorplan
-------------------------------------

The third review ("Design review of the architecture", section Review of
the reset and the floorplan) read the plan's reset input and floorplan and
ran single-node decks of the pseudo-resistor chain. V1 and V2 are now built
into the amplifier's schematic and benches; V3 waits for the remaining
cells.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - V1
     - An nfet reset switch and an n-well on each pseudo-resistor device's
       own source put leaking junctions on fgp, fgn and the inner chain
       nodes. At 85 C they pull a floating node 0.37 to 0.64 V below vref,
       and the schematic showed none of it.
     - high
     - pfet_01v8 switches and every pseudo-resistor device with its body on
       vref, and an inverter in the block, so no well and no n+ diffusion
       sits on a floating node.
     - The fg_offset row, met on the schematic at tt and the hot corners
       (worst 0.021 mV at ss_hot). The wells case of the study
       "Pseudo-resistor leakage over temperature": with the wells on vref the
       floating node's offset is below 1e-18 V, against 0.41 mV at 27 C and
       4.1 to 9.5 mV at 85 C with a well on the node (one element, minimum
       well, no tap).
   * - V2
     - Benches at ngspice's default gmin of 1 pS judge another circuit,
       because gmin across each junction outweighs the chain.
     - medium
     - Every bench runs at gmin 1e-22 S above 0 C and says so in its deck.
       Below 0 C see B2.
     - The decks' gmin structure in tests/benches.test (benches-gmin and its
       eight planted faults), and the recovery rows at every corner.
   * - V3
     - The area estimate leaves out the bias and replica devices and reads
       the arrays 3% small, so the true figure is near 76,000 um2.
     - low
     - The estimate counts every device and the drawn outlines, with CL
       over the resistors counted once and 25% for the channels. It gives
       68,099 um2 for the sizes of 1433e90, whose six cells sum to
       54,514 um2 and whose floorplan on paper is 66,982 um2.
     - size-area-every-device (the estimate's gates and units against the
       cells' schematics), size-area-hand, size-area-total and
       size-area-unmet in tests/size.test, and the estimate against
       signoff's CELL.area_um2 in the cells note. The area row waits for
       the top cell (bpamp_sky130:spec:area).

Found while building the reset
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - B1
     - V1's fix turns each p+ diffusion of the chain into a junction to
       vref. On the fgn side these junctions shunt the feedback path from
       vout: with the former chain (two elements of 0.42/4 um) the junctions
       outweigh the channel about 400 times at 85 C, fgn no longer follows
       vout at DC, and vout sits at the OTA's open-loop response to its
       offset. A run of signoff's spec check on that schematic (not
       committed) missed the gain in 15 of 30 mismatch samples (worst
       25.3 dB) and the THD at sf (7.1%), with f_low near 3e-6 Hz at tt.
     - high
     - The tables hold each device's channel (gm + gds) and one diffusion's
       junction (gbd) at zero bias, and the tool treats the chain as a
       ladder: y_t sets f_low and the DC feedback fraction beta =
       y_t / (y_in + 2 g_j) sets how far vout follows the offset. The sizer
       takes the fewest elements, then the shortest length whose f_low stays
       within the stretch row's 20 Hz at every corner and whose beta stays
       at least 0.01. It chose one element of 0.42/0.35 um (beta 0.012 at
       sf to 0.90 at fs, f_low 10.5 Hz at ff_hot).
     - predict-ladder-two (nodal analysis by hand), predict-ladder-simulated
       (y_t and beta of the sized element at tt in ngspice, within 10%),
       the size-pseudo cases just past each limit, mutant
       m24_beta_no_fgn_shunt, and signoff's f_low at every corner (10.3 Hz
       at ff_hot against 10.5 Hz predicted, 5.1e-4 Hz at sf against
       5.2e-4 Hz).
   * - B2
     - Below 0 C the chain's nodes conduct 1e-19 to 1e-17 S. No operating
       point at gmin 1e-22 S converges (gmin and source stepping fail, also
       with a full nodeset), and ngspice's transient fallback leaves the
       floating nodes wherever its ramp put them: the gain read -57 dB and
       the THD 51% at ss_cold. At a gmin that converges, the junctions hold
       fgn at vref instead of at vout's level, so vout sits at 0.41 V and the
       THD reads 12.6% at ss_cold.
     - medium
     - In every deck but the recovery deck, analyses below 0 C run at gmin
       1e-14 S, and two bench conductances of 1e-13 S (fgp to vref, fgn to
       vout, zero above 0 C) stand in for the state that the reset leaves.
       At -40 C the floating nodes would take days to settle, so no
       physical DC state exists without the reset. The recovery deck starts
       from uncharged capacitors (uic) and runs at gmin 1e-22 S at every
       temperature.
     - benches-op-cold and benches-op-gmin in tests/benches.test, and the
       cold corners' rows in signoff (THD 0.031% at ss_cold).


Fifth review: the feedback element's junctions and the bottom mirror
--------------------------------------------------------------------

The fifth review ("Design review of the architecture", section Fifth
review) read the plan's revision of the fgn-side wells and of the OTA's
mirror for the planted fault tail_doubled. F1 and F2 are covered by the
study of the feedback element's junctions (design note "SKY130 amplifier:
the feedback element's junctions"), which changes no design. F3 waits for
the selection, which is not built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - F1
     - The fgn-side wells on vout. Every negative swing forward-biases the
       fgn-side diffusions, and vout's mean climbs 0.11 to 0.17 V under a
       sustained 0.5 Vpp tone.
     - high
     - A study of the fgn side's forms against the DC feedback fraction,
       the sustained tone and the lower corner before the design changes.
     - The study's sustained-tone runs of every form at five processes, 27
       and 85 C: the well on vout moves vout's mean up by 174 to 184 mV,
       and no form holds the 10 mV, since the element itself rectifies the
       tone (the block as designed moves it down by 115 to 192 mV). The
       element-alone method agrees with a long transient of the whole loop
       at 85 C within 2.1 mV for five forms (sustained.txt of the study).
       Listed as arbuno:found:sustained_tone.
   * - F2
     - Junctions that face the feedback set a floor under the lower corner,
       16.6 Hz at ff_hot for two fgn diffusions on vout.
     - medium
     - The lower corner counts every junction on fgn at fs, 85 C and the
       low cap corner, and the element is sized into what is left above the
       floor.
     - The study's lower corner of every form at fs, 85 C and cap low, with
       the chain at the form's length and at the next shorter one
       (lengths.txt): the well on vout needs 0.42/1 um for 18.6 Hz, where
       0.42/0.5 um reads 24.4 Hz. The sizer's case just past 20 Hz comes
       with the change that builds the chosen form;
       arbuno:crossings:bpamp_sky130:f_low stays listed.
   * - F3
     - A bias DAC that moves only the tail with the mirror at the bottom
       takes the folding device to its vdsat at 1.54 times the tail.
     - low
     - The DAC switches the mirror's fingers with their own degeneration
       units, in matched pairs, with the tail's.
     - Not yet, as the selection is not built (arbuno:select:corners and
       bpsel_sky130:*).
