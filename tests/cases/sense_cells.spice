* two levels of subcircuits over kit transistors
.subckt pair a b vdd vss
xn a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xp a b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pair
.subckt stage in out vdd vss
x1 in mid vdd vss pair
X2 mid out vdd vss pair
cload out 0 1f
.ends stage
