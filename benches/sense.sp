KEEL sense margin: reads of group 0

* ============================================================================
* sense.sp   Read swing at sense enable, group 0
* ============================================================================

.include ../spice/keel_column.spice
.include ../spice/keel_rwslice.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vsupply vdd  0 {vdd}
vbench  vddb 0 {vdd}

* ----------------------------------------------------------------------------
* Clock and inputs
* ----------------------------------------------------------------------------

* The clock starts high, as after a rising edge at 0 ns. It runs at 4 ns
* through the wake, rising at 7, 11, 15, 19 and 23 ns, and at 10 ns for the
* reads, rising at 33 and 43 ns. The short cycles matter only to the logic,
* because the header and array are held on and keel_timing is gated off until
* ready, and the sequencer still steps correctly on a 2.2 ns clock at every
* corner of the bench. The first falling edge stays at 5 ns to give the rst_n
* release its recovery time. Every input changes 2 ns after a rising edge, as
* the flow's input delay allows, rst_n included.
vclk     clk_in     0 pwl(0     {vdd}  4.95n {vdd}  5.05n 0      6.95n 0      7.05n {vdd}
+                          8.95n {vdd}  9.05n 0      10.95n 0     11.05n {vdd}
+                          12.95n {vdd} 13.05n 0     14.95n 0     15.05n {vdd}
+                          16.95n {vdd} 17.05n 0     18.95n 0     19.05n {vdd}
+                          20.95n {vdd} 21.05n 0     22.95n 0     23.05n {vdd}
+                          27.95n {vdd} 28.05n 0     32.95n 0     33.05n {vdd}
+                          37.95n {vdd} 38.05n 0     42.95n 0     43.05n {vdd}
+                          47.95n {vdd} 48.05n 0)
xbuf_clk clk_in     0 0 vddb vddb clk sky130_fd_sc_hd__buf_2

* reset released at 2 ns, wake sampled in DOWN at 11 ns, READY from 23 ns
vrst_n   rst_n_in   0 pwl(0 0  2n 0  2.1n {vdd})
vwake    wake_in    0 pwl(0 0  9n 0  9.1n {vdd})

* word 33 (row 8, column 1) at 33 ns, word 26 (row 6, column 2) at 43 ns
vce      ce_in      0 pwl(0 0  25n 0  25.1n {vdd}  45n {vdd}  45.1n 0)
vaddr0   addr0_in   0 pwl(0 0  25n 0  25.1n {vdd}  35n {vdd}  35.1n 0)
vaddr1   addr1_in   0 pwl(0 0  35n 0  35.1n {vdd})
vaddr3   addr3_in   0 pwl(0 0  35n 0  35.1n {vdd})
vaddr4   addr4_in   0 pwl(0 0  35n 0  35.1n {vdd})
vaddr5   addr5_in   0 pwl(0 0  25n 0  25.1n {vdd}  35n {vdd}  35.1n 0)

xbuf_rst_n rst_n_in 0 0 vddb vddb rst_n sky130_fd_sc_hd__buf_2
xbuf_wake  wake_in  0 0 vddb vddb wake  sky130_fd_sc_hd__buf_2
xbuf_ce    ce_in    0 0 vddb vddb ce    sky130_fd_sc_hd__buf_2
xbuf_addr0 addr0_in 0 0 vddb vddb addr0 sky130_fd_sc_hd__buf_2
xbuf_addr1 addr1_in 0 0 vddb vddb addr1 sky130_fd_sc_hd__buf_2
xbuf_addr3 addr3_in 0 0 vddb vddb addr3 sky130_fd_sc_hd__buf_2
xbuf_addr4 addr4_in 0 0 vddb vddb addr4 sky130_fd_sc_hd__buf_2
xbuf_addr5 addr5_in 0 0 vddb vddb addr5 sky130_fd_sc_hd__buf_2

* inputs held low
xbuf_func  0        0 0 vddb vddb func  sky130_fd_sc_hd__buf_2
xbuf_we    0        0 0 vddb vddb we    sky130_fd_sc_hd__buf_2
xbuf_addr2 0        0 0 vddb vddb addr2 sky130_fd_sc_hd__buf_2
xbuf_din0  0        0 0 vddb vddb din0  sky130_fd_sc_hd__buf_2
xbuf_din1  0        0 0 vddb vddb din1  sky130_fd_sc_hd__buf_2
xbuf_din2  0        0 0 vddb vddb din2  sky130_fd_sc_hd__buf_2
xbuf_din3  0        0 0 vddb vddb din3  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------

* The routed keel_logic is added to the deck by benches/sense.py. Its
* sequencer outputs other than ready are loaded and left unused, because the
* header is held on.
xlogic clk rst_n wake func ce we addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3
+ soft_unused main_unused clamp_unused clear_unused ready mode rd wr row0 row1 row2 row3 col0 col1
+ dq0 dq1 dq2 dq3 aclk vdd 0 keel_logic

csoft_unused  soft_unused  0 5f
cmain_unused  main_unused  0 5f
cclamp_unused clamp_unused 0 5f
cclear_unused clear_unused 0 5f
cmode         mode         0 5f

* ----------------------------------------------------------------------------
* Held levels
* ----------------------------------------------------------------------------

