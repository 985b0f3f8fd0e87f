* bpamp_resistors, written by designs/bpamp_sky130/write_cells.tcl from sizes.tcl and the kit file; edit those, not this file
.subckt bpamp_resistors degp degn repdeg ncd pcd vdd vss
XRDEGP degp vss vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRDEGN degn vss vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRREP1 repdeg repr1 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRREP2 repr1 repr2 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRREP3 repr2 repr3 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRREP4 repr3 repr4 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRREP5 repr4 repr5 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRREP6 repr5 repr6 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRREP7 repr6 repr7 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRREP8 repr7 repr8 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRREP9 repr8 repr9 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRREP10 repr9 repr10 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRREP11 repr10 repr11 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRREP12 repr11 repr12 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRREP13 repr12 repr13 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRREP14 repr13 repr14 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRREP15 repr14 repr15 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRREP16 repr15 repr16 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRREP17 repr16 repr17 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRREP18 repr17 repr18 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRREP19 repr18 repr19 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRREP20 repr19 vss vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRNC1 ncd rnc1 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRNC2 rnc1 rnc2 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRNC3 rnc2 rnc3 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRNC4 rnc3 rnc4 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRNC5 rnc4 rnc5 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRNC6 rnc5 rnc6 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRNC7 rnc6 rnc7 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRNC8 rnc7 rnc8 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRNC9 rnc8 rnc9 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRNC10 rnc9 rnc10 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRNC11 rnc10 rnc11 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRNC12 rnc11 rnc12 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRNC13 rnc12 rnc13 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRNC14 rnc13 rnc14 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRNC15 rnc14 rnc15 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRNC16 rnc15 rnc16 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRNC17 rnc16 rnc17 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRNC18 rnc17 rnc18 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRNC19 rnc18 rnc19 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRNC20 rnc19 rnc20 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRNC21 rnc20 rnc21 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRNC22 rnc21 rnc22 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRNC23 rnc22 rnc23 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRNC24 rnc23 rnc24 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRNC25 rnc24 rnc25 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRNC26 rnc25 rnc26 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRNC27 rnc26 rnc27 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRNC28 rnc27 rnc28 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRNC29 rnc28 rnc29 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRNC30 rnc29 rnc30 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRNC31 rnc30 rnc31 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRNC32 rnc31 rnc32 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRNC33 rnc32 rnc33 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRNC34 rnc33 rnc34 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRNC35 rnc34 rnc35 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRNC36 rnc35 rnc36 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRNC37 rnc36 vss vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRPC1 vdd rpc1 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRPC2 rpc1 rpc2 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRPC3 rpc2 rpc3 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRPC4 rpc3 rpc4 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRPC5 rpc4 rpc5 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRPC6 rpc5 rpc6 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRPC7 rpc6 rpc7 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRPC8 rpc7 rpc8 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRPC9 rpc8 rpc9 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRPC10 rpc9 rpc10 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRPC11 rpc10 rpc11 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRPC12 rpc11 rpc12 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRPC13 rpc12 rpc13 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRPC14 rpc13 rpc14 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRPC15 rpc14 rpc15 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRPC16 rpc15 rpc16 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRPC17 rpc16 rpc17 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRPC18 rpc17 rpc18 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRPC19 rpc18 rpc19 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRPC20 rpc19 rpc20 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRPC21 rpc20 rpc21 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRPC22 rpc21 rpc22 vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRPC23 rpc22 pcd vss sky130_fd_pr__res_high_po_0p35 l=89.4
.ends bpamp_resistors
