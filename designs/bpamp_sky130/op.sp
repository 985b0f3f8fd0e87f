* bpamp op testbench: supply and branch currents
* Written by arbuno size (arbuno/bench.tcl). Do not edit.
* Figures: idd_ua branch_p_ua branch_n_ua
.include bpamp.spice
.param vdd=1.8
.param vref=0.83
vdd vdd 0 dc {vdd}
vss vss 0 0
vref vref 0 dc {vref}
ibias vdd ibias 1e-07
xdut vinp vinn vout vref ibias vdd vss bpamp
vinp vinp 0 dc {vref}
vinn vinn 0 dc {vref}
.control
op
let idd_ua = -1e6 * i(vdd)
print idd_ua
let branch_p_ua = 1e6 * @m.xdut.xcasp.msky130_fd_pr__nfet_01v8[id]
print branch_p_ua
let branch_n_ua = 1e6 * @m.xdut.xcasn.msky130_fd_pr__nfet_01v8[id]
print branch_n_ua
.endc
.end
