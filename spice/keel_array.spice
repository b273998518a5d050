* ============================================================================
* keel_array.spice   Header, 16 x 16 cells, column mux and four slices
* ============================================================================

.subckt keel_array
+ wl0_0 wl0_1 wl0_2 wl0_3 wl1_0 wl1_1 wl1_2 wl1_3 wl2_0 wl2_1 wl2_2 wl2_3 wl3_0 wl3_1 wl3_2 wl3_3
+ wl4_0 wl4_1 wl4_2 wl4_3 wl5_0 wl5_1 wl5_2 wl5_3 wl6_0 wl6_1 wl6_2 wl6_3 wl7_0 wl7_1 wl7_2 wl7_3
+ wl8_0 wl8_1 wl8_2 wl8_3 wl9_0 wl9_1 wl9_2 wl9_3 wl10_0 wl10_1 wl10_2 wl10_3 wl11_0 wl11_1 wl11_2 wl11_3
+ wl12_0 wl12_1 wl12_2 wl12_3 wl13_0 wl13_1 wl13_2 wl13_3 wl14_0 wl14_1 wl14_2 wl14_3 wl15_0 wl15_1 wl15_2 wl15_3
+ pre_n sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3 wen sae
+ din0 din1 din2 din3 dout0 dout1 dout2 dout3 soft_en main_en clamp vdda vdd vss

* The header sits inside the array, because its clamps reach every bitline and
* ngspice misconnects a subcircuit of 100 ports or more without a message.

* header and clamps
xheader soft_en main_en clamp vdd vdda vss bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 keel_header

