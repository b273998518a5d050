* two cells of a column with known node capacitances
* cell 0: q 1.0 fF, qb 1.0 fF; cell 1: q 0.8 fF, qb 0.9 fF

.subckt keel_column wl0 wl1 pre_n bl blb vdda vdd vss
X0 xbit0_q wl0 bl vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.4 as=0.1 ps=1.4 w=0.42 l=0.15
X1 xbit1_q wl1 bl vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.4 as=0.1 ps=1.4 w=0.42 l=0.15
C0 xbit0_q vss 0.4f
C1 xbit0_q__1 vss 0.1f
C2 xbit0_q xbit0_q__1 1f
C3 xbit0_qb vss 0.5f
C4 xbit0_q xbit0_qb 0.3f
C5 vdda xbit0_q 2e-16
C6 vdda xbit0_qb 2e-16
C7 xbit1_q vss 4e-16
C8 xbit1_qb vss
+ 0.6fF
C9 xbit1_q xbit1_qb 0.3f $ coupling inside the cell
* a comment between the capacitors
C10 bl xbit1_q 0.1f
C11 bl blb 5f
.ends keel_column

.subckt keel_other a b
C12 xbit0_q b 5f
.ends keel_other
