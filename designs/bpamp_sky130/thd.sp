* bpamp thd testbench: distortion at the set output swing
* Written by arbuno size (arbuno/bench.tcl). Do not edit.
* Figures: thd_pct
.include bpamp.spice
.param vdd=1.8
.param vref=0.83
.param thd_amplitude=1m
vdd vdd 0 dc {vdd}
vss vss 0 0
vref vref 0 dc {vref}
ibias vdd ibias 1e-07
xdut vinp vinn vout vref ibias vdd vss bpamp
vinp vinp 0 dc {vref} ac 1 sin({vref} {thd_amplitude} 1000 0 0 0)
vinn vinn 0 dc {vref}
.control
ac lin 1 1000 1000
let amplitude = 0.25 / mag(v(vout))
alterparam thd_amplitude = $&amplitude
reset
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