xbuf_soft  vddb 0 0 vddb vddb soft_en sky130_fd_sc_hd__buf_2
xbuf_main  vddb 0 0 vddb vddb main_en sky130_fd_sc_hd__buf_2
xbuf_clamp 0    0 0 vddb vddb clamp   sky130_fd_sc_hd__buf_2
xbuf_clear 0    0 0 vddb vddb clear   sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Timing, decode and header
* ----------------------------------------------------------------------------

xtiming aclk rd wr ready pre_n col_en sae wen vdd 0 keel_timing

xpredecoder row0 row1 row2 row3 col0 col1 col_en clear
+ wl0_0 wl0_1 wl0_2 wl0_3 wl1_0 wl1_1 wl1_2 wl1_3 wl2_0 wl2_1 wl2_2 wl2_3 wl3_0 wl3_1 wl3_2 wl3_3
+ wl4_0 wl4_1 wl4_2 wl4_3 wl5_0 wl5_1 wl5_2 wl5_3 wl6_0 wl6_1 wl6_2 wl6_3 wl7_0 wl7_1 wl7_2 wl7_3
+ wl8_0 wl8_1 wl8_2 wl8_3 wl9_0 wl9_1 wl9_2 wl9_3 wl10_0 wl10_1 wl10_2 wl10_3 wl11_0 wl11_1 wl11_2 wl11_3
+ wl12_0 wl12_1 wl12_2 wl12_3 wl13_0 wl13_1 wl13_2 wl13_3 wl14_0 wl14_1 wl14_2 wl14_3 wl15_0 wl15_1 wl15_2 wl15_3
+ sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3 vdd 0 keel_predecoder

xheader soft_en main_en clamp vdd vdda 0
+ bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 keel_header

* ----------------------------------------------------------------------------
* Columns and slices
* ----------------------------------------------------------------------------

xcol0  wl0_0 wl1_0 wl2_0 wl3_0 wl4_0 wl5_0 wl6_0 wl7_0 wl8_0 wl9_0 wl10_0 wl11_0 wl12_0 wl13_0 wl14_0 wl15_0 pre_n sel0 sel_n0 bl0  blb0  dl0 dlb0 vdda vdd 0 keel_column
xcol1  wl0_1 wl1_1 wl2_1 wl3_1 wl4_1 wl5_1 wl6_1 wl7_1 wl8_1 wl9_1 wl10_1 wl11_1 wl12_1 wl13_1 wl14_1 wl15_1 pre_n sel1 sel_n1 bl1  blb1  dl0 dlb0 vdda vdd 0 keel_column
xcol2  wl0_2 wl1_2 wl2_2 wl3_2 wl4_2 wl5_2 wl6_2 wl7_2 wl8_2 wl9_2 wl10_2 wl11_2 wl12_2 wl13_2 wl14_2 wl15_2 pre_n sel2 sel_n2 bl2  blb2  dl0 dlb0 vdda vdd 0 keel_column
xcol3  wl0_3 wl1_3 wl2_3 wl3_3 wl4_3 wl5_3 wl6_3 wl7_3 wl8_3 wl9_3 wl10_3 wl11_3 wl12_3 wl13_3 wl14_3 wl15_3 pre_n sel3 sel_n3 bl3  blb3  dl0 dlb0 vdda vdd 0 keel_column
xcol4  wl0_0 wl1_0 wl2_0 wl3_0 wl4_0 wl5_0 wl6_0 wl7_0 wl8_0 wl9_0 wl10_0 wl11_0 wl12_0 wl13_0 wl14_0 wl15_0 pre_n sel0 sel_n0 bl4  blb4  dl1 dlb1 vdda vdd 0 keel_column
xcol5  wl0_1 wl1_1 wl2_1 wl3_1 wl4_1 wl5_1 wl6_1 wl7_1 wl8_1 wl9_1 wl10_1 wl11_1 wl12_1 wl13_1 wl14_1 wl15_1 pre_n sel1 sel_n1 bl5  blb5  dl1 dlb1 vdda vdd 0 keel_column
xcol6  wl0_2 wl1_2 wl2_2 wl3_2 wl4_2 wl5_2 wl6_2 wl7_2 wl8_2 wl9_2 wl10_2 wl11_2 wl12_2 wl13_2 wl14_2 wl15_2 pre_n sel2 sel_n2 bl6  blb6  dl1 dlb1 vdda vdd 0 keel_column
xcol7  wl0_3 wl1_3 wl2_3 wl3_3 wl4_3 wl5_3 wl6_3 wl7_3 wl8_3 wl9_3 wl10_3 wl11_3 wl12_3 wl13_3 wl14_3 wl15_3 pre_n sel3 sel_n3 bl7  blb7  dl1 dlb1 vdda vdd 0 keel_column
xcol8  wl0_0 wl1_0 wl2_0 wl3_0 wl4_0 wl5_0 wl6_0 wl7_0 wl8_0 wl9_0 wl10_0 wl11_0 wl12_0 wl13_0 wl14_0 wl15_0 pre_n sel0 sel_n0 bl8  blb8  dl2 dlb2 vdda vdd 0 keel_column
xcol9  wl0_1 wl1_1 wl2_1 wl3_1 wl4_1 wl5_1 wl6_1 wl7_1 wl8_1 wl9_1 wl10_1 wl11_1 wl12_1 wl13_1 wl14_1 wl15_1 pre_n sel1 sel_n1 bl9  blb9  dl2 dlb2 vdda vdd 0 keel_column
xcol10 wl0_2 wl1_2 wl2_2 wl3_2 wl4_2 wl5_2 wl6_2 wl7_2 wl8_2 wl9_2 wl10_2 wl11_2 wl12_2 wl13_2 wl14_2 wl15_2 pre_n sel2 sel_n2 bl10 blb10 dl2 dlb2 vdda vdd 0 keel_column
xcol11 wl0_3 wl1_3 wl2_3 wl3_3 wl4_3 wl5_3 wl6_3 wl7_3 wl8_3 wl9_3 wl10_3 wl11_3 wl12_3 wl13_3 wl14_3 wl15_3 pre_n sel3 sel_n3 bl11 blb11 dl2 dlb2 vdda vdd 0 keel_column
xcol12 wl0_0 wl1_0 wl2_0 wl3_0 wl4_0 wl5_0 wl6_0 wl7_0 wl8_0 wl9_0 wl10_0 wl11_0 wl12_0 wl13_0 wl14_0 wl15_0 pre_n sel0 sel_n0 bl12 blb12 dl3 dlb3 vdda vdd 0 keel_column
xcol13 wl0_1 wl1_1 wl2_1 wl3_1 wl4_1 wl5_1 wl6_1 wl7_1 wl8_1 wl9_1 wl10_1 wl11_1 wl12_1 wl13_1 wl14_1 wl15_1 pre_n sel1 sel_n1 bl13 blb13 dl3 dlb3 vdda vdd 0 keel_column
xcol14 wl0_2 wl1_2 wl2_2 wl3_2 wl4_2 wl5_2 wl6_2 wl7_2 wl8_2 wl9_2 wl10_2 wl11_2 wl12_2 wl13_2 wl14_2 wl15_2 pre_n sel2 sel_n2 bl14 blb14 dl3 dlb3 vdda vdd 0 keel_column
xcol15 wl0_3 wl1_3 wl2_3 wl3_3 wl4_3 wl5_3 wl6_3 wl7_3 wl8_3 wl9_3 wl10_3 wl11_3 wl12_3 wl13_3 wl14_3 wl15_3 pre_n sel3 sel_n3 bl15 blb15 dl3 dlb3 vdda vdd 0 keel_column

