* bpamp op testbench: supply current and the floating nodes' offset
* Written by arbuno size (arbuno/bench.tcl). Do not edit.
* Figures: idd_ua fg_offset_mv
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
vinp vinp 0 dc {vref}
vinn vinn 0 dc {vref}
.control
op
if v(bench_temp) >= 0
  option gmin=1e-22
end
op
let input_dc_na = 1e9 * (abs(i(vinp)) + abs(i(vinn)))
if input_dc_na > 1
  option itl1=1000
  op
  let input_dc_na = 1e9 * (abs(i(vinp)) + abs(i(vinn)))
end
if input_dc_na > 1
  echo error: the operating point drives $&input_dc_na nA into the inputs and is no DC solution
end
let idd_ua = -1e6 * i(vdd)
print idd_ua
let offset_p = 1e3 * abs(v(xdut.fgp) - v(vref))
let offset_n = 1e3 * abs(v(xdut.fgn) - v(vref))
let fg_offset_mv = offset_n
if offset_p > offset_n
  let fg_offset_mv = offset_p
end
print fg_offset_mv
.endc
.end
