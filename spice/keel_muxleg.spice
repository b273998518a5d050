* ============================================================================
* keel_muxleg.spice   One transmission-gate leg of the 4:1 column mux
* ============================================================================

.subckt keel_muxleg sel sel_n bl blb dl dlb vdd vss

* true side
* NMOS passes the write low, PMOS the read level near VDD
xn_bl   bl  sel   dl  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_bl   bl  sel_n dl  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* complement side
xn_blb  blb sel   dlb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_blb  blb sel_n dlb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends keel_muxleg