xslice0 pre_n wen dq0 sae dl0 dlb0 dout0 vdd 0 keel_rwslice
xslice1 pre_n wen dq1 sae dl1 dlb1 dout1 vdd 0 keel_rwslice
xslice2 pre_n wen dq2 sae dl2 dlb2 dout2 vdd 0 keel_rwslice
xslice3 pre_n wen dq3 sae dl3 dlb3 dout3 vdd 0 keel_rwslice

cdout0 dout0 0 10f
cdout1 dout1 0 10f
cdout2 dout2 0 10f
cdout3 dout3 0 10f

* ----------------------------------------------------------------------------
* Initial state
* ----------------------------------------------------------------------------

* dout starts low before the read of the 1
.ic v(xslice0.xsense.q)=0  v(xslice0.xsense.qb)={vdd}
.ic v(xslice1.xsense.q)=0  v(xslice1.xsense.qb)={vdd}
.ic v(xslice2.xsense.q)=0  v(xslice2.xsense.qb)={vdd}
.ic v(xslice3.xsense.q)=0  v(xslice3.xsense.qb)={vdd}

* cells
* Word 33 (row 8, column 1) holds a 1 and word 26 (row 6, column 2) a 0 in
* bit 0. The other cells of those two columns hold the opposite value, so
* their leakage works against the read.
.ic v(xcol0.xbit0.q)=0           v(xcol0.xbit0.qb)={vdd}
.ic v(xcol0.xbit1.q)={vdd}       v(xcol0.xbit1.qb)=0
.ic v(xcol0.xbit2.q)=0           v(xcol0.xbit2.qb)={vdd}
.ic v(xcol0.xbit3.q)={vdd}       v(xcol0.xbit3.qb)=0
.ic v(xcol0.xbit4.q)=0           v(xcol0.xbit4.qb)={vdd}
.ic v(xcol0.xbit5.q)={vdd}       v(xcol0.xbit5.qb)=0
.ic v(xcol0.xbit6.q)=0           v(xcol0.xbit6.qb)={vdd}
.ic v(xcol0.xbit7.q)={vdd}       v(xcol0.xbit7.qb)=0
.ic v(xcol0.xbit8.q)=0           v(xcol0.xbit8.qb)={vdd}
.ic v(xcol0.xbit9.q)={vdd}       v(xcol0.xbit9.qb)=0
.ic v(xcol0.xbit10.q)=0          v(xcol0.xbit10.qb)={vdd}
.ic v(xcol0.xbit11.q)={vdd}      v(xcol0.xbit11.qb)=0
.ic v(xcol0.xbit12.q)=0          v(xcol0.xbit12.qb)={vdd}
.ic v(xcol0.xbit13.q)={vdd}      v(xcol0.xbit13.qb)=0
.ic v(xcol0.xbit14.q)=0          v(xcol0.xbit14.qb)={vdd}
.ic v(xcol0.xbit15.q)={vdd}      v(xcol0.xbit15.qb)=0

