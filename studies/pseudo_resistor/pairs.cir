* PSEUDO-RESISTOR PAIRS
* Two diode-connected pfet_01v8 back to back, each body on its own source.
* The drawn variant adds the diffusion that the kit's xschem symbol gives
* one finger (0.29 um beyond the gate). Without it BSIM4v5 falls back on a
* fixed 1e-14 A saturation current for each junction.
.subckt pseudo_bare a b w=0.42 l=1
xleft mid mid a a sky130_fd_pr__pfet_01v8 w={w} l={l}
xright mid mid b b sky130_fd_pr__pfet_01v8 w={w} l={l}
.ends pseudo_bare

.subckt pseudo_drawn a b w=0.42 l=1
xleft mid mid a a sky130_fd_pr__pfet_01v8 w={w} l={l}
+ ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
xright mid mid b b sky130_fd_pr__pfet_01v8 w={w} l={l}
+ ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends pseudo_drawn

* one device alone, diode-connected between a and b
.subckt single_bare a b w=0.42 l=1
xleft b b a a sky130_fd_pr__pfet_01v8 w={w} l={l}
.ends single_bare

.subckt single_drawn a b w=0.42 l=1
xleft b b a a sky130_fd_pr__pfet_01v8 w={w} l={l}
+ ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends single_drawn
