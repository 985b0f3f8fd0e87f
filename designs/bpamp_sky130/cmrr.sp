* bpamp cmrr testbench: common-mode rejection
* Written by arbuno size (arbuno/bench.tcl). Do not edit.
* Figures: cmrr_db
.include bpamp.spice
.param vdd=1.8
.param vref=0.83
.param cmrr_differential=0.5 cmrr_common=0
vdd vdd 0 dc {vdd}
vss vss 0 0
vref vref 0 dc {vref}
ibias vdd ibias 1e-07
xdut vinp vinn vout vref ibias vdd vss bpamp
vinp vinp 0 dc {vref} ac {cmrr_common+cmrr_differential}
vinn vinn 0 dc {vref} ac {cmrr_common-cmrr_differential}
.control
ac lin 1 1000 1000
set differential = $curplot
alterparam cmrr_differential = 0
alterparam cmrr_common = 1
reset
ac lin 1 1000 1000
let cmrr_db = db({$differential}.v(vout)) - db(v(vout))
print cmrr_db
.endc
.end
