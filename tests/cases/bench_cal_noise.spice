* noise stand-in: 1 Mohm from vinp to the unloaded output, unity gain
.subckt bpamp vinp vinn vout vref ibias reset vdd vss
rseries vinp vout 1meg
ribias ibias vss 1meg
rfgp fgp vref 1meg
rfgn fgn vref 1meg
.ends
