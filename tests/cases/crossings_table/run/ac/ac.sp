* bpamp ac testbench
* Figures: gain_db f_high_hz f_low_hz
.end
