* Port order of the tiny routed netlist, as make logic writes it
.subckt tiny_routed clk a d0 d1 y q0
+ q1 vdd vss
.ends tiny_routed
