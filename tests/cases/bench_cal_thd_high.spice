* thd stand-in: vout = vref + 100 x + 1600 x^2, 2 % at 2.5 mV input
.subckt bpamp vinp vinn vout vref ibias reset vdd vss
bout vout vss v = v(vref, vss) + 100 * v(vinp, vinn) + 1600 * v(vinp, vinn) * v(vinp, vinn)
ribias ibias vss 1meg
rfgp fgp vref 1meg
rfgn fgn vref 1meg
.ends
