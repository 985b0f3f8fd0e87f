* bpamp psrr testbench: supply rejection
* Written by arbuno size (arbuno/bench.tcl). Do not edit.
* Figures: psrr_db
.include bpamp.spice
.param vdd=1.8
.param vref=0.83
.param psrr_input=1 psrr_supply=0
vdd vdd 0 dc {vdd} ac {psrr_supply}
vss vss 0 0
vref vref 0 dc {vref}
ibias vdd ibias 1e-07
xdut vinp vinn vout vref ibias vdd vss bpamp
vinp vinp 0 dc {vref} ac {psrr_input}
vinn vinn 0 dc {vref}
.control
ac lin 1 1000 1000
set differential = $curplot
alterparam psrr_input = 0
alterparam psrr_supply = 1
reset
ac lin 1 1000 1000
let psrr_db = db({$differential}.v(vout)) - db(v(vout))
print psrr_db
.endc
.end
