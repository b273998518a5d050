* ============================================================================
* keel_predecoder.spice   Row and column decode with wordline drivers
* ============================================================================

.subckt keel_predecoder row0 row1 row2 row3 col0 col1 wl_en col_en clear
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3 vdd vss

* ----------------------------------------------------------------------------
* Address complements
* ----------------------------------------------------------------------------

* minimum size
xrow_n0_pu row_n0 row0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrow_n0_pd row_n0 row0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrow_n1_pu row_n1 row1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrow_n1_pd row_n1 row1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrow_n2_pu row_n2 row2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrow_n2_pd row_n2 row2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrow_n3_pu row_n3 row3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrow_n3_pd row_n3 row3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcol_n0_pu col_n0 col0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcol_n0_pd col_n0 col0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcol_n1_pu col_n1 col1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcol_n1_pd col_n1 col1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Row predecode
* ----------------------------------------------------------------------------

* NAND drives one inverter, inverter drives four final NAND inputs and 5 fF

* lower pair, row1 and row0
xlower_n0_pa lower_n0     row_n0   vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlower_n0_pb lower_n0     row_n1   vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlower_n0_na lower_n0     row_n0   lower_n0_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlower_n0_nb lower_n0_mid row_n1   vss          vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlower0_pu   lower0       lower_n0 vdd          vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
xlower0_pd   lower0       lower_n0 vss          vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xlower_n1_pa lower_n1     row0     vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlower_n1_pb lower_n1     row_n1   vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlower_n1_na lower_n1     row0     lower_n1_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlower_n1_nb lower_n1_mid row_n1   vss          vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlower1_pu   lower1       lower_n1 vdd          vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
xlower1_pd   lower1       lower_n1 vss          vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xlower_n2_pa lower_n2     row_n0   vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlower_n2_pb lower_n2     row1     vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlower_n2_na lower_n2     row_n0   lower_n2_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlower_n2_nb lower_n2_mid row1     vss          vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlower2_pu   lower2       lower_n2 vdd          vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
xlower2_pd   lower2       lower_n2 vss          vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xlower_n3_pa lower_n3     row0     vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlower_n3_pb lower_n3     row1     vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlower_n3_na lower_n3     row0     lower_n3_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlower_n3_nb lower_n3_mid row1     vss          vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlower3_pu   lower3       lower_n3 vdd          vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
xlower3_pd   lower3       lower_n3 vss          vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* upper pair, row3 and row2
xupper_n0_pa upper_n0     row_n2   vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xupper_n0_pb upper_n0     row_n3   vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xupper_n0_na upper_n0     row_n2   upper_n0_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xupper_n0_nb upper_n0_mid row_n3   vss          vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xupper0_pu   upper0       upper_n0 vdd          vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
xupper0_pd   upper0       upper_n0 vss          vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xupper_n1_pa upper_n1     row2     vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xupper_n1_pb upper_n1     row_n3   vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xupper_n1_na upper_n1     row2     upper_n1_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xupper_n1_nb upper_n1_mid row_n3   vss          vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xupper1_pu   upper1       upper_n1 vdd          vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
xupper1_pd   upper1       upper_n1 vss          vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xupper_n2_pa upper_n2     row_n2   vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xupper_n2_pb upper_n2     row3     vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xupper_n2_na upper_n2     row_n2   upper_n2_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xupper_n2_nb upper_n2_mid row3     vss          vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xupper2_pu   upper2       upper_n2 vdd          vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
xupper2_pd   upper2       upper_n2 vss          vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xupper_n3_pa upper_n3     row2     vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xupper_n3_pb upper_n3     row3     vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xupper_n3_na upper_n3     row2     upper_n3_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xupper_n3_nb upper_n3_mid row3     vss          vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xupper3_pu   upper3       upper_n3 vdd          vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
xupper3_pd   upper3       upper_n3 vss          vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Wordline drivers
* ----------------------------------------------------------------------------

* 16 driver inputs, about 100 fF, with a whole cycle to settle
xclear_n_pu  clear_n       clear    vdd           vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58
xclear_n_pd  clear_n       clear    vss           vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58

* Every row has a final NAND3 with wl_en nearest the output and a NAND2 with
* clear_n (wl = selected & wl_en | clear).
* final NAND small, wl_en drives 16 of them
* driver pull-up 4 um for 34 fF in about 0.1 ns at ss, clear pull-up minimum

