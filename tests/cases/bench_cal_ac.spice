* ac stand-in: 10 Hz high-pass, divider of 0.1 (-20 dB), 20 kHz low-pass
.subckt bpamp vinp vinn vout vref ibias reset vdd vss
ein high_in vss vinp vinn 1
chigh high_in high 1.591549u
rhigh high vss 10k
ehigh divider_in vss high vss 1
rtop divider_in divider 9k
rbottom divider vss 1k
edivider low_in vss divider vss 1
rlow low_in low 10k
clow low vss 795.7747p
eout vout vref low vss 1
ribias ibias vss 1meg
rfgp fgp vref 1meg
rfgn fgn vref 1meg
.ends
