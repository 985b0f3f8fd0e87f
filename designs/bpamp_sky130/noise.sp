* bpamp noise testbench: input-referred noise
* Written by arbuno size (arbuno/bench.tcl). Do not edit.
* Figures: vin_uvrms
.include bpamp.spice
.param vdd=1.8
.param vref=0.83
vdd vdd 0 dc {vdd}
vss vss 0 0
vref vref 0 dc {vref}
ibias vdd ibias 1e-07
xdut vinp vinn vout vref ibias vdd vss bpamp
vinp vinp 0 dc {vref} ac 1
vinn vinn 0 dc {vref}
.control
noise v(vout) vinp dec 100 10 10000
setplot noise2
let vin_uvrms = 1e6 * inoise_total
print vin_uvrms
.endc
.end
