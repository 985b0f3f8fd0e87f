* bpamp_pair, written by designs/bpamp_sky130/write_cells.tcl from sizes.tcl; edit those, not this file
.subckt bpamp_pair g1 g2 d1 d2 s sub
XM1 d1 g1 s s sky130_fd_pr__pfet_01v8_lvt w=400 l=2 nf=40
XM2 d2 g2 s s sky130_fd_pr__pfet_01v8_lvt w=400 l=2 nf=40
.ends bpamp_pair
