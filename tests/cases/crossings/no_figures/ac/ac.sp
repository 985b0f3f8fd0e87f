* bpamp ac testbench
.end
