* a column whose capacitor value is not a number
.subckt keel_column wl0 bl blb vdda vss
C0 xbit0_q vss 0.5f
C1 xbit0_qb vss half
.ends keel_column
