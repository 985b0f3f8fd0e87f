# Cells of the SKY130 bandpass amplifier

The amplifier is placed from six cells, each clean in drc, lvs and pex on its own. The input pair and one side's capacitor array set the noise, the gain accuracy and most of the area, so they were drawn first. The OTA's other devices, the resistors, the reset with the pseudo-resistors and CL followed. Every cell is drawn by a Magic Tcl script in layout/sky130/ from designs/bpamp_sky130/sizes.tcl, which `arbuno size` writes from the specification. The kit's generators draw each transistor, resistor and capacitor, and our scripts place, connect and label them. No kit cell is copied.

Each cell's schematic is written by designs/bpamp_sky130/write_cells.tcl from the sizes alone. The pair and the array are written from their own sections. The other four are cut from the amplifier's netlist, each device going to the cell whose name patterns it matches. A net that the cell shares with another cell or with the amplifier's ports must be one of the cell's ports, and each port must be used inside, or the writer stops. So the six cells hold every device of bpamp.spice exactly once (tests/schematics.test).

| Cell | Ports, in order | Devices |
|---|---|---|
| bpamp_pair | g1 g2 d1 d2 s sub | XINP, XINN |
| bpamp_caparray | fg c1 c2 cw gnd | C1, C2 and Cw of one side |
| bpamp_ota | ibias tail foldp foldn vout degp degn repdeg ncd pcd vdd vss | tail, sinks, cascodes, top mirror and its cascodes, bias branch, sink replica, cascode-gate diodes |
| bpamp_resistors | degp degn repdeg ncd pcd vdd vss | every res_high_po_0p35 unit |
| bpamp_pseudo | fgp fgn vout vref reset vdd vss | the pseudo-resistor devices, both reset switches, the reset inverter |
| bpamp_cload | vout vss | the units of CL |

Build one cell with `make build/gds/bpamp_ota.gds`, or all of them with `make gds`. The pair and the array were first measured in the signoff run in `make test` on commit a37492e. The figures of the input pair, the top cell, the floating nodes' coupling and the area estimate come from bcbc345, which changed the top mirror, the cascodes and the pair's tracks. The others come from the signoff run in the clean-clone CI of commit 1433e90, on the sizes that the tool wrote there.

## Input pair (bpamp_pair)

| Port | Description |
|---|---|
| g1, g2 | gates of device 1 and device 2 |
| d1, d2 | drains |
| s | common source, which is also the n-well |
| sub | substrate tie (p-tap ring) |

Each device is pfet_01v8_lvt, W = 400 um and L = 2 um, drawn as 40 fingers of 10 um. The fingers are grouped into units of 4 that share diffusion (source, drain, source, drain, source), so each unit has its drains inside and its sources at both ends. The 20 units form 10 rows of 2 in a checkerboard, and both devices have their centroid at the centre of the array. Every row has a dummy unit at each end with all its terminals on s, so each active unit sees the same neighbours.

The script picks the rows and columns as the squarest outline with an even count of each, which the checkerboard needs for a common centroid. A finger count that cannot be split into an even number of units is refused.

Routing runs on metal2 tracks along each row: source, drain 1 and drain 2 over the devices, and gate 1 and gate 2 above the gate contacts. Metal3 spines join the rows, with device 1 on the left and device 2 on the right. The pair sits in its own n-well inside an n-tap ring that the source tracks tie to s, and a p-tap ring outside carries sub. LU.3 wants an n-tap within 15 um of every p-diffusion, so a tap strip runs above every row.

The two sides must see the same wiring, or a net that moves with the supply or with the inputs' common mode reaches vout through the difference (Floating nodes' coupling, below). So the odd rows swap the heights of the two devices' tracks: over each pair of rows, each gate track lies once next to the tap strip and once next to the other gate, and each drain track once next to a gate track. The top row has a tap strip of its own, and a source track lies above it where a next row's source track would be, so the top row's upper gate track sees what every other row's does and not the substrate beyond the well. With the tracks in the same order in every row, as first drawn, gate 2 lay next to the tap strip in every row and gate 1 next to drain 2, and the extraction gave 86.8 fF from g1 to s against 96.7 fF from g2, and 13.1 fF from g1 to d2 against 5.5 fF from g2 to d1.