* wordline 0
xword_n0_pa  word_n0       wl_en    vdd           vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78
xword_n0_pb  word_n0       lower0   vdd           vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78
xword_n0_pc  word_n0       upper0   vdd           vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78
xword_n0_na  word_n0       wl_en    word_n0_mid1  vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
xword_n0_nb  word_n0_mid1  lower0   word_n0_mid2  vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
xword_n0_nc  word_n0_mid2  upper0   vss           vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
xwl0_pa      wl0           word_n0  vdd           vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58
xwl0_pb      wl0           clear_n  vdd           vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwl0_na      wl0           word_n0  wl0_mid       vss sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 ad=0.696  as=0.696  pd=5.38 ps=5.38
xwl0_nb      wl0_mid       clear_n  vss           vss sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 ad=0.696  as=0.696  pd=5.38 ps=5.38

* wordline 1
xword_n1_pa  word_n1       wl_en    vdd           vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78
xword_n1_pb  word_n1       lower1   vdd           vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78
xword_n1_pc  word_n1       upper0   vdd           vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78
xword_n1_na  word_n1       wl_en    word_n1_mid1  vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
xword_n1_nb  word_n1_mid1  lower1   word_n1_mid2  vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
xword_n1_nc  word_n1_mid2  upper0   vss           vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
xwl1_pa      wl1           word_n1  vdd           vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58
xwl1_pb      wl1           clear_n  vdd           vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwl1_na      wl1           word_n1  wl1_mid       vss sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 ad=0.696  as=0.696  pd=5.38 ps=5.38
xwl1_nb      wl1_mid       clear_n  vss           vss sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 ad=0.696  as=0.696  pd=5.38 ps=5.38

* wordline 2
xword_n2_pa  word_n2       wl_en    vdd           vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78
xword_n2_pb  word_n2       lower2   vdd           vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78
xword_n2_pc  word_n2       upper0   vdd           vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78
xword_n2_na  word_n2       wl_en    word_n2_mid1  vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
xword_n2_nb  word_n2_mid1  lower2   word_n2_mid2  vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
xword_n2_nc  word_n2_mid2  upper0   vss           vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
xwl2_pa      wl2           word_n2  vdd           vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58
xwl2_pb      wl2           clear_n  vdd           vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwl2_na      wl2           word_n2  wl2_mid       vss sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 ad=0.696  as=0.696  pd=5.38 ps=5.38
xwl2_nb      wl2_mid       clear_n  vss           vss sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 ad=0.696  as=0.696  pd=5.38 ps=5.38

* wordline 3
xword_n3_pa  word_n3       wl_en    vdd           vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78
xword_n3_pb  word_n3       lower3   vdd           vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78
xword_n3_pc  word_n3       upper0   vdd           vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78
xword_n3_na  word_n3       wl_en    word_n3_mid1  vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
xword_n3_nb  word_n3_mid1  lower3   word_n3_mid2  vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
xword_n3_nc  word_n3_mid2  upper0   vss           vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
xwl3_pa      wl3           word_n3  vdd           vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58
xwl3_pb      wl3           clear_n  vdd           vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwl3_na      wl3           word_n3  wl3_mid       vss sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 ad=0.696  as=0.696  pd=5.38 ps=5.38
xwl3_nb      wl3_mid       clear_n  vss           vss sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 ad=0.696  as=0.696  pd=5.38 ps=5.38

* wordline 4
xword_n4_pa  word_n4       wl_en    vdd           vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78
xword_n4_pb  word_n4       lower0   vdd           vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78
xword_n4_pc  word_n4       upper1   vdd           vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78
xword_n4_na  word_n4       wl_en    word_n4_mid1  vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
xword_n4_nb  word_n4_mid1  lower0   word_n4_mid2  vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
xword_n4_nc  word_n4_mid2  upper1   vss           vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
xwl4_pa      wl4           word_n4  vdd           vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58
xwl4_pb      wl4           clear_n  vdd           vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwl4_na      wl4           word_n4  wl4_mid       vss sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 ad=0.696  as=0.696  pd=5.38 ps=5.38
xwl4_nb      wl4_mid       clear_n  vss           vss sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 ad=0.696  as=0.696  pd=5.38 ps=5.38

