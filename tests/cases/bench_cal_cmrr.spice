* cmrr stand-in: differential gain 100, common-mode gain 0.01 (80 dB)
.subckt bpamp vinp vinn vout vref ibias vdd vss
eamp vout common vinp vinn 100
ep common half vinp vss 0.005
en half vref vinn vss 0.005
ribias ibias vss 1meg
.ends
