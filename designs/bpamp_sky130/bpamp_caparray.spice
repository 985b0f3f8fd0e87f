* bpamp_caparray, written by designs/bpamp_sky130/write_cells.tcl from sizes.tcl; edit those, not this file
.subckt bpamp_caparray fg c1 c2 cw gnd
* C1
XC1_1 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_2 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_3 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_4 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_5 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_6 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_7 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_8 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_9 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_10 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_11 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_12 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_13 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_14 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_15 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_16 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_17 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_18 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_19 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_20 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_21 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_22 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_23 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_24 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_25 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_26 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_27 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_28 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_29 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_30 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_31 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_32 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_33 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_34 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_35 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_36 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_37 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_38 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_39 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_40 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_41 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_42 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_43 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_44 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_45 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_46 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_47 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_48 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_49 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_50 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_51 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_52 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_53 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_54 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_55 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_56 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_57 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_58 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_59 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_60 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_61 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_62 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_63 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_64 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_65 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_66 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_67 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_68 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_69 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_70 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_71 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_72 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_73 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_74 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_75 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_76 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_77 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_78 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_79 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_80 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_81 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_82 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_83 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_84 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_85 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_86 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_87 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_88 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_89 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_90 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_91 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_92 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_93 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_94 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_95 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_96 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_97 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_98 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_99 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_100 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1_101 fg c1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* C2
XC2_1 fg c2 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* CW
XCW_1 fg cw sky130_fd_pr__cap_mim_m3_1 w=8 l=8
.ends bpamp_caparray
