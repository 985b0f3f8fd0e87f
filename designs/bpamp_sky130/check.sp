* bpamp check testbench: gain, upper corner and output noise for arbuno check
* Written by arbuno size (arbuno/bench.tcl). Do not edit.
* Figures: gain_db f_high_hz vout_band_uv vout_whole_uv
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
ac dec 50 0.1 10meg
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
noise v(vout) vinp dec 100 10 10000
let vout_band_uv = 1e6 * onoise_total
print vout_band_uv
noise v(vout) vinp dec 20 0.001 1000000000
let vout_whole_uv = 1e6 * onoise_total
print vout_whole_uv
.endc
.end
