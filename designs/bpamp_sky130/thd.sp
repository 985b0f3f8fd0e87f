* bpamp thd testbench: distortion at the set output swing
* Written by arbuno size (arbuno/bench.tcl). Do not edit.
* Figures: thd_pct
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
.param thd_amplitude=1m
vdd vdd 0 dc {vdd}
vss vss 0 0
vref vref 0 dc {vref}
ibias vdd ibias 1e-07
vreset reset 0 0
xdut vinp vinn vout vref ibias reset vdd vss bpamp
vinp vinp 0 dc {vref} ac 1 sin({vref} {thd_amplitude} 1000 0 0 0)
vinn vinn 0 dc {vref}
.control
op
if v(bench_temp) >= 0
  option gmin=1e-22
end
ac lin 1 1000 1000
let amplitude = 0.25 / mag(v(vout))
alterparam thd_amplitude = $&amplitude
reset
op
if v(bench_temp) >= 0
  option gmin=1e-22
end
tran 1.953125e-06 0.008 0 1.953125e-06
linearize v(vout)
let wave = v(vout)[2048,4095] - mean(v(vout)[2048,4095])
let phase = 2 * pi * 1000 * time[2048,4095]
let re = mean(wave * cos(phase))
let im = mean(wave * sin(phase))
let fundamental = re * re + im * im
let distortion = 0
let order = 2
while order <= 9
  let re = mean(wave * cos(order * phase))
  let im = mean(wave * sin(order * phase))
  let distortion = distortion + re * re + im * im
  let order = order + 1
end
let thd_pct = 100 * sqrt(distortion / fundamental)
print thd_pct
.endc
.end
