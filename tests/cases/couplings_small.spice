* A small rc extraction around the two floating nodes, with pieces named as Magic names them
X1 tail fgp foldp tail sky130_fd_pr__pfet_01v8_lvt w=10 l=2
R1 fgp__a fgp__b 3.2
C1 fgp__a vinp__x 2e-15
C2 fgp__b vinp 1e-15
C3 fgn vinn__y 3e-15
C4 fgp tail__q 10.2f
C5 fgn__c tail 10.0f
C6 fgp foldn 1.1e-15
C7 fgn foldp 1.0e-15
C8 fgn vref 0.3f
C9 fgp__b fgn__c 5f
C10 fgp__a fgp__b 9f
C11 vdd vss 4f
