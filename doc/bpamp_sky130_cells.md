# First cells of the SKY130 bandpass amplifier

The input pair and one side's capacitor array set the amplifier's noise, gain accuracy and most of its area, so we draw them first. Both are drawn by Magic Tcl scripts in layout/sky130/ from designs/bpamp_sky130/sizes.tcl, which `arbuno size` writes from the specification. The kit's generators draw each transistor and capacitor, and our scripts place, connect and label them. No kit cell is copied.

Build one cell with `make build/gds/bpamp_pair.gds` (or `bpamp_caparray`). The figures below come from the signoff run in `make test` on commit a37492e, on the sizes that the tool wrote.

## Input pair (bpamp_pair)

| Port | Description |
|---|---|
| g1, g2 | gates of device 1 and device 2 |
| d1, d2 | drains |
| s | common source, which is also the n-well |
| sub | substrate tie (p-tap ring) |

Each device is pfet_01v8_lvt, W = 400 um and L = 2 um, drawn as 40 fingers of 10 um. The fingers are grouped into units of 4 that share diffusion (source, drain, source, drain, source), so each unit has its drains inside and its sources at both ends. The 20 units form 10 rows of 2 in a checkerboard, and both devices have their centroid at the centre of the array. Every row has a dummy unit at each end with all its terminals on s, so each active unit sees the same neighbours.

The script picks the rows and columns as the squarest outline with an even count of each, which the checkerboard needs for a common centroid. A finger count that cannot be split into an even number of units is refused.

Routing runs on metal2 tracks along each row: source, drain 1 and drain 2 over the devices, and gate 1 and gate 2 above the gate contacts. Metal3 spines join the rows, with device 1 on the left and device 2 on the right. The pair sits in its own n-well inside an n-tap ring that the source tracks tie to s, and a p-tap ring outside carries sub. LU.3 wants an n-tap within 15 um of every p-diffusion, so a tap strip also runs between the rows.

The outline is 51.3 um by 145.0 um (7,438 um2 in the signoff run). Ten rows of two units are the squarest outline with an even count of rows and of columns, so the cell is tall. Wiring capacitance from the extraction:

| Nets | Capacitance |
|---|---|
| g1 to s, g2 to s | 86.8 fF, 96.7 fF |
| d1 to g1, d2 to g2 | 47.1 fF, 47.1 fF |
| g1 to d2, g2 to d1 | 13.1 fF, 5.5 fF |
| g1 to g2 | 36.9 fF |
| s to sub | 680 fF |

The gate-to-source wiring of the two devices differs by 9.9 fF. The gate 2 track is the one nearer the tap strip above each row, which is the likely cause. Against a C_T of about 15.6 pF this moves the two sides' gain by under 0.1%.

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

## m= on kit devices

Each kit device is a subcircuit whose mismatch term divides by sqrt(l w mult). An instance with m= keeps mult at 1, so ngspice gives it the mismatch of a single copy. tests/mfactor.test checks this against repeated instances, in one tt run and one tt_mm run of 40 groups of 8 (fixed seed 11):

| Device | Nominal current or capacitance | Spread of m=8 against 8 repeated | Spread of nf=8 against 8 repeated |
|---|---|---|---|
| pfet_01v8_lvt, w = 10 um, l = 2 um | equal within 1e-6 | 3.43 times | 1.12 times |
| cap_mim_m3_1, 8 um by 8 um | equal within 1e-6 | 2.42 times | not applicable |

The ratio expected for m= is sqrt(8) = 2.83. So the schematics never use m=. The pair's schematic has one instance a side with w = 400 and nf = 40, which gives the same current as 80 fingers drawn one by one and the mismatch of their whole area. The array's schematic has one instance a unit.
