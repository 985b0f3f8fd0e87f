* bpamp noise testbench: input-referred noise
* Written by arbuno size (arbuno/bench.tcl). Do not edit.
* Figures: vin_uvrms
* gmin is 1e-22 S, far below the pseudo-resistors' conductance, so that ngspice's own conductance across each junction does not tie the floating nodes to vref. Below 0 C no operating point converges at that gmin: the analyses run at 1e-14 S, and baidp and baidn, 1e-13 S there and 0 S above, stand in for the state that the reset leaves, fgp at vref and fgn at vout's DC level.
.option gmin=1e-14
btemp bench_temp 0 v=temper
rtemp bench_temp 0 1
baidp xdut.fgp vref i=(temper < 0 ? 1e-13 : 0) * (v(xdut.fgp) - v(vref))
baidn xdut.fgn vout i=(temper < 0 ? 1e-13 : 0) * (v(xdut.fgn) - v(vout))
* KLU finds the operating point of the extracted block four times as fast as Sparse 1.3
.option klu
.include bpamp.spice
* vdd is the run's: signoff sets it for each corner ahead of these lines, and a .param here would override it
.param vref=0.85
vdd vdd 0 dc {vdd}
vss vss 0 0
vref vref 0 dc {vref}
ibias vdd ibias 1e-07
vreset reset 0 0
xdut vinp vinn vout vref ibias reset vdd vss bpamp
vinp vinp 0 dc {vref} ac 1
vinn vinn 0 dc {vref}
.control
op
if v(bench_temp) >= 0
  option gmin=1e-22
end
* ngspice has no noise analysis with KLU
option sparse
noise v(vout) vinp dec 100 10 10000
setplot noise2
let vin_uvrms = 1e6 * inoise_total
print vin_uvrms
.endc
.end
