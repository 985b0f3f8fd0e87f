* bpamp op testbench
* Figures: vout_v vref_v
.end
