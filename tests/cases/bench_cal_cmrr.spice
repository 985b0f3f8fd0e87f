* cmrr stand-in: differential gain 100, common-mode gain 0.01 (80 dB)
.subckt bpamp vinp vinn vout vref ibias reset vdd vss
eamp vout common vinp vinn 100
ep common half vinp vss 0.005
en half vref vinn vss 0.005
ribias ibias vss 1meg
rfgp fgp vref 1meg
rfgn fgn vref 1meg
.ends
