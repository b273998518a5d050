* ============================================================================
* keel_writedriver.spice   Cross-coupled data-line write driver
* ============================================================================

.subckt keel_writedriver wen din dl dlb vdd vss

* data inverter
* small, din settles well before wen
xinv_p   din_n din   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_n   din_n din   vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-downs
* The wen device sits next to the data line, so while the driver is off each
* line sees the same junction whatever din holds.
* 1.5 um stacks flip a cell with about 80 % of the pulse left at sf and 60 %
* at ss, where the data-line pull-down is slowest
xen_dl   dl    wen   sdl   vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58
xdat_dl  sdl   din_n vss   vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58
xen_dlb  dlb   wen   sdlb  vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58
xdat_dlb sdlb  din   vss   vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58

* cross-coupled pull-ups
* The pull-ups are not gated by wen, because in a read they only hold the
* higher line at VDD.
* 0.84 um, as the precharge devices, holds the other line high
xup_dl   dl    dlb   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xup_dlb  dlb   dl    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends keel_writedriver
