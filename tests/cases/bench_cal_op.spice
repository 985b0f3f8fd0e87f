* op stand-in: 10 uA load, 5 uA and 2 uA probe branches, reference current to vss
.subckt bpamp vinp vinn vout vref ibias vdd vss
rload vdd vss 180k
rp vdd vss 360k
rn vdd vss 900k
ribias ibias vss 1meg
rout vout vref 1k
.ends
