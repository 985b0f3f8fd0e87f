* thd stand-in: vout = vref + 100 x + 400 x^2, 0.5 % at 2.5 mV input
.subckt bpamp vinp vinn vout vref ibias reset vdd vss
bout vout vss v = v(vref, vss) + 100 * v(vinp, vinn) + 400 * v(vinp, vinn) * v(vinp, vinn)
ribias ibias vss 1meg
rfgp fgp vref 1meg
rfgn fgn vref 1meg
.ends
