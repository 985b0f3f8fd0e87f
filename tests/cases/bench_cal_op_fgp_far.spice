* op stand-in: fgp 30 mV and fgn 12 mV above vref
.subckt bpamp vinp vinn vout vref ibias reset vdd vss
vfgp fgp vref 30m
vfgn fgn vref 12m
rout vout vref 1k
ribias ibias vss 1meg
.ends
