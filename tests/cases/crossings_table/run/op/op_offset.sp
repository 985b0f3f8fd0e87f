* bpamp op testbench
* Figures: idd_ua fg_offset_mv vout_offset_mv
.end
