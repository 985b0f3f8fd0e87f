* ac stand-in: 10 Hz to 100 Hz band at 0.5 plus 10 kHz to 100 kHz band at 1, every RC buffered
.subckt bpamp vinp vinn vout vref ibias reset vdd vss
ein input vss vinp vinn 1

* LOW BAND
clow_high input low_high 1.591549u
rlow_high low_high vss 10k
elow_high low_buffer vss low_high vss 1
rlow_low low_buffer low_low 10k
clow_low low_low vss 159.1549n

* HIGH BAND
chigh_high input high_high 1.591549n
rhigh_high high_high vss 10k
ehigh_high high_buffer vss high_high vss 1
rhigh_low high_buffer high_low 10k
chigh_low high_low vss 159.1549p

* SUM
elow vout sum low_low vss 0.5
ehigh sum vref high_low vss 1
ribias ibias vss 1meg
rfgp fgp vref 1meg
rfgn fgn vref 1meg
.ends
