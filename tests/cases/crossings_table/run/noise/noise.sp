* bpamp noise testbench
* Figures: vin_uvrms
.end
