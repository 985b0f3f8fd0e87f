* A reduced amplifier netlist for the supply study's split, one device of each group and one beside them
.subckt bpamp vinp vinn vout vref ibias reset vdd vss
XTAIL tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=340 l=2 nf=34
XPB pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1
XREPF nsink pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1
XNCF ncas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1
XCASP mirror ncas foldp vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1
XMIRP topp mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=8 nf=1
XMCASP mirror pcas topp vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1
XMIRN topn mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=8 nf=1
XMCASN vout pcas topn vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1
XRPC1 vdd rpc1 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XPCD pcas pcas pcd vdd sky130_fd_pr__pfet_01v8 w=10 l=3 nf=1
XINVP resetb reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XINVN resetb reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
.ends bpamp
