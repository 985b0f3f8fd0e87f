* psrr stand-in: differential gain 100, supply gain 0.1 (60 dB)
.subckt bpamp vinp vinn vout vref ibias reset vdd vss
eamp vout supply vinp vinn 100
esupply supply vref vdd vss 0.1
ribias ibias vss 1meg
rfgp fgp vref 1meg
rfgn fgn vref 1meg
.ends
