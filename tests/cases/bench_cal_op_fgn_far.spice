* op stand-in: fgp 12 mV and fgn 30 mV above vref
.subckt bpamp vinp vinn vout vref ibias reset vdd vss
vfgp fgp vref 12m
vfgn fgn vref 30m
rout vout vref 1k
ribias ibias vss 1meg
.ends
