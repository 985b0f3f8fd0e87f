* check stand-in: 1 Mohm from vinp to the output, 15.9155 pF to ground (10 kHz), 5 uA and 2 uA probe branches
.subckt bpamp vinp vinn vout vref ibias reset vdd vss
rseries vinp vout 1meg
cload vout vss 15.91549p
rp vdd vss 360k
rn vdd vss 900k
ribias ibias vss 1meg
rfgp fgp vref 1meg
rfgn fgn vref 1meg
.ends
