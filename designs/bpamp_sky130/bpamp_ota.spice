* bpamp_ota, written by designs/bpamp_sky130/write_cells.tcl from sizes.tcl and the kit file; edit those, not this file
.subckt bpamp_ota ibias tail foldp foldn vout degp degn repdeg ncd pcd vdd vss
XTAIL tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=340 l=2 nf=34 ad=49.3 as=52.2 pd=349.86 ps=370.44
XSINKP foldp nsink degp vss sky130_fd_pr__nfet_01v8 w=40 l=8 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XSINKN foldn nsink degn vss sky130_fd_pr__nfet_01v8 w=40 l=8 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XCASP mirror ncas foldp vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCASN vout ncas foldn vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMIRP topp mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCASP mirror pcas topp vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMIRN topn mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCASN vout pcas topn vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XREF ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPBN pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPCN pcas ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XREPF nsink pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNCF ncas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XREPC nsink ncas rep0 vss sky130_fd_pr__nfet_01v8 w=10 l=12 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XREPS1 rep0 nsink reps1 vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XREPS2 reps1 nsink reps2 vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XREPS3 reps2 nsink reps3 vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XREPS4 reps3 nsink reps4 vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XREPS5 reps4 nsink repdeg vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNCD ncas ncas ncd vss sky130_fd_pr__nfet_01v8 w=10 l=12 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPCD pcas pcas pcd vdd sky130_fd_pr__pfet_01v8 w=10 l=3 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends bpamp_ota
