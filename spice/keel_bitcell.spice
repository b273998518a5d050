* ============================================================================
* keel_bitcell.spice   Six-transistor cell with symmetric halves
* ============================================================================

.subckt keel_bitcell wl bl blb vdda vss

* cross-coupled pair
* pull-up at minimum size, PU/PG = 1.0, for a large Vt spread in the offset
xpu_q   q  qb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
xpu_qb  qb q  vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
* pull-down 1.0/0.2 um, cell ratio 1.79, and a Vt spread a third of the
* pull-up's, so the pull-up pair sets the offset at every supply and temperature
xpd_q   q  qb vss  vss  sky130_fd_pr__nfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd_qb  qb q  vss  vss  sky130_fd_pr__nfet_01v8 w=1.0 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pass gates
* minimum width, so the half-selected read bump stays near 0.3 V
xpg_q   bl  wl q  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
xpg_qb  blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38

.ends keel_bitcell
