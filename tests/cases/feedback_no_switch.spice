* bpamp without its fgn reset switch
* a refused case for the feedback study's netlist writer
.subckt bpamp vinp vinn vout vref ibias reset vdd vss
XPRN1A prn1m prn1m fgn vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPRN1B prn1m prn1m vout vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bpamp