.ic v(xcol1.xbit0.q)=0           v(xcol1.xbit0.qb)={vdd}
.ic v(xcol1.xbit1.q)=0           v(xcol1.xbit1.qb)={vdd}
.ic v(xcol1.xbit2.q)=0           v(xcol1.xbit2.qb)={vdd}
.ic v(xcol1.xbit3.q)=0           v(xcol1.xbit3.qb)={vdd}
.ic v(xcol1.xbit4.q)=0           v(xcol1.xbit4.qb)={vdd}
.ic v(xcol1.xbit5.q)=0           v(xcol1.xbit5.qb)={vdd}
.ic v(xcol1.xbit6.q)=0           v(xcol1.xbit6.qb)={vdd}
.ic v(xcol1.xbit7.q)=0           v(xcol1.xbit7.qb)={vdd}
.ic v(xcol1.xbit8.q)={vdd}       v(xcol1.xbit8.qb)=0
.ic v(xcol1.xbit9.q)=0           v(xcol1.xbit9.qb)={vdd}
.ic v(xcol1.xbit10.q)=0          v(xcol1.xbit10.qb)={vdd}
.ic v(xcol1.xbit11.q)=0          v(xcol1.xbit11.qb)={vdd}
.ic v(xcol1.xbit12.q)=0          v(xcol1.xbit12.qb)={vdd}
.ic v(xcol1.xbit13.q)=0          v(xcol1.xbit13.qb)={vdd}
.ic v(xcol1.xbit14.q)=0          v(xcol1.xbit14.qb)={vdd}
.ic v(xcol1.xbit15.q)=0          v(xcol1.xbit15.qb)={vdd}

.ic v(xcol2.xbit0.q)={vdd}       v(xcol2.xbit0.qb)=0
.ic v(xcol2.xbit1.q)={vdd}       v(xcol2.xbit1.qb)=0
.ic v(xcol2.xbit2.q)={vdd}       v(xcol2.xbit2.qb)=0
.ic v(xcol2.xbit3.q)={vdd}       v(xcol2.xbit3.qb)=0
.ic v(xcol2.xbit4.q)={vdd}       v(xcol2.xbit4.qb)=0
.ic v(xcol2.xbit5.q)={vdd}       v(xcol2.xbit5.qb)=0
.ic v(xcol2.xbit6.q)=0           v(xcol2.xbit6.qb)={vdd}
.ic v(xcol2.xbit7.q)={vdd}       v(xcol2.xbit7.qb)=0
.ic v(xcol2.xbit8.q)={vdd}       v(xcol2.xbit8.qb)=0
.ic v(xcol2.xbit9.q)={vdd}       v(xcol2.xbit9.qb)=0
.ic v(xcol2.xbit10.q)={vdd}      v(xcol2.xbit10.qb)=0
.ic v(xcol2.xbit11.q)={vdd}      v(xcol2.xbit11.qb)=0
.ic v(xcol2.xbit12.q)={vdd}      v(xcol2.xbit12.qb)=0
.ic v(xcol2.xbit13.q)={vdd}      v(xcol2.xbit13.qb)=0
.ic v(xcol2.xbit14.q)={vdd}      v(xcol2.xbit14.qb)=0
.ic v(xcol2.xbit15.q)={vdd}      v(xcol2.xbit15.qb)=0

.ic v(xcol3.xbit0.q)={vdd}       v(xcol3.xbit0.qb)=0
.ic v(xcol3.xbit1.q)=0           v(xcol3.xbit1.qb)={vdd}
.ic v(xcol3.xbit2.q)={vdd}       v(xcol3.xbit2.qb)=0
.ic v(xcol3.xbit3.q)=0           v(xcol3.xbit3.qb)={vdd}
.ic v(xcol3.xbit4.q)={vdd}       v(xcol3.xbit4.qb)=0
.ic v(xcol3.xbit5.q)=0           v(xcol3.xbit5.qb)={vdd}
.ic v(xcol3.xbit6.q)={vdd}       v(xcol3.xbit6.qb)=0
.ic v(xcol3.xbit7.q)=0           v(xcol3.xbit7.qb)={vdd}
.ic v(xcol3.xbit8.q)={vdd}       v(xcol3.xbit8.qb)=0
.ic v(xcol3.xbit9.q)=0           v(xcol3.xbit9.qb)={vdd}
.ic v(xcol3.xbit10.q)={vdd}      v(xcol3.xbit10.qb)=0
.ic v(xcol3.xbit11.q)=0          v(xcol3.xbit11.qb)={vdd}
.ic v(xcol3.xbit12.q)={vdd}      v(xcol3.xbit12.qb)=0
.ic v(xcol3.xbit13.q)=0          v(xcol3.xbit13.qb)={vdd}
.ic v(xcol3.xbit14.q)={vdd}      v(xcol3.xbit14.qb)=0
.ic v(xcol3.xbit15.q)=0          v(xcol3.xbit15.qb)={vdd}

