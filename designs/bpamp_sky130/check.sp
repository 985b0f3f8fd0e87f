* bpamp check testbench: gain, upper corner and output noise for arbuno check
* Written by arbuno size (arbuno/bench.tcl). Do not edit.
* Figures: gain_db f_high_hz vout_band_uv vout_whole_uv branch_p_ua branch_n_ua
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
op
let branch_p_ua = 1e6 * @m.xdut.xcasp.msky130_fd_pr__nfet_01v8[id]
print branch_p_ua
let branch_n_ua = 1e6 * @m.xdut.xcasn.msky130_fd_pr__nfet_01v8[id]
print branch_n_ua
ac dec 50 1e-09 10000000
let gain = db(v(vout))
meas ac gain_db max gain
let edge = gain_db - 3
let index = 0
let peak = 0
while index < length(gain)
  if gain[index] > gain[peak]
    let peak = index
  end
  let index = index + 1
end
let f_peak = real(frequency[peak])
meas ac f_high_hz when gain=edge fall=1 from=$&f_peak
* ngspice has no noise analysis with KLU
option sparse
noise v(vout) vinp dec 100 10 10000
let vout_band_uv = 1e6 * onoise_total
print vout_band_uv
noise v(vout) vinp dec 20 0.001 1000000000
let vout_whole_uv = 1e6 * onoise_total
print vout_whole_uv
.endc
.end
