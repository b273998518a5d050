* a netlist without the column
.subckt keel_rwslice pre_n dl dlb vdd vss
C0 dl vss 5f
.ends keel_rwslice
