* ============================================================================
* keel_sense.spice   StrongARM sense amplifier with output latch
* ============================================================================

.subckt keel_sense sae dl dlb dout vdd vss

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------

* tail
* 1.5 um limits the input overdrive, which lowers the latch pair's share of
* the offset, and still regenerates within 0.4 ns at ss
xtail   tail  sae  vss   vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58

* input pair
* 3/0.5 um for about 3.3 mV of threshold sigma a device
xin_a   xa    dl   tail  vss sky130_fd_pr__nfet_01v8 w=3    l=0.5  ad=0.87   as=0.87   pd=6.58  ps=6.58
xin_b   xb    dlb  tail  vss sky130_fd_pr__nfet_01v8 w=3    l=0.5  ad=0.87   as=0.87   pd=6.58  ps=6.58

* cross-coupled NMOS
* Their threshold mismatch reaches the input almost undivided, because the
* input pair sees the full data-line level. 6/0.3 um holds it near 3 mV.
xln_a   la    lb   xa    vss sky130_fd_pr__nfet_01v8 w=6    l=0.3  ad=1.74   as=1.74   pd=12.58 ps=12.58
xln_b   lb    la   xb    vss sky130_fd_pr__nfet_01v8 w=6    l=0.3  ad=1.74   as=1.74   pd=12.58 ps=12.58

* cross-coupled PMOS
* 2 um for the restore edge, their mismatch is divided by about ten
xlp_a   la    lb   vdd   vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xlp_b   lb    la   vdd   vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58

* reset of outputs and inner nodes
* minimum width, the reset has the whole sae low phase
xrs_la  la    sae  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrs_lb  lb    sae  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrs_xa  xa    sae  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrs_xb  xb    sae  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Output latch
* ----------------------------------------------------------------------------

* NAND set-reset latch
* la low sets q, lb low clears it, and both high in reset hold it.
* la and lb drive the lower NMOS of each stack, whose channel is on in either
* held state, and a 0.5 um PMOS. The held state then moves the offset by
* 1 mV at most. A 0.64 um PMOS moves it by 2.5 mV at ff.
xna_pa  q     la   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
xna_pb  q     qb   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xna_nb  q     qb   na    vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xna_na  na    la   vss   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

xnb_pa  qb    lb   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
xnb_pb  qb    q    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnb_nb  qb    q    nb    vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xnb_na  nb    lb   vss   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* output driver
* 2/1 um drives 10 fF, latch and driver within 0.5 ns at ss
xdrv_p  dout  qb   vdd   vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xdrv_n  dout  qb   vss   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

.ends keel_sense
