* bpamp, the bandpass amplifier on sky130
* written by arbuno size specs/bpamp.spec --kit sky130 (arbuno/size.tcl); do not edit
.subckt bpamp vinp vinn vout vref ibias reset vdd vss

* CAPACITORS
XC1P_1 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_2 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_3 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_4 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_5 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_6 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_7 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_8 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_9 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_10 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_11 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_12 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_13 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_14 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_15 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_16 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_17 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_18 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_19 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_20 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_21 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_22 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_23 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_24 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_25 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_26 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_27 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_28 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_29 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_30 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_31 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_32 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_33 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_34 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_35 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_36 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_37 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_38 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_39 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_40 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_41 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_42 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_43 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_44 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_45 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_46 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_47 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_48 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_49 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_50 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_51 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_52 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_53 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_54 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_55 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_56 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_57 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_58 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_59 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_60 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_61 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_62 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_63 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_64 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_65 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_66 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_67 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_68 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_69 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_70 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_71 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_72 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_73 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_74 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_75 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_76 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_77 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_78 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_79 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_80 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_81 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_82 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_83 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_84 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_85 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_86 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_87 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_88 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_89 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_90 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_91 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_92 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_93 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_94 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_95 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_96 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_97 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_98 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_99 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_100 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1P_101 fgp vinp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC2P_1 fgp vref sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCWP_1 fgp vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_1 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_2 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_3 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_4 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_5 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_6 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_7 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_8 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_9 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_10 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_11 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_12 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_13 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_14 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_15 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_16 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_17 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_18 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_19 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_20 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_21 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_22 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_23 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_24 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_25 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_26 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_27 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_28 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_29 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_30 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_31 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_32 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_33 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_34 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_35 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_36 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_37 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_38 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_39 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_40 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_41 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_42 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_43 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_44 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_45 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_46 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_47 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_48 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_49 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_50 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_51 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_52 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_53 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_54 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_55 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_56 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_57 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_58 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_59 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_60 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_61 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_62 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_63 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_64 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_65 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_66 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_67 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_68 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_69 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_70 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_71 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_72 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_73 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_74 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_75 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_76 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_77 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_78 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_79 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_80 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_81 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_82 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_83 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_84 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_85 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_86 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_87 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_88 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_89 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_90 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_91 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_92 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_93 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_94 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_95 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_96 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_97 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_98 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_99 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_100 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1N_101 fgn vinn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC2N_1 fgn vout sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCWN_1 fgn vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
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

* PSEUDO-RESISTORS
XPRP1A prp1m prp1m fgp vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPRP1B prp1m prp1m vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPRN1A prn1m prn1m fgn vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPRN1B prn1m prn1m vout vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RESET
XINVP resetb reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINVN resetb reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSWP fgp resetb vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSWN fgn resetb vout vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INPUT PAIR AND TAIL
XINP foldp fgp tail tail sky130_fd_pr__pfet_01v8_lvt w=400 l=2 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18
XINN foldn fgn tail tail sky130_fd_pr__pfet_01v8_lvt w=400 l=2 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18
XTAIL tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=340 l=2 nf=34 ad=49.3 as=52.2 pd=349.86 ps=370.44

* FOLDING SINKS
XSINKP foldp nsink degp vss sky130_fd_pr__nfet_01v8 w=40 l=8 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XSINKN foldn nsink degn vss sky130_fd_pr__nfet_01v8 w=40 l=8 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XRDEGP degp vss vss sky130_fd_pr__res_high_po_0p35 l=89.4
XRDEGN degn vss vss sky130_fd_pr__res_high_po_0p35 l=89.4

* CASCODES AND OUTPUT MIRROR
XCASP mirror ncas foldp vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCASN vout ncas foldn vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMIRP topp mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCASP mirror pcas topp vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMIRN topn mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCASN vout pcas topn vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* BIAS FROM IBIAS
XREF ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPBN pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPCN pcas ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XREPF nsink pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNCF ncas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* SINK REPLICA
XREPC nsink ncas rep0 vss sky130_fd_pr__nfet_01v8 w=10 l=12 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XREPS1 rep0 nsink reps1 vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XREPS2 reps1 nsink reps2 vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XREPS3 reps2 nsink reps3 vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XREPS4 reps3 nsink reps4 vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XREPS5 reps4 nsink repdeg vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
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

* CASCODE GATES
XNCD ncas ncas ncd vss sky130_fd_pr__nfet_01v8 w=10 l=12 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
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
XPCD pcas pcas pcd vdd sky130_fd_pr__pfet_01v8 w=10 l=3 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends bpamp