.ic v(xcol4.xbit0.q)=0           v(xcol4.xbit0.qb)={vdd}
.ic v(xcol4.xbit1.q)={vdd}       v(xcol4.xbit1.qb)=0
.ic v(xcol4.xbit2.q)=0           v(xcol4.xbit2.qb)={vdd}
.ic v(xcol4.xbit3.q)={vdd}       v(xcol4.xbit3.qb)=0
.ic v(xcol4.xbit4.q)=0           v(xcol4.xbit4.qb)={vdd}
.ic v(xcol4.xbit5.q)={vdd}       v(xcol4.xbit5.qb)=0
.ic v(xcol4.xbit6.q)=0           v(xcol4.xbit6.qb)={vdd}
.ic v(xcol4.xbit7.q)={vdd}       v(xcol4.xbit7.qb)=0
.ic v(xcol4.xbit8.q)=0           v(xcol4.xbit8.qb)={vdd}
.ic v(xcol4.xbit9.q)={vdd}       v(xcol4.xbit9.qb)=0
.ic v(xcol4.xbit10.q)=0          v(xcol4.xbit10.qb)={vdd}
.ic v(xcol4.xbit11.q)={vdd}      v(xcol4.xbit11.qb)=0
.ic v(xcol4.xbit12.q)=0          v(xcol4.xbit12.qb)={vdd}
.ic v(xcol4.xbit13.q)={vdd}      v(xcol4.xbit13.qb)=0
.ic v(xcol4.xbit14.q)=0          v(xcol4.xbit14.qb)={vdd}
.ic v(xcol4.xbit15.q)={vdd}      v(xcol4.xbit15.qb)=0

.ic v(xcol5.xbit0.q)={vdd}       v(xcol5.xbit0.qb)=0
.ic v(xcol5.xbit1.q)=0           v(xcol5.xbit1.qb)={vdd}
.ic v(xcol5.xbit2.q)={vdd}       v(xcol5.xbit2.qb)=0
.ic v(xcol5.xbit3.q)=0           v(xcol5.xbit3.qb)={vdd}
.ic v(xcol5.xbit4.q)={vdd}       v(xcol5.xbit4.qb)=0
.ic v(xcol5.xbit5.q)=0           v(xcol5.xbit5.qb)={vdd}
.ic v(xcol5.xbit6.q)={vdd}       v(xcol5.xbit6.qb)=0
.ic v(xcol5.xbit7.q)=0           v(xcol5.xbit7.qb)={vdd}
.ic v(xcol5.xbit8.q)={vdd}       v(xcol5.xbit8.qb)=0
.ic v(xcol5.xbit9.q)=0           v(xcol5.xbit9.qb)={vdd}
.ic v(xcol5.xbit10.q)={vdd}      v(xcol5.xbit10.qb)=0
.ic v(xcol5.xbit11.q)=0          v(xcol5.xbit11.qb)={vdd}
.ic v(xcol5.xbit12.q)={vdd}      v(xcol5.xbit12.qb)=0
.ic v(xcol5.xbit13.q)=0          v(xcol5.xbit13.qb)={vdd}
.ic v(xcol5.xbit14.q)={vdd}      v(xcol5.xbit14.qb)=0
.ic v(xcol5.xbit15.q)=0          v(xcol5.xbit15.qb)={vdd}

.ic v(xcol6.xbit0.q)=0           v(xcol6.xbit0.qb)={vdd}
.ic v(xcol6.xbit1.q)={vdd}       v(xcol6.xbit1.qb)=0
.ic v(xcol6.xbit2.q)=0           v(xcol6.xbit2.qb)={vdd}
.ic v(xcol6.xbit3.q)={vdd}       v(xcol6.xbit3.qb)=0
.ic v(xcol6.xbit4.q)=0           v(xcol6.xbit4.qb)={vdd}
.ic v(xcol6.xbit5.q)={vdd}       v(xcol6.xbit5.qb)=0
.ic v(xcol6.xbit6.q)=0           v(xcol6.xbit6.qb)={vdd}
.ic v(xcol6.xbit7.q)={vdd}       v(xcol6.xbit7.qb)=0
.ic v(xcol6.xbit8.q)=0           v(xcol6.xbit8.qb)={vdd}
.ic v(xcol6.xbit9.q)={vdd}       v(xcol6.xbit9.qb)=0
.ic v(xcol6.xbit10.q)=0          v(xcol6.xbit10.qb)={vdd}
.ic v(xcol6.xbit11.q)={vdd}      v(xcol6.xbit11.qb)=0
.ic v(xcol6.xbit12.q)=0          v(xcol6.xbit12.qb)={vdd}
.ic v(xcol6.xbit13.q)={vdd}      v(xcol6.xbit13.qb)=0
.ic v(xcol6.xbit14.q)=0          v(xcol6.xbit14.qb)={vdd}
.ic v(xcol6.xbit15.q)={vdd}      v(xcol6.xbit15.qb)=0

.ic v(xcol7.xbit0.q)={vdd}       v(xcol7.xbit0.qb)=0
.ic v(xcol7.xbit1.q)=0           v(xcol7.xbit1.qb)={vdd}
.ic v(xcol7.xbit2.q)={vdd}       v(xcol7.xbit2.qb)=0
.ic v(xcol7.xbit3.q)=0           v(xcol7.xbit3.qb)={vdd}
.ic v(xcol7.xbit4.q)={vdd}       v(xcol7.xbit4.qb)=0
.ic v(xcol7.xbit5.q)=0           v(xcol7.xbit5.qb)={vdd}
.ic v(xcol7.xbit6.q)={vdd}       v(xcol7.xbit6.qb)=0
.ic v(xcol7.xbit7.q)=0           v(xcol7.xbit7.qb)={vdd}
.ic v(xcol7.xbit8.q)={vdd}       v(xcol7.xbit8.qb)=0
.ic v(xcol7.xbit9.q)=0           v(xcol7.xbit9.qb)={vdd}
.ic v(xcol7.xbit10.q)={vdd}      v(xcol7.xbit10.qb)=0
.ic v(xcol7.xbit11.q)=0          v(xcol7.xbit11.qb)={vdd}
.ic v(xcol7.xbit12.q)={vdd}      v(xcol7.xbit12.qb)=0
.ic v(xcol7.xbit13.q)=0          v(xcol7.xbit13.qb)={vdd}
.ic v(xcol7.xbit14.q)={vdd}      v(xcol7.xbit14.qb)=0
.ic v(xcol7.xbit15.q)=0          v(xcol7.xbit15.qb)={vdd}

