* The same extraction with the two floating nodes swapped, a small rc extraction around the two floating nodes, with pieces named as Magic names them
X1 tail fgn foldp tail sky130_fd_pr__pfet_01v8_lvt w=10 l=2
R1 fgn__a fgn__b 3.2
C1 fgn__a vinp__x 2e-15
C2 fgn__b vinp 1e-15
C3 fgp vinn__y 3e-15
C4 fgn tail__q 10.2f
C5 fgp__c tail 10.0f
C6 fgn foldn 1.1e-15
C7 fgp foldp 1.0e-15
C8 fgp vref 0.3f
C9 fgn__b fgp__c 5f
C10 fgn__a fgn__b 9f
C11 vdd vss 4f
