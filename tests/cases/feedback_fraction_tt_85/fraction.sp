* bpamp DC feedback fraction of the fgn side
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include "/opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice"
.include "/opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice"
.include "/opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice"
.include "/opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice"
.include "/opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice"
.include "/opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice"
.include "/opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice"
.include "/opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice"
.include "/opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice"
.include "/opt/pdk/sky130A/libs.tech/combined/corners/tt.spice"
.include "/opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice"
.include "/opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice"
.include "/opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice"
.temp 85
* Written by arbuno size (arbuno/bench.tcl). Do not edit.
* Figures: fgn_low_v fgn_high_v vout_low_v vout_high_v
* gmin is 1e-22 S, far below the pseudo-resistors' conductance, so that ngspice's own conductance across each junction does not tie the floating nodes to vref. Below 0 C no operating point converges at that gmin: the analyses run at 1e-14 S, and baidp and baidn, 1e-13 S there and 0 S above, stand in for the state that the reset leaves, fgp at vref and fgn at vout's DC level.
.option gmin=1e-14
btemp bench_temp 0 v=temper
rtemp bench_temp 0 1
baidp xdut.fgp vref i=(temper < 0 ? 1e-13 : 0) * (v(xdut.fgp) - v(vref))
baidn xdut.fgn vout i=(temper < 0 ? 1e-13 : 0) * (v(xdut.fgn) - v(vout))
* KLU finds the operating point of the extracted block four times as fast as Sparse 1.3
.option klu
.include "bpamp.spice"
* vdd is the run's: signoff sets it for each corner ahead of these lines, and a .param here would override it
.param vref=0.85
vdd vdd 0 dc {vdd}
vss vss 0 0
vref vref 0 dc {vref}
ibias vdd ibias 1e-07
vreset reset 0 0
.param forced=0
vforce vout 0 dc {vref+forced}
xdut vinp vinn vout vref ibias reset vdd vss bpamp
vinp vinp 0 dc {vref}
vinn vinn 0 dc {vref}
.control
alterparam forced = -0.01
reset
op
if v(bench_temp) >= 0
  option gmin=1e-22
end
op
let fgn_low_v = v(xdut.fgn)
let vout_low_v = v(vout)
print fgn_low_v vout_low_v
alterparam forced = 0.01
reset
op
if v(bench_temp) >= 0
  option gmin=1e-22
end
op
let fgn_high_v = v(xdut.fgn)
let vout_high_v = v(vout)
print fgn_high_v vout_high_v
.endc
.param vdd=1.80
.end
