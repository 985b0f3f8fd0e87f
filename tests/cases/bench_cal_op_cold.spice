* op stand-in: fgn held only by 1e-20 S to vout and 1e-18 S to vdd, vout at vref
.subckt bpamp vinp vinn vout vref ibias reset vdd vss
rout vout vref 1k
rfgp fgp vref 1meg
rfgn fgn vout 1e20
rleak fgn vdd 1e18
ribias ibias vss 1meg
.ends
