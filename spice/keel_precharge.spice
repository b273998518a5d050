* ============================================================================
* keel_precharge.spice   Line-pair precharge and equalizer
* ============================================================================

.subckt keel_precharge pre_n bl blb vdd

* precharge
* 0.84 um restores a written 30 fF line to VDD within 1 ns at ss
xpc_bl   bl  pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpc_blb  blb pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* equalizer
xeq      bl  pre_n blb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends keel_precharge
