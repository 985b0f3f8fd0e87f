* op stand-in: fgp held only by 1e-20 S to vref and the gmin of a reverse-biased junction to vss
.subckt bpamp vinp vinn vout vref ibias reset vdd vss
rout vout vref 1k
rfgp fgp vref 1e20
dfgp vss fgp junction
.model junction d is=1e-30
rfgn fgn vref 1meg
ribias ibias vss 1meg
.ends
