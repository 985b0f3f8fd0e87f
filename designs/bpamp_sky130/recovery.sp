* bpamp recovery testbench: output offset after power-up and after an overload
* Written by arbuno size (arbuno/bench.tcl). Do not edit.
* Figures: powerup_mv overload_mv inject_fgp_uv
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
vreset reset 0 pwl(0 0 1e-05 {vdd} 0.00101 {vdd} 0.0010101 0 0.0030101 0 0.0030102 {vdd} 0.0040101 {vdd} 0.0040102 0)
vinp vinp 0 pwl(0 {vref} 0.0020101 {vref} 0.0020102 {vref+overload} 0.0030101 {vref+overload} 0.0030102 {vref})
vinn vinn 0 dc {vref}
xdut vinp vinn vout vref ibias reset vdd vss bpamp
.control
tran 1e-06 0.0050201 0 1e-05 uic
meas tran vout_powerup find v(vout) at=0.00201
meas tran vout_overload find v(vout) at=0.0050101
meas tran fgp_inject find v(xdut.fgp) at=0.0011101
meas tran vref_level find v(vref) at=0.00201
let powerup_mv = 1e3 * abs(vout_powerup - vref_level)
let overload_mv = 1e3 * abs(vout_overload - vref_level)
let inject_fgp_uv = 1e6 * (fgp_inject - vref_level)
print powerup_mv overload_mv inject_fgp_uv
.endc
.end
