* bpamp_cload, written by designs/bpamp_sky130/write_cells.tcl from sizes.tcl and the kit file; edit those, not this file
.subckt bpamp_cload vout vss
XCL_1 vout vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCL_2 vout vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCL_3 vout vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCL_4 vout vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCL_5 vout vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCL_6 vout vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCL_7 vout vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCL_8 vout vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCL_9 vout vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCL_10 vout vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCL_11 vout vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCL_12 vout vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCL_13 vout vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCL_14 vout vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCL_15 vout vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCL_16 vout vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCL_17 vout vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCL_18 vout vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCL_19 vout vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCL_20 vout vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCL_21 vout vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCL_22 vout vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCL_23 vout vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCL_24 vout vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCL_25 vout vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCL_26 vout vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCL_27 vout vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCL_28 vout vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCL_29 vout vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCL_30 vout vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCL_31 vout vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCL_32 vout vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCL_33 vout vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCL_34 vout vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCL_35 vout vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCL_36 vout vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCL_37 vout vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCL_38 vout vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCL_39 vout vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCL_40 vout vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCL_41 vout vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCL_42 vout vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCL_43 vout vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCL_44 vout vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCL_45 vout vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCL_46 vout vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
.ends bpamp_cload
