* Port order with a clock leaf output that the tiny routed netlist lacks
.subckt tiny_routed clk a d0 d1 y q0 q1 aclk vdd vss
.ends tiny_routed
