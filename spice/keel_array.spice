* ============================================================================
* keel_array.spice   16 x 16 cells, column mux and four slices
* ============================================================================

.subckt keel_array wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3 wen sae
+ din0 din1 din2 din3 dout0 dout1 dout2 dout3
+ bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ vdda vdd vss

* columns, bit b of a word in column 4b + addr[1:0]
xcol0  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sel0 sel_n0 bl0 blb0 dl0 dlb0 vdda vdd vss keel_column
xcol1  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sel1 sel_n1 bl1 blb1 dl0 dlb0 vdda vdd vss keel_column
xcol2  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sel2 sel_n2 bl2 blb2 dl0 dlb0 vdda vdd vss keel_column
xcol3  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sel3 sel_n3 bl3 blb3 dl0 dlb0 vdda vdd vss keel_column
xcol4  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sel0 sel_n0 bl4 blb4 dl1 dlb1 vdda vdd vss keel_column
xcol5  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sel1 sel_n1 bl5 blb5 dl1 dlb1 vdda vdd vss keel_column
xcol6  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sel2 sel_n2 bl6 blb6 dl1 dlb1 vdda vdd vss keel_column
xcol7  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sel3 sel_n3 bl7 blb7 dl1 dlb1 vdda vdd vss keel_column
xcol8  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sel0 sel_n0 bl8 blb8 dl2 dlb2 vdda vdd vss keel_column
xcol9  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sel1 sel_n1 bl9 blb9 dl2 dlb2 vdda vdd vss keel_column
xcol10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sel2 sel_n2 bl10 blb10 dl2 dlb2 vdda vdd vss keel_column
xcol11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sel3 sel_n3 bl11 blb11 dl2 dlb2 vdda vdd vss keel_column
xcol12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sel0 sel_n0 bl12 blb12 dl3 dlb3 vdda vdd vss keel_column
xcol13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sel1 sel_n1 bl13 blb13 dl3 dlb3 vdda vdd vss keel_column
xcol14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sel2 sel_n2 bl14 blb14 dl3 dlb3 vdda vdd vss keel_column
xcol15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sel3 sel_n3 bl15 blb15 dl3 dlb3 vdda vdd vss keel_column

* slices
xslice0 pre_n wen din0 sae dl0 dlb0 dout0 vdd vss keel_rwslice
xslice1 pre_n wen din1 sae dl1 dlb1 dout1 vdd vss keel_rwslice
xslice2 pre_n wen din2 sae dl2 dlb2 dout2 vdd vss keel_rwslice
xslice3 pre_n wen din3 sae dl3 dlb3 dout3 vdd vss keel_rwslice

.ends keel_array