The outline is 51.3 um by 148.7 um (7,624 um2, signoff's bpamp_pair.area_um2). Ten rows of two units are the squarest outline with an even count of rows and of columns, so the cell is tall. Wiring capacitance from Magic's extraction of the cell alone (`ext2spice cthresh 0` on the layout of bcbc345):

| Nets | Device 1 | Device 2 |
|---|---|---|
| gate to s | 92.32 fF | 92.18 fF |
| gate to sub | 1.20 fF | 1.16 fF |
| gate to own drain | 46.82 fF | 46.85 fF |
| gate to the other drain | 9.28 fF | 9.28 fF |
| drain to s | 67.03 fF | 67.03 fF |
| g1 to g2 | 36.90 fF | |
| s to sub | 706 fF | |

## Capacitor array (bpamp_caparray)

| Port | Description |
|---|---|
| fg | floating node, on the top plate of every active unit |
| c1 | bottom plates of C1 (the input) |
| c2 | bottom plate of C2 (the feedback terminal) |
| cw | bottom plate of Cw |
| gnd | both plates of every dummy |

The array holds 105 active cap_mim_m3_1 units of 8 um by 8 um (C1 = 103, C2 = 1, Cw = 1) in 15 rows of 7 slots, inside a ring of dummy units. C2 takes the slot nearest the centre and Cw the next one. Spare slots would become dummies at opposite corners, and this count leaves none, so the block holds 153 units. The kit's model gives 132.8 fF a unit at nominal.

Every unit has its own bottom plate, because C2 and Cw need plates apart from C1's. The rule capm.11 keeps a MIM capacitor 1.34 um from any metal3 that is not its own plate, and the generator's bottom-plate contact column lies beside each unit, which sets the pitch at 11.0 um by 9.54 um. Each bottom plate drops through via2 to a metal2 track under the array, and each net's tracks sit at their own height in the row, so a track passes under another net's via without touching it. Metal3 spines on the left join the C1 and ground tracks, and metal3 bars on the right join the C2 and Cw tracks. The top plates reach metal5 through a metal4 tab just above each unit, because a via that the generator did not draw may not overlap the generator's capacitor contact. Metal5 stripes over the rows join them to the fg spine. Each dummy's top plate is tied to its bottom plate on metal4.

The outline is 105.0 um by 161.0 um (16,909 um2 in the signoff run). Wiring capacitance from the extraction:

| Nets | Capacitance | Note |
|---|---|---|
| fg to c1 | 751 fF | 7.3 fF a unit beside each unit's 132.8 fF |
| fg to c2, fg to cw | 7.5 fF, 7.6 fF | the same per unit, so C1/C2 keeps its ratio within 0.2% |
| fg to gnd and substrate | 102 fF | adds to Cw in C_T |
| c2 to c1 | 7.1 fF | output to input, outside the loop |

The cell has no substrate tap of its own. The amplifier's one ground (vss) will tap the substrate.

## OTA (bpamp_ota)

The OTA's devices sit in three rows, each in its own rings.

| Row | Units, left to right | Well and ring |
|---|---|---|
| top | dummy, XTAIL as 17 units of 2 fingers, XPB, XREPF, XNCF, dummy | n-well with an n-tap ring on vdd |
| middle, left | dummy, XMIRP, XMIRN, dummy, XMCASP, XMCASN, XPCD | n-well with an n-tap ring on vdd |
| middle, right | XNCD, XREPC, XREPS1 to XREPS5 | p-tap ring on vss |
| bottom | dummy, XSINKP and XSINKN as A B B A A B B A, dummy, XCASP, XCASN, XREF, XPBN, XPCN | p-tap ring on vss |

Each unit is one finger of 10 um (two for the tail), every matched unit has the same orientation, and vss is the only net that taps the substrate. The sinks' four fingers a side in A B B A order give both devices one centroid, and the bias devices that mirror the tail (XPB, XREPF, XNCF) are fingers of the tail's own row. The top mirror has one finger a side, so its two devices sit side by side between dummies and their centroids lie one pitch apart. The replica's five-device stack, the cascode-gate diodes (three cascode lengths, 12 um for the n-cascodes) and the reference devices take their sizes from the same counts as the netlist (::arbuno::sizes::counts).

Each placed unit carries its device's name in the GDS (XSINKP_1 and so on, Magic's instance name). layout/sky130/centroids.py reads them with KLayout's Python module and requires every device of a matched group to have its centroid within one finger pitch of every other's, the pitch being the least distance between two of the group's units. In the drawn OTA the sinks' centroids coincide at (45.53, 6.52) um, and the mirror's lie 8.92 um apart on a pitch of 8.92 um. tests/layout.test draws the OTA from the committed sizes and checks both groups, and draws it again from a copy patched with tests/cases/ota_sinks_apart.patch, a deliberate test bug that orders the sinks A A A A B B B B. The patched sinks lie 35.68 um apart and the check fails. With one finger a side the mirror's two units are the group's pitch apart, so its check passes at the limit and cannot fail on these sizes. The test case ota_mirror_two draws two fingers a side as A B B A, whose centroids coincide, and tests/cases/ota_mirror_apart.patch orders them A A B B, which the check refuses.

