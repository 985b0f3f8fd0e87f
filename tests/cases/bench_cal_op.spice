* op stand-in: 10, 5 and 2 uA loads, reference current to vss, floating nodes at vref
.subckt bpamp vinp vinn vout vref ibias reset vdd vss
rload vdd vss 180k
rp vdd vss 360k
rn vdd vss 900k
ribias ibias vss 1meg
rfgp fgp vref 1meg
rfgn fgn vref 1meg
rout vout vref 1k
.ends