.ic v(xcol8.xbit0.q)=0           v(xcol8.xbit0.qb)={vdd}
.ic v(xcol8.xbit1.q)={vdd}       v(xcol8.xbit1.qb)=0
.ic v(xcol8.xbit2.q)=0           v(xcol8.xbit2.qb)={vdd}
.ic v(xcol8.xbit3.q)={vdd}       v(xcol8.xbit3.qb)=0
.ic v(xcol8.xbit4.q)=0           v(xcol8.xbit4.qb)={vdd}
.ic v(xcol8.xbit5.q)={vdd}       v(xcol8.xbit5.qb)=0
.ic v(xcol8.xbit6.q)=0           v(xcol8.xbit6.qb)={vdd}
.ic v(xcol8.xbit7.q)={vdd}       v(xcol8.xbit7.qb)=0
.ic v(xcol8.xbit8.q)=0           v(xcol8.xbit8.qb)={vdd}
.ic v(xcol8.xbit9.q)={vdd}       v(xcol8.xbit9.qb)=0
.ic v(xcol8.xbit10.q)=0          v(xcol8.xbit10.qb)={vdd}
.ic v(xcol8.xbit11.q)={vdd}      v(xcol8.xbit11.qb)=0
.ic v(xcol8.xbit12.q)=0          v(xcol8.xbit12.qb)={vdd}
.ic v(xcol8.xbit13.q)={vdd}      v(xcol8.xbit13.qb)=0
.ic v(xcol8.xbit14.q)=0          v(xcol8.xbit14.qb)={vdd}
.ic v(xcol8.xbit15.q)={vdd}      v(xcol8.xbit15.qb)=0

.ic v(xcol9.xbit0.q)={vdd}       v(xcol9.xbit0.qb)=0
.ic v(xcol9.xbit1.q)=0           v(xcol9.xbit1.qb)={vdd}
.ic v(xcol9.xbit2.q)={vdd}       v(xcol9.xbit2.qb)=0
.ic v(xcol9.xbit3.q)=0           v(xcol9.xbit3.qb)={vdd}
.ic v(xcol9.xbit4.q)={vdd}       v(xcol9.xbit4.qb)=0
.ic v(xcol9.xbit5.q)=0           v(xcol9.xbit5.qb)={vdd}
.ic v(xcol9.xbit6.q)={vdd}       v(xcol9.xbit6.qb)=0
.ic v(xcol9.xbit7.q)=0           v(xcol9.xbit7.qb)={vdd}
.ic v(xcol9.xbit8.q)={vdd}       v(xcol9.xbit8.qb)=0
.ic v(xcol9.xbit9.q)=0           v(xcol9.xbit9.qb)={vdd}
.ic v(xcol9.xbit10.q)={vdd}      v(xcol9.xbit10.qb)=0
.ic v(xcol9.xbit11.q)=0          v(xcol9.xbit11.qb)={vdd}
.ic v(xcol9.xbit12.q)={vdd}      v(xcol9.xbit12.qb)=0
.ic v(xcol9.xbit13.q)=0          v(xcol9.xbit13.qb)={vdd}
.ic v(xcol9.xbit14.q)={vdd}      v(xcol9.xbit14.qb)=0
.ic v(xcol9.xbit15.q)=0          v(xcol9.xbit15.qb)={vdd}

.ic v(xcol10.xbit0.q)=0          v(xcol10.xbit0.qb)={vdd}
.ic v(xcol10.xbit1.q)={vdd}      v(xcol10.xbit1.qb)=0
.ic v(xcol10.xbit2.q)=0          v(xcol10.xbit2.qb)={vdd}
.ic v(xcol10.xbit3.q)={vdd}      v(xcol10.xbit3.qb)=0
.ic v(xcol10.xbit4.q)=0          v(xcol10.xbit4.qb)={vdd}
.ic v(xcol10.xbit5.q)={vdd}      v(xcol10.xbit5.qb)=0
.ic v(xcol10.xbit6.q)=0          v(xcol10.xbit6.qb)={vdd}
.ic v(xcol10.xbit7.q)={vdd}      v(xcol10.xbit7.qb)=0
.ic v(xcol10.xbit8.q)=0          v(xcol10.xbit8.qb)={vdd}
.ic v(xcol10.xbit9.q)={vdd}      v(xcol10.xbit9.qb)=0
.ic v(xcol10.xbit10.q)=0         v(xcol10.xbit10.qb)={vdd}
.ic v(xcol10.xbit11.q)={vdd}     v(xcol10.xbit11.qb)=0
.ic v(xcol10.xbit12.q)=0         v(xcol10.xbit12.qb)={vdd}
.ic v(xcol10.xbit13.q)={vdd}     v(xcol10.xbit13.qb)=0
.ic v(xcol10.xbit14.q)=0         v(xcol10.xbit14.qb)={vdd}
.ic v(xcol10.xbit15.q)={vdd}     v(xcol10.xbit15.qb)=0