The script refuses a sink finger count that is odd, because one row in common centroid needs an even count, so the sizer no longer tries five sink fingers.

| Port | Edge and layer |
|---|---|
| foldp, foldn, vout, tail | top, metal3 |
| degp, degn, pcd, ncd, repdeg | left, metal2 |
| vdd, ibias | bottom, metal3 |
| vss | bottom, metal2 |

The outline is 118.85 um by 41.33 um (4,911 um2 on bcbc345), with 608 fF of capacitors in all in Magic's extraction of the cell alone (`ext2spice cthresh 0`). It was 105.63 um wide before the cascodes grew to 4 um and their diodes to 12 um.

## Resistors (bpamp_resistors)

The 78 res_high_po_0p35 units of l = 89.4 um lie horizontally, one strip every 1.0 um (0.35 um of body, 0.65 um between), in two groups of 43 strips side by side. Each group is one row of strips with dummies at both ends, and a dummy is a drawn unit with both ends on vss.

- The left group holds the chain under the n-cascode gates (XRNC1 to XRNC37).
- The right group holds the replica chain (XRREP20 down to XRREP1), then XRDEGP and XRDEGN side by side, then the chain above the p-cascode gates (XRPC1 to XRPC19). Each degeneration resistor is a single unit, so interleaving them means neighbours of the same kind on both sides. They sit one pitch below the group's centre, because the chains beside them have 20 and 19 units.
- The chains run as serpentines, with metal1 links at alternating ends of neighbouring strips.

A p-tap ring on vss surrounds the cell, with a tap spine between the groups. The cell uses nothing above metal2, so CL's metal3 sheet can lie over it. Every port is on metal2 on the right edge. The outline is 191.57 um by 45.0 um (8,621 um2).

The kit's generator draws the body 0.16 um shorter than l, so at its own least length of 0.5 um the body is 0.34 um and fails the rule P+ poly.1a (0.35 um in both directions). The script refuses any length whose drawn body is under 0.35 um, so the shortest length it draws is 0.51 um.

## Reset and pseudo-resistors (bpamp_pseudo)

A junction or a well on a floating node leaks enough at 85 C to move it by hundreds of millivolts (design review, V1), so every p+ diffusion of fgp, fgn and the chains' inner nodes sits in an n-well tied to vref, and no n-well and no n+ diffusion touches them. Each side has its own well with a vref n-tap strip, holding its chain (XPRP1A and XPRP1B, gates on the inner node) in a row and its switch below. The right side is the left side moved over, in the same orientation. The inverter sits between the two wells, its pfet in its own well on vdd and its nfet on the substrate, and a p-tap ring on vss surrounds the cell. resetb climbs the cell's centre line to a metal3 bus that runs under both sides over the same length, so fgp and fgn each couple 0.037 fF to it.

The extraction holds no diode, and the only devices on fgp, fgn, prp1m and prn1m are the pfets whose bodies are on vref. fgp, fgn and vout leave on metal2 at the top and bottom edges, and vref, reset, vdd and vss at the bottom. The outline is 44.0 um by 5.9 um (272 um2 with the tap implant), so the cell fits the 16 um between the pair and the bottom of the arrays.

## Load capacitor (bpamp_cload)

