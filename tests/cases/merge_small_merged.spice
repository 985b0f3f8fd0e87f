* two pieces of fgp, three of fgn, and a supply cut in two
.subckt amp vinp vout vref vdd vss
X0 fgp vinp sky130_fd_pr__cap_mim_m3_1 l=8 w=8
X1 tail fgp foldp tail sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
X2 prp1m prp1m__a_1_2t0 fgp vref sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.35
X3 fgn vout sky130_fd_pr__cap_mim_m3_1 l=8 w=8
Rw5 vdd__label6xt1 vdd 0.2
Rw6 prp1m prp1m__a_1_2t0 3.5
C0 fgp vss 1.2e-15
C1 fgn fgp 0.4e-15
.ends