.ic v(xcol11.xbit0.q)={vdd}      v(xcol11.xbit0.qb)=0
.ic v(xcol11.xbit1.q)=0          v(xcol11.xbit1.qb)={vdd}
.ic v(xcol11.xbit2.q)={vdd}      v(xcol11.xbit2.qb)=0
.ic v(xcol11.xbit3.q)=0          v(xcol11.xbit3.qb)={vdd}
.ic v(xcol11.xbit4.q)={vdd}      v(xcol11.xbit4.qb)=0
.ic v(xcol11.xbit5.q)=0          v(xcol11.xbit5.qb)={vdd}
.ic v(xcol11.xbit6.q)={vdd}      v(xcol11.xbit6.qb)=0
.ic v(xcol11.xbit7.q)=0          v(xcol11.xbit7.qb)={vdd}
.ic v(xcol11.xbit8.q)={vdd}      v(xcol11.xbit8.qb)=0
.ic v(xcol11.xbit9.q)=0          v(xcol11.xbit9.qb)={vdd}
.ic v(xcol11.xbit10.q)={vdd}     v(xcol11.xbit10.qb)=0
.ic v(xcol11.xbit11.q)=0         v(xcol11.xbit11.qb)={vdd}
.ic v(xcol11.xbit12.q)={vdd}     v(xcol11.xbit12.qb)=0
.ic v(xcol11.xbit13.q)=0         v(xcol11.xbit13.qb)={vdd}
.ic v(xcol11.xbit14.q)={vdd}     v(xcol11.xbit14.qb)=0
.ic v(xcol11.xbit15.q)=0         v(xcol11.xbit15.qb)={vdd}

.ic v(xcol12.xbit0.q)=0          v(xcol12.xbit0.qb)={vdd}
.ic v(xcol12.xbit1.q)={vdd}      v(xcol12.xbit1.qb)=0
.ic v(xcol12.xbit2.q)=0          v(xcol12.xbit2.qb)={vdd}
.ic v(xcol12.xbit3.q)={vdd}      v(xcol12.xbit3.qb)=0
.ic v(xcol12.xbit4.q)=0          v(xcol12.xbit4.qb)={vdd}
.ic v(xcol12.xbit5.q)={vdd}      v(xcol12.xbit5.qb)=0
.ic v(xcol12.xbit6.q)=0          v(xcol12.xbit6.qb)={vdd}
.ic v(xcol12.xbit7.q)={vdd}      v(xcol12.xbit7.qb)=0
.ic v(xcol12.xbit8.q)=0          v(xcol12.xbit8.qb)={vdd}
.ic v(xcol12.xbit9.q)={vdd}      v(xcol12.xbit9.qb)=0
.ic v(xcol12.xbit10.q)=0         v(xcol12.xbit10.qb)={vdd}
.ic v(xcol12.xbit11.q)={vdd}     v(xcol12.xbit11.qb)=0
.ic v(xcol12.xbit12.q)=0         v(xcol12.xbit12.qb)={vdd}
.ic v(xcol12.xbit13.q)={vdd}     v(xcol12.xbit13.qb)=0
.ic v(xcol12.xbit14.q)=0         v(xcol12.xbit14.qb)={vdd}
.ic v(xcol12.xbit15.q)={vdd}     v(xcol12.xbit15.qb)=0

.ic v(xcol13.xbit0.q)={vdd}      v(xcol13.xbit0.qb)=0
.ic v(xcol13.xbit1.q)=0          v(xcol13.xbit1.qb)={vdd}
.ic v(xcol13.xbit2.q)={vdd}      v(xcol13.xbit2.qb)=0
.ic v(xcol13.xbit3.q)=0          v(xcol13.xbit3.qb)={vdd}
.ic v(xcol13.xbit4.q)={vdd}      v(xcol13.xbit4.qb)=0
.ic v(xcol13.xbit5.q)=0          v(xcol13.xbit5.qb)={vdd}
.ic v(xcol13.xbit6.q)={vdd}      v(xcol13.xbit6.qb)=0
.ic v(xcol13.xbit7.q)=0          v(xcol13.xbit7.qb)={vdd}
.ic v(xcol13.xbit8.q)={vdd}      v(xcol13.xbit8.qb)=0
.ic v(xcol13.xbit9.q)=0          v(xcol13.xbit9.qb)={vdd}
.ic v(xcol13.xbit10.q)={vdd}     v(xcol13.xbit10.qb)=0
.ic v(xcol13.xbit11.q)=0         v(xcol13.xbit11.qb)={vdd}
.ic v(xcol13.xbit12.q)={vdd}     v(xcol13.xbit12.qb)=0
.ic v(xcol13.xbit13.q)=0         v(xcol13.xbit13.qb)={vdd}
.ic v(xcol13.xbit14.q)={vdd}     v(xcol13.xbit14.qb)=0
.ic v(xcol13.xbit15.q)=0         v(xcol13.xbit15.qb)={vdd}