CL is 45 cap_mim_m3_1 units of 8 um by 8 um in 3 rows of 15. Every bottom plate is vss, so one metal3 sheet carries them all and the rule capm.11 does not space the units. The pitch is 9.85 um across, set by the generator's metal4 strip beside each unit and the 0.4 um that metal4 wider than 3 um needs (m4.5b), and 8.84 um up, set by the 0.84 um between capacitors (capm.2a). Metal4 bridges join each column's top plates to a vout bus along the top edge. The cell holds nothing below metal3 and no substrate tap, so it can lie over the resistors with its grounded sheet between them and vout. vout leaves on metal4 and vss on metal3, both at the left edge. The outline is 149.26 um by 28.42 um (4,242 um2), and the extraction gives 364 fF from vout to vss beside the 45 units, about 8 fF a unit, most of it the top plates' metal4 over the sheet.

## Refused sizes

Each script stops on sizes that it cannot draw, naming the file, the key and the reason, and leaves no GDS. tests/layout.test runs each case of tests/cases/ through Magic.

| Cell | Cases, each just past its limit |
|---|---|
| bpamp_ota | no sink section, sink fingers 0, sink fingers 3 (odd), sink fingers of 7 um (8 um draws), a cascode of 0.14 um, mirror fingers -1, an n-channel tail, kit nokit |
| bpamp_resistors | no degeneration section, cascode chain of 0 units, mirror chain of -1, l of 0.49 um, l of 0.5 um (body under 0.35 um), kit nokit |
| bpamp_pseudo | no pseudo section, no reset section, 0 and -1 elements, a switch of 0.41 um width, kit nokit |
| bpamp_cload | no load section, cl of 0 and -1, a unit of 1.99 um, 65 units (more than the outline holds), kit nokit |
| bpamp_caparray | (besides the earlier cases) 3 units of 30 um by 2 um, which make no block within 2 to 1 |

## Floorplan

The whole amplifier is placed from the drawn outlines as below, in um with the origin at the lower left. CL lies over the resistors, and the pseudo-resistor cell lies in the gap under the pair.

| Cell | Drawn size | Place (lower left) | Note |
|---|---|---|---|
| bpamp_resistors | 191.32 x 48.75 | (0, 0) | ports on the right edge, facing the OTA |
| bpamp_cload | 159.11 x 28.42 | (11.1, 10.2) | over the resistors, mirrored so that vout faces the OTA |
| bpamp_ota | 118.85 x 41.33 | (201.3, 0) | 10 um channel to the resistors |
| bpamp_caparray, side p | 116.0 x 141.96 | (13.1, 60.75) | fg spine towards the pair |
| bpamp_pseudo | 44.0 x 5.9 | (144.7, 60.75) | under the pair, fgp and fgn on its top edge |
| bpamp_pair | 51.28 x 148.68 | (141.0, 70.6) | 12 um channels to both arrays |
| bpamp_caparray, side n | 116.0 x 141.96 | (204.2, 60.75) | mirrored, fg spine towards the pair |

- Each floating node runs from its array's fg spine across the 12 um channel to the pair's gate spine and down to the pseudo-resistor cell, crossing nothing but its own array's edge.
- The 12 um channel between the rows carries tail, foldp, foldn and vout from the OTA's top edge to the pair and to the side n array's c2, and vref to the side p array's c2 and the pseudo-resistor cell. vout, the supplies, ibias and reset keep to this channel and the one between the resistors and the OTA, away from fgp and fgn.
- The lower row is 320.17 um wide and 48.75 um tall, the upper row 307.0 um wide (right-aligned over the lower one) and 158.5 um tall, from the arrays' lower edge to the pair's top.

The placed cells span 320.17 um by 219.26 um, 70,200 um2, before the 6 um supply band under the lower row (placements from the GDS of bcbc345), against the sizer's margin of 72,000 um2 and the limit of 80,000 um2.

## Top cell (bpamp)

layout/sky130/bpamp.tcl draws the top cell bpamp from the six cells in the floorplan above, with the placements computed from the drawn outlines rather than fixed, so the faulted sizes of signoff's planted faults draw too. The lower row is the resistors with CL over them and the OTA 10 um to their right. The upper row sits 12 um above it, right-aligned to the OTA: array p, the pair over the pseudo-resistor cell (4.05 um between them), and array n mirrored, 12 um from the pair on each side.

