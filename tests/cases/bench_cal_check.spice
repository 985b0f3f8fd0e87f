* check stand-in: 1 Mohm from vinp to the output, 15.9155 pF to ground (10 kHz)
.subckt bpamp vinp vinn vout vref ibias vdd vss
rseries vinp vout 1meg
cload vout vss 15.91549p
ribias ibias vss 1meg
.ends