* columns, bit b of a word in column 4b + addr[1:0], each on the local
* wordlines of its leg
xcol0  wl0_0 wl1_0 wl2_0 wl3_0 wl4_0 wl5_0 wl6_0 wl7_0 wl8_0 wl9_0 wl10_0 wl11_0 wl12_0 wl13_0 wl14_0 wl15_0 pre_n sel0 sel_n0 bl0 blb0 dl0 dlb0 vdda vdd vss keel_column
xcol1  wl0_1 wl1_1 wl2_1 wl3_1 wl4_1 wl5_1 wl6_1 wl7_1 wl8_1 wl9_1 wl10_1 wl11_1 wl12_1 wl13_1 wl14_1 wl15_1 pre_n sel1 sel_n1 bl1 blb1 dl0 dlb0 vdda vdd vss keel_column
xcol2  wl0_2 wl1_2 wl2_2 wl3_2 wl4_2 wl5_2 wl6_2 wl7_2 wl8_2 wl9_2 wl10_2 wl11_2 wl12_2 wl13_2 wl14_2 wl15_2 pre_n sel2 sel_n2 bl2 blb2 dl0 dlb0 vdda vdd vss keel_column
xcol3  wl0_3 wl1_3 wl2_3 wl3_3 wl4_3 wl5_3 wl6_3 wl7_3 wl8_3 wl9_3 wl10_3 wl11_3 wl12_3 wl13_3 wl14_3 wl15_3 pre_n sel3 sel_n3 bl3 blb3 dl0 dlb0 vdda vdd vss keel_column
xcol4  wl0_0 wl1_0 wl2_0 wl3_0 wl4_0 wl5_0 wl6_0 wl7_0 wl8_0 wl9_0 wl10_0 wl11_0 wl12_0 wl13_0 wl14_0 wl15_0 pre_n sel0 sel_n0 bl4 blb4 dl1 dlb1 vdda vdd vss keel_column
xcol5  wl0_1 wl1_1 wl2_1 wl3_1 wl4_1 wl5_1 wl6_1 wl7_1 wl8_1 wl9_1 wl10_1 wl11_1 wl12_1 wl13_1 wl14_1 wl15_1 pre_n sel1 sel_n1 bl5 blb5 dl1 dlb1 vdda vdd vss keel_column
xcol6  wl0_2 wl1_2 wl2_2 wl3_2 wl4_2 wl5_2 wl6_2 wl7_2 wl8_2 wl9_2 wl10_2 wl11_2 wl12_2 wl13_2 wl14_2 wl15_2 pre_n sel2 sel_n2 bl6 blb6 dl1 dlb1 vdda vdd vss keel_column
xcol7  wl0_3 wl1_3 wl2_3 wl3_3 wl4_3 wl5_3 wl6_3 wl7_3 wl8_3 wl9_3 wl10_3 wl11_3 wl12_3 wl13_3 wl14_3 wl15_3 pre_n sel3 sel_n3 bl7 blb7 dl1 dlb1 vdda vdd vss keel_column
xcol8  wl0_0 wl1_0 wl2_0 wl3_0 wl4_0 wl5_0 wl6_0 wl7_0 wl8_0 wl9_0 wl10_0 wl11_0 wl12_0 wl13_0 wl14_0 wl15_0 pre_n sel0 sel_n0 bl8 blb8 dl2 dlb2 vdda vdd vss keel_column
xcol9  wl0_1 wl1_1 wl2_1 wl3_1 wl4_1 wl5_1 wl6_1 wl7_1 wl8_1 wl9_1 wl10_1 wl11_1 wl12_1 wl13_1 wl14_1 wl15_1 pre_n sel1 sel_n1 bl9 blb9 dl2 dlb2 vdda vdd vss keel_column
xcol10 wl0_2 wl1_2 wl2_2 wl3_2 wl4_2 wl5_2 wl6_2 wl7_2 wl8_2 wl9_2 wl10_2 wl11_2 wl12_2 wl13_2 wl14_2 wl15_2 pre_n sel2 sel_n2 bl10 blb10 dl2 dlb2 vdda vdd vss keel_column
xcol11 wl0_3 wl1_3 wl2_3 wl3_3 wl4_3 wl5_3 wl6_3 wl7_3 wl8_3 wl9_3 wl10_3 wl11_3 wl12_3 wl13_3 wl14_3 wl15_3 pre_n sel3 sel_n3 bl11 blb11 dl2 dlb2 vdda vdd vss keel_column
xcol12 wl0_0 wl1_0 wl2_0 wl3_0 wl4_0 wl5_0 wl6_0 wl7_0 wl8_0 wl9_0 wl10_0 wl11_0 wl12_0 wl13_0 wl14_0 wl15_0 pre_n sel0 sel_n0 bl12 blb12 dl3 dlb3 vdda vdd vss keel_column
xcol13 wl0_1 wl1_1 wl2_1 wl3_1 wl4_1 wl5_1 wl6_1 wl7_1 wl8_1 wl9_1 wl10_1 wl11_1 wl12_1 wl13_1 wl14_1 wl15_1 pre_n sel1 sel_n1 bl13 blb13 dl3 dlb3 vdda vdd vss keel_column
xcol14 wl0_2 wl1_2 wl2_2 wl3_2 wl4_2 wl5_2 wl6_2 wl7_2 wl8_2 wl9_2 wl10_2 wl11_2 wl12_2 wl13_2 wl14_2 wl15_2 pre_n sel2 sel_n2 bl14 blb14 dl3 dlb3 vdda vdd vss keel_column
xcol15 wl0_3 wl1_3 wl2_3 wl3_3 wl4_3 wl5_3 wl6_3 wl7_3 wl8_3 wl9_3 wl10_3 wl11_3 wl12_3 wl13_3 wl14_3 wl15_3 pre_n sel3 sel_n3 bl15 blb15 dl3 dlb3 vdda vdd vss keel_column

* slices
xslice0 pre_n wen din0 sae dl0 dlb0 dout0 vdd vss keel_rwslice
xslice1 pre_n wen din1 sae dl1 dlb1 dout1 vdd vss keel_rwslice
xslice2 pre_n wen din2 sae dl2 dlb2 dout2 vdd vss keel_rwslice
xslice3 pre_n wen din3 sae dl3 dlb3 dout3 vdd vss keel_rwslice

.ends keel_array