- The 12 um channel holds the tracks of tail, foldp, foldn, vout and vref on metal4, with metal3 and metal2 across it. The OTA's nets rise from its top edge on metal3 to their tracks.
- Each array's top-plate spine joins the pair's gate spine on metal5 above the array's own c2 and cw bars, and the gate spine runs down to the pseudo-resistor cell. fgp and fgn cross nothing but their own array and the pair's rings.
- The pair's n-well ring is its source (tail). It leaves at the ring's lower right corner into the channel beside array n. The pair's substrate ring and the arrays' ground go down to vss at the channel's left.
- vss runs on metal4 and vdd on metal5 in a 6 um band under the lower row. vss is the only net on the substrate.
- Every port and fgp and fgn carry labels on metal in the top cell.

The drawn outline is 320.30 um by 225.26 um, 72,148 um2 (signoff's bpamp.area_um2 on the layout of bcbc345). That is 4.9% over the tool's estimate of 68,777 um2 and 0.2% over the sizer's margin of 72,000 um2, within the limit of 80,000 um2. The lower row, the resistors with eight more strips and the OTA with its 4 um cascodes, is now the wider, 320.2 um against the upper row's 307.3 um, and the channels take 31% over the cells' sum rather than the estimate's 25%.

Signoff's rc extraction splits a net at every contact cut. A tap strip with a contact all along it, and a source column with contacts over its whole width, gave the extraction of bpamp 32,744 resistors, 25,338 of them on tail (the pair's source columns, its n-well and its taps), and an operating point of 135 s at fs (`signoff sim` of the op bench with the Sparse solver, before 2a9576f). Tap strips now carry a contact every 2 um, and the pair's and the OTA's columns are contacted over a fifth of the finger (diffcov 20 in the kit's generator). The extraction holds 12,667 resistors and the same operating point takes 18 s (the same run on 2a9576f). The currents are microamperes, so the contacts' resistance is of no consequence.

## Floating nodes' coupling

A net that moves by v with the supply or with the inputs' common mode, and couples dC more to one floating node than to the other, puts v dC/C2 on vout, while the signal reaches vout as C1/C2. So its rejection is C1/dC. A difference in the nodes' coupling to a quiet net changes C_T on one side only, and the common mode then reaches the two sides unequally, with the same rejection C_T/dC in the worst case. Every net is therefore held to the same budget: the stretch rows' 80 dB allow 1e-4 of C1 for the circuit and the layout together, 1.167 fF with C1 of 101 units at the low cap corner (115.5 fF a unit). The schematic takes 0.732 fF of that, its worst psrr being 84.05 dB at ff_hot (studies/supply on bcbc345), so the differences of every net may add up to 0.43 fF. `make couplings`, a stage of `make test`, runs `arbuno couplings build/extracted/bpamp.spice --limit 0.43` on Magic's rc extraction, which sums each floating node's capacitors to every other net over the pieces of both, and fails when the sum of the differences passes the limit (tests/couplings.test, with a netlist whose 0.6 fF of differences was added by hand). On the layout of bcbc345:

| Net (fgp side / fgn side) | fgp, fF | fgn, fF | Difference, fF |
|---|---|---|---|
| vinp / vinn | 737.348 | 737.348 | 0.000 |
| vss | 113.670 | 113.670 | 0.000 |
| tail | 92.858 | 92.815 | 0.042 |
| foldp / foldn | 46.892 | 46.929 | -0.037 |
| fgn / fgp | 36.902 | 36.902 | 0.000 |
| foldn / foldp | 9.583 | 9.559 | 0.024 |
| vref / vout | 7.954 | 7.834 | 0.120 |
| prp1m / prn1m | 0.135 | 0.141 | -0.006 |
| resetb | 0.038 | 0.041 | -0.003 |
| vout / vref | 0.000 | 0.142 | -0.142 |
| sum of the differences | | | 0.375 |

No wire of vdd couples to either node. The pairs vref / vout and vout / vref are the feedback capacitors' ends and the pseudo-resistor cell, where the fgp chain ends on vref and the fgn chain on vout while both wells are on vref. fgp sees 0.272 fF of vref there and fgn 0.129 fF of vref and 0.142 fF of vout, the same in all, so their 0.262 fF is a difference of names rather than of wiring, and neither net moves in the psrr or cmrr bench. With the pair's tracks in the same order in every row, the extraction of the same sizes gave tail 87.1 fF against 97.1 fF, foldn / foldp 13.4 fF against 5.8 fF and vss 113.6 fF against 115.0 fF, 19.2 fF of differences in all. On 97e587b, whose pair was drawn that way, cmrr on the extraction was 66.6 to 68.8 dB.

## Area estimate against the drawn cells

`arbuno size` estimates the area from the outline of each cell as the layout draws it: the arrays from their shape rule (::arbuno::outline::array_shape, which the array's script also uses) and pitch with the drawn margins, the pair and the OTA from their gate area at 4.65 and 2.06 um2 of outline per um2 of gate, the pseudo-resistor cell at 34 um2 a device, the resistors from their strips (pitch, length beyond l, two groups with their dummies, and the ring), and CL from its units. Every transistor and resistor of the netlist is counted (tests/size.test compares the estimate's gates and units with the cells' schematics). CL lies over the resistors, so the two count once, at the larger. The channels add 25%, the ratio of the floorplan's bounding box to the sum of the cells (66,982 against 54,479 um2 is 1.23). The factors were measured on the cells of this run, so the agreement below shows the model's form, not a prediction. tests/layout.test draws the OTA, the resistors, the pseudo-resistor cell and CL from the committed sizes and holds each estimate within 2% of the drawn outline, so a factor that drifts from the drawing is caught.

| Cell | Estimate, um2 | Drawn, um2 (signoff run of bcbc345) |
|---|---|---|
| bpamp_caparray, each | 16,463 | 16,467 |
| bpamp_pair | 7,624 | 7,624 |
| bpamp_ota | 4,857 | 4,911 |
| bpamp_pseudo | 272 | 272 |
| bpamp_resistors | 9,343 | 9,387 |
| bpamp_cload, over the resistors | 4,522 | 4,522 |
| sum of the cells, CL counted once | 55,022 | 55,128 |
| with the channels | 68,777 | 72,148 (top cell) |

The pair's factor was measured again on its taller cell (7,624 um2 over 1,600 um2 of gate, 4.765, against 4.65 before the source track above the top row). CL is now estimated from its rows by the rule that the cell's script also uses (::arbuno::outline::load_shape), the fewest rows of the 9.85 by 8.84 um pitch whose width fits 165 um: with 46 units the last row is short, which a count of units times a unit's area missed by 4.3%. The channels' 25% no longer covers the top cell (Top cell, above).

Other sizes, drawn from the test cases: CL of 17 units is estimated and drawn at 1,765 um2, the pseudo-resistor cell with three elements a side at 544 um2 against 272 um2 (its width is fixed by the script), and 25 resistor units of 0.51 um at 782 um2 against 372 um2 (the ring's margin dominates). The estimate errs high for small cells, which costs nothing at these sizes.

The earlier estimate counted 4.5 um2 of outline per um2 of signal-path gate and left the bias devices out, which overstated the OTA about twice, and it put the arrays in an 11 by 10 block. With the outlines the sizer found room for longer degeneration (89.4 um against 79.3 um) at slightly lower noise, and it now keeps that design at 68,099 um2.

## m= on kit devices

Each kit device is a subcircuit whose mismatch term divides by sqrt(l w mult). An instance with m= keeps mult at 1, so ngspice gives it the mismatch of a single copy. tests/mfactor.test checks this against repeated instances, in one tt run and one tt_mm run of 40 groups of 8 (fixed seed 11):

| Device | Nominal current or capacitance | Spread of m=8 against 8 repeated | Spread of nf=8 against 8 repeated |
|---|---|---|---|
| pfet_01v8_lvt, w = 10 um, l = 2 um | equal within 1e-6 | 3.43 times | 1.12 times |
| cap_mim_m3_1, 8 um by 8 um | equal within 1e-6 | 2.42 times | not applicable |

The ratio expected for m= is sqrt(8) = 2.83. So the schematics never use m=. The pair's schematic has one instance a side with w = 400 and nf = 40, which gives the same current as 80 fingers drawn one by one and the mismatch of their whole area. The array's schematic has one instance a unit.
