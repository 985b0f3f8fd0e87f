* noise stand-in: 1 Mohm from vinp to the unloaded output, unity gain
.subckt bpamp vinp vinn vout vref ibias vdd vss
rseries vinp vout 1meg
ribias ibias vss 1meg
.ends