* wordline 5
xword_n5_pa  word_n5       wl_en    vdd           vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78
xword_n5_pb  word_n5       lower1   vdd           vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78
xword_n5_pc  word_n5       upper1   vdd           vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78
xword_n5_na  word_n5       wl_en    word_n5_mid1  vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
xword_n5_nb  word_n5_mid1  lower1   word_n5_mid2  vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
xword_n5_nc  word_n5_mid2  upper1   vss           vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
xwl5_pa      wl5           word_n5  vdd           vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58
xwl5_pb      wl5           clear_n  vdd           vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwl5_na      wl5           word_n5  wl5_mid       vss sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 ad=0.696  as=0.696  pd=5.38 ps=5.38
xwl5_nb      wl5_mid       clear_n  vss           vss sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 ad=0.696  as=0.696  pd=5.38 ps=5.38

* wordline 6
xword_n6_pa  word_n6       wl_en    vdd           vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78
xword_n6_pb  word_n6       lower2   vdd           vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78
xword_n6_pc  word_n6       upper1   vdd           vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78
xword_n6_na  word_n6       wl_en    word_n6_mid1  vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
xword_n6_nb  word_n6_mid1  lower2   word_n6_mid2  vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
xword_n6_nc  word_n6_mid2  upper1   vss           vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
xwl6_pa      wl6           word_n6  vdd           vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58
xwl6_pb      wl6           clear_n  vdd           vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwl6_na      wl6           word_n6  wl6_mid       vss sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 ad=0.696  as=0.696  pd=5.38 ps=5.38
xwl6_nb      wl6_mid       clear_n  vss           vss sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 ad=0.696  as=0.696  pd=5.38 ps=5.38

* wordline 7
xword_n7_pa  word_n7       wl_en    vdd           vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78
xword_n7_pb  word_n7       lower3   vdd           vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78
xword_n7_pc  word_n7       upper1   vdd           vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78
xword_n7_na  word_n7       wl_en    word_n7_mid1  vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
xword_n7_nb  word_n7_mid1  lower3   word_n7_mid2  vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
xword_n7_nc  word_n7_mid2  upper1   vss           vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
xwl7_pa      wl7           word_n7  vdd           vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58
xwl7_pb      wl7           clear_n  vdd           vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwl7_na      wl7           word_n7  wl7_mid       vss sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 ad=0.696  as=0.696  pd=5.38 ps=5.38
xwl7_nb      wl7_mid       clear_n  vss           vss sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 ad=0.696  as=0.696  pd=5.38 ps=5.38

* wordline 8
xword_n8_pa  word_n8       wl_en    vdd           vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78
xword_n8_pb  word_n8       lower0   vdd           vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78
xword_n8_pc  word_n8       upper2   vdd           vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78
xword_n8_na  word_n8       wl_en    word_n8_mid1  vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
xword_n8_nb  word_n8_mid1  lower0   word_n8_mid2  vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
xword_n8_nc  word_n8_mid2  upper2   vss           vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
xwl8_pa      wl8           word_n8  vdd           vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58
xwl8_pb      wl8           clear_n  vdd           vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwl8_na      wl8           word_n8  wl8_mid       vss sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 ad=0.696  as=0.696  pd=5.38 ps=5.38
xwl8_nb      wl8_mid       clear_n  vss           vss sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 ad=0.696  as=0.696  pd=5.38 ps=5.38

* wordline 9
xword_n9_pa  word_n9       wl_en    vdd           vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78
xword_n9_pb  word_n9       lower1   vdd           vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78
xword_n9_pc  word_n9       upper2   vdd           vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78
xword_n9_na  word_n9       wl_en    word_n9_mid1  vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
xword_n9_nb  word_n9_mid1  lower1   word_n9_mid2  vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
xword_n9_nc  word_n9_mid2  upper2   vss           vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
xwl9_pa      wl9           word_n9  vdd           vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58
xwl9_pb      wl9           clear_n  vdd           vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwl9_na      wl9           word_n9  wl9_mid       vss sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 ad=0.696  as=0.696  pd=5.38 ps=5.38
xwl9_nb      wl9_mid       clear_n  vss           vss sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 ad=0.696  as=0.696  pd=5.38 ps=5.38

