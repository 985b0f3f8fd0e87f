* recovery stand-in: the 25.27 mV stand-in without a net named fgp, as an extracted netlist whose labels were lost
.subckt bpamp vinp vinn vout vref ibias reset vdd vss
sreset fgn vref reset vss reset_switch
.model reset_switch sw vt=0.9 vh=0 ron=10 roff=1e15
cfgn fgn vref 1n
rleak fgn target 10meg
vtarget target vref 160m
gheld held vref vinp vref 405n
cheld held vref 1.8n
rheld held vref 1e15
eout vout sum held vref 1
esum sum vref fgn vref 1
ribias ibias vss 1meg
.ends
