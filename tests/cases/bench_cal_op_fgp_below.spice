* op stand-in: fgp 40 mV below vref and fgn 25 mV above
.subckt bpamp vinp vinn vout vref ibias reset vdd vss
vfgp fgp vref -40m
vfgn fgn vref 25m
rout vout vref 1k
ribias ibias vss 1meg
.ends