* wordline 10
xword_n10_pa word_n10      wl_en    vdd           vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78
xword_n10_pb word_n10      lower2   vdd           vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78
xword_n10_pc word_n10      upper2   vdd           vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78
xword_n10_na word_n10      wl_en    word_n10_mid1 vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
xword_n10_nb word_n10_mid1 lower2   word_n10_mid2 vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
xword_n10_nc word_n10_mid2 upper2   vss           vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
xwl10_pa     wl10          word_n10 vdd           vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58
xwl10_pb     wl10          clear_n  vdd           vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwl10_na     wl10          word_n10 wl10_mid      vss sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 ad=0.696  as=0.696  pd=5.38 ps=5.38
xwl10_nb     wl10_mid      clear_n  vss           vss sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 ad=0.696  as=0.696  pd=5.38 ps=5.38

* wordline 11
xword_n11_pa word_n11      wl_en    vdd           vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78
xword_n11_pb word_n11      lower3   vdd           vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78
xword_n11_pc word_n11      upper2   vdd           vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78
xword_n11_na word_n11      wl_en    word_n11_mid1 vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
xword_n11_nb word_n11_mid1 lower3   word_n11_mid2 vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
xword_n11_nc word_n11_mid2 upper2   vss           vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
xwl11_pa     wl11          word_n11 vdd           vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58
xwl11_pb     wl11          clear_n  vdd           vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwl11_na     wl11          word_n11 wl11_mid      vss sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 ad=0.696  as=0.696  pd=5.38 ps=5.38
xwl11_nb     wl11_mid      clear_n  vss           vss sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 ad=0.696  as=0.696  pd=5.38 ps=5.38

* wordline 12
xword_n12_pa word_n12      wl_en    vdd           vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78
xword_n12_pb word_n12      lower0   vdd           vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78
xword_n12_pc word_n12      upper3   vdd           vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78
xword_n12_na word_n12      wl_en    word_n12_mid1 vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
xword_n12_nb word_n12_mid1 lower0   word_n12_mid2 vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
xword_n12_nc word_n12_mid2 upper3   vss           vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
xwl12_pa     wl12          word_n12 vdd           vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58
xwl12_pb     wl12          clear_n  vdd           vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwl12_na     wl12          word_n12 wl12_mid      vss sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 ad=0.696  as=0.696  pd=5.38 ps=5.38
xwl12_nb     wl12_mid      clear_n  vss           vss sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 ad=0.696  as=0.696  pd=5.38 ps=5.38

* wordline 13
xword_n13_pa word_n13      wl_en    vdd           vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78
xword_n13_pb word_n13      lower1   vdd           vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78
xword_n13_pc word_n13      upper3   vdd           vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78
xword_n13_na word_n13      wl_en    word_n13_mid1 vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
xword_n13_nb word_n13_mid1 lower1   word_n13_mid2 vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
xword_n13_nc word_n13_mid2 upper3   vss           vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
xwl13_pa     wl13          word_n13 vdd           vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58
xwl13_pb     wl13          clear_n  vdd           vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwl13_na     wl13          word_n13 wl13_mid      vss sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 ad=0.696  as=0.696  pd=5.38 ps=5.38
xwl13_nb     wl13_mid      clear_n  vss           vss sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 ad=0.696  as=0.696  pd=5.38 ps=5.38

* wordline 14
xword_n14_pa word_n14      wl_en    vdd           vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78
xword_n14_pb word_n14      lower2   vdd           vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78
xword_n14_pc word_n14      upper3   vdd           vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78
xword_n14_na word_n14      wl_en    word_n14_mid1 vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
xword_n14_nb word_n14_mid1 lower2   word_n14_mid2 vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
xword_n14_nc word_n14_mid2 upper3   vss           vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
xwl14_pa     wl14          word_n14 vdd           vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58
xwl14_pb     wl14          clear_n  vdd           vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwl14_na     wl14          word_n14 wl14_mid      vss sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 ad=0.696  as=0.696  pd=5.38 ps=5.38
xwl14_nb     wl14_mid      clear_n  vss           vss sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 ad=0.696  as=0.696  pd=5.38 ps=5.38

* wordline 15
xword_n15_pa word_n15      wl_en    vdd           vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78
xword_n15_pb word_n15      lower3   vdd           vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78
xword_n15_pc word_n15      upper3   vdd           vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78
xword_n15_na word_n15      wl_en    word_n15_mid1 vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
xword_n15_nb word_n15_mid1 lower3   word_n15_mid2 vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
xword_n15_nc word_n15_mid2 upper3   vss           vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98 ps=2.98
xwl15_pa     wl15          word_n15 vdd           vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58
xwl15_pb     wl15          clear_n  vdd           vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwl15_na     wl15          word_n15 wl15_mid      vss sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 ad=0.696  as=0.696  pd=5.38 ps=5.38
xwl15_nb     wl15_mid      clear_n  vss           vss sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 ad=0.696  as=0.696  pd=5.38 ps=5.38