.ic v(xcol14.xbit0.q)=0          v(xcol14.xbit0.qb)={vdd}
.ic v(xcol14.xbit1.q)={vdd}      v(xcol14.xbit1.qb)=0
.ic v(xcol14.xbit2.q)=0          v(xcol14.xbit2.qb)={vdd}
.ic v(xcol14.xbit3.q)={vdd}      v(xcol14.xbit3.qb)=0
.ic v(xcol14.xbit4.q)=0          v(xcol14.xbit4.qb)={vdd}
.ic v(xcol14.xbit5.q)={vdd}      v(xcol14.xbit5.qb)=0
.ic v(xcol14.xbit6.q)=0          v(xcol14.xbit6.qb)={vdd}
.ic v(xcol14.xbit7.q)={vdd}      v(xcol14.xbit7.qb)=0
.ic v(xcol14.xbit8.q)=0          v(xcol14.xbit8.qb)={vdd}
.ic v(xcol14.xbit9.q)={vdd}      v(xcol14.xbit9.qb)=0
.ic v(xcol14.xbit10.q)=0         v(xcol14.xbit10.qb)={vdd}
.ic v(xcol14.xbit11.q)={vdd}     v(xcol14.xbit11.qb)=0
.ic v(xcol14.xbit12.q)=0         v(xcol14.xbit12.qb)={vdd}
.ic v(xcol14.xbit13.q)={vdd}     v(xcol14.xbit13.qb)=0
.ic v(xcol14.xbit14.q)=0         v(xcol14.xbit14.qb)={vdd}
.ic v(xcol14.xbit15.q)={vdd}     v(xcol14.xbit15.qb)=0

.ic v(xcol15.xbit0.q)={vdd}      v(xcol15.xbit0.qb)=0
.ic v(xcol15.xbit1.q)=0          v(xcol15.xbit1.qb)={vdd}
.ic v(xcol15.xbit2.q)={vdd}      v(xcol15.xbit2.qb)=0
.ic v(xcol15.xbit3.q)=0          v(xcol15.xbit3.qb)={vdd}
.ic v(xcol15.xbit4.q)={vdd}      v(xcol15.xbit4.qb)=0
.ic v(xcol15.xbit5.q)=0          v(xcol15.xbit5.qb)={vdd}
.ic v(xcol15.xbit6.q)={vdd}      v(xcol15.xbit6.qb)=0
.ic v(xcol15.xbit7.q)=0          v(xcol15.xbit7.qb)={vdd}
.ic v(xcol15.xbit8.q)={vdd}      v(xcol15.xbit8.qb)=0
.ic v(xcol15.xbit9.q)=0          v(xcol15.xbit9.qb)={vdd}
.ic v(xcol15.xbit10.q)={vdd}     v(xcol15.xbit10.qb)=0
.ic v(xcol15.xbit11.q)=0         v(xcol15.xbit11.qb)={vdd}
.ic v(xcol15.xbit12.q)={vdd}     v(xcol15.xbit12.qb)=0
.ic v(xcol15.xbit13.q)=0         v(xcol15.xbit13.qb)={vdd}
.ic v(xcol15.xbit14.q)={vdd}     v(xcol15.xbit14.qb)=0
.ic v(xcol15.xbit15.q)=0         v(xcol15.xbit15.qb)={vdd}

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* Plain Newton iteration needs 90 to 150 iterations for the operating point
* of this deck and sometimes fails, after which gmin stepping starts over.
* Gmin stepping from the start converges in about 120 iterations every time.
.option noinit noopiter
.csparam vdd_run = {vdd}
.save v(ready) v(sae) v(dl0) v(dlb0) v(dout0)

.control
let half           = vdd_run / 2
let swing1_mv      = 0
let swing0_mv      = 0
let sense_delay_ns = 0

* ----------------------------------------------------------------------------
* Reads
* ----------------------------------------------------------------------------

tran 50p 47n

* A failed measure keeps its old value, so every result is preset to a value
* it cannot take and checked before use.
let ready_read = -1
meas tran ready_read find v(ready) at=33n > /dev/null
if ready_read lt half
  echo "error: ready low at the first read"
  quit 2
end

let t_sae1  = -1
let t_sae0  = -1
let t_dout1 = -1
meas tran t_sae1  when v(sae)=$&half  rise=1 > /dev/null
meas tran t_sae0  when v(sae)=$&half  rise=2 > /dev/null
meas tran t_dout1 when v(dout0)=$&half rise=1 > /dev/null
if t_sae1 lt 33e-9 or t_sae1 gt 43e-9 or t_sae0 lt 43e-9
  echo "error: sense enable missing in a read"
  quit 2
end
if t_dout1 lt t_sae1 or t_dout1 gt 43e-9
  echo "error: dout did not rise in the read of the 1"
  quit 2
end

let dl_1  = 1e3
let dlb_1 = 1e3
let dl_0  = 1e3
let dlb_0 = 1e3
meas tran dl_1  find v(dl0)  at=$&t_sae1 > /dev/null
meas tran dlb_1 find v(dlb0) at=$&t_sae1 > /dev/null
meas tran dl_0  find v(dl0)  at=$&t_sae0 > /dev/null
meas tran dlb_0 find v(dlb0) at=$&t_sae0 > /dev/null
if dl_1 gt 100 or dlb_1 gt 100 or dl_0 gt 100 or dlb_0 gt 100
  echo "error: data lines not found at sense enable"
  quit 2
end

let swing1_mv      = (dl_1 - dlb_1) * 1000
let swing0_mv      = (dl_0 - dlb_0) * 1000
let sense_delay_ns = (t_dout1 - t_sae1) * 1e9

echo "swing1_mv = $&swing1_mv"
echo "swing0_mv = $&swing0_mv"
echo "sense_delay_ns = $&sense_delay_ns"
.endc

.end
