* bpamp overload testbench: output offset long after an overload without reset
* Written by arbuno size (arbuno/bench.tcl). Do not edit.
* Figures: late_10ms_mv late_1s_mv
* gmin is 1e-22 S, far below the pseudo-resistors' conductance, so that ngspice's own conductance across each junction does not tie the floating nodes to vref
.option gmin=1e-22
* KLU finds the operating point of the extracted block four times as fast as Sparse 1.3
.option klu
.include bpamp.spice
* vdd is the run's: signoff sets it for each corner ahead of these lines, and a .param here would override it
.param vref=0.85
.param overload={vdd*0.1}
vdd vdd 0 pwl(0 0 1e-05 {vdd})
vss vss 0 0
vref vref 0 dc {vref}
ibias vdd ibias pwl(0 0 1e-05 1e-07)
vreset reset 0 pwl(0 0 1e-05 {vdd} 0.00101 {vdd} 0.0010101 0)
vinp vinp 0 pwl(0 {vref} 0.0020101 {vref} 0.0020102 {vref+overload} 0.0030101 {vref+overload} 0.0030102 {vref})
vinn vinn 0 dc {vref}
xdut vinp vinn vout vref ibias reset vdd vss bpamp
.control
tran 1e-06 1.0030101 0 1e-05 uic
meas tran vout_late_first find v(vout) at=0.0130101
meas tran vout_late_second find v(vout) at=1.0030101
meas tran vref_level find v(vref) at=0.00201
let late_10ms_mv = 1e3 * abs(vout_late_first - vref_level)
let late_1s_mv = 1e3 * abs(vout_late_second - vref_level)
print late_10ms_mv late_1s_mv
.endc
.end
