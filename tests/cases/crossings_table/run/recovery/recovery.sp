* bpamp recovery testbench
* Figures: powerup_mv overload_mv
.end