* ----------------------------------------------------------------------------
* Column decode
* ----------------------------------------------------------------------------

* sel and sel_n each drive eight pass gates of 0.84 um and 6 fF of wire

* column 0
xcolumn_n0_pa column_n0      col_en    vdd            vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcolumn_n0_pb column_n0      col_n0    vdd            vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcolumn_n0_pc column_n0      col_n1    vdd            vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcolumn_n0_na column_n0      col_en    column_n0_mid1 vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xcolumn_n0_nb column_n0_mid1 col_n0    column_n0_mid2 vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xcolumn_n0_nc column_n0_mid2 col_n1    vss            vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xsel0_pu      sel0           column_n0 vdd            vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
xsel0_pd      sel0           column_n0 vss            vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xcolumn0_pu   column0        column_n0 vdd            vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcolumn0_pd   column0        column_n0 vss            vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel_n0_pu    sel_n0         column0   vdd            vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
xsel_n0_pd    sel_n0         column0   vss            vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* column 1
xcolumn_n1_pa column_n1      col_en    vdd            vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcolumn_n1_pb column_n1      col0      vdd            vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcolumn_n1_pc column_n1      col_n1    vdd            vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcolumn_n1_na column_n1      col_en    column_n1_mid1 vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xcolumn_n1_nb column_n1_mid1 col0      column_n1_mid2 vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xcolumn_n1_nc column_n1_mid2 col_n1    vss            vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xsel1_pu      sel1           column_n1 vdd            vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
xsel1_pd      sel1           column_n1 vss            vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xcolumn1_pu   column1        column_n1 vdd            vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcolumn1_pd   column1        column_n1 vss            vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel_n1_pu    sel_n1         column1   vdd            vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
xsel_n1_pd    sel_n1         column1   vss            vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* column 2
xcolumn_n2_pa column_n2      col_en    vdd            vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcolumn_n2_pb column_n2      col_n0    vdd            vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcolumn_n2_pc column_n2      col1      vdd            vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcolumn_n2_na column_n2      col_en    column_n2_mid1 vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xcolumn_n2_nb column_n2_mid1 col_n0    column_n2_mid2 vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xcolumn_n2_nc column_n2_mid2 col1      vss            vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xsel2_pu      sel2           column_n2 vdd            vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
xsel2_pd      sel2           column_n2 vss            vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xcolumn2_pu   column2        column_n2 vdd            vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcolumn2_pd   column2        column_n2 vss            vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel_n2_pu    sel_n2         column2   vdd            vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
xsel_n2_pd    sel_n2         column2   vss            vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* column 3
xcolumn_n3_pa column_n3      col_en    vdd            vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcolumn_n3_pb column_n3      col0      vdd            vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcolumn_n3_pc column_n3      col1      vdd            vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcolumn_n3_na column_n3      col_en    column_n3_mid1 vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xcolumn_n3_nb column_n3_mid1 col0      column_n3_mid2 vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xcolumn_n3_nc column_n3_mid2 col1      vss            vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xsel3_pu      sel3           column_n3 vdd            vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
xsel3_pd      sel3           column_n3 vss            vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xcolumn3_pu   column3        column_n3 vdd            vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcolumn3_pd   column3        column_n3 vss            vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel_n3_pu    sel_n3         column3   vdd            vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
xsel_n3_pd    sel_n3         column3   vss            vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* estimated wire loads, explicit C
cwl_en   wl_en   vss 5f
clower0  lower0  vss 5f
clower1  lower1  vss 5f
clower2  lower2  vss 5f
clower3  lower3  vss 5f
cupper0  upper0  vss 5f
cupper1  upper1  vss 5f
cupper2  upper2  vss 5f
cupper3  upper3  vss 5f
csel0    sel0    vss 6f
csel1    sel1    vss 6f
csel2    sel2    vss 6f
csel3    sel3    vss 6f
csel_n0  sel_n0  vss 6f
csel_n1  sel_n1  vss 6f
csel_n2  sel_n2  vss 6f
csel_n3  sel_n3  vss 6f

.ends keel_predecoder
