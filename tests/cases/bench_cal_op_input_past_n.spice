* op stand-in: the loads of bench_cal_op and 1.05 nA from vdd at 1.8 V into vinn at 0.8 V
.subckt bpamp vinp vinn vout vref ibias reset vdd vss
rload vdd vss 180k
rp vdd vss 360k
rn vdd vss 900k
ribias ibias vss 1meg
rfgp fgp vref 1meg
rfgn fgn vref 1meg
rout vout vref 1k
rin vdd vinn 952.38meg
.ends
