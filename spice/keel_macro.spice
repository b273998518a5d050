* ============================================================================
* keel_macro.spice   KEEL macro: logic, timing, decode, header, array
* ============================================================================

.subckt keel_macro clk rst_n wake func ce we addr0 addr1 addr2 addr3 addr4 addr5
+ din0 din1 din2 din3 dout0 dout1 dout2 dout3 ready mode vdd vss

* routed logic
xlogic clk rst_n wake func ce we addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3
+ soft_en main_en clamp clear ready mode rd wr row0 row1 row2 row3 col0 col1 dq0 dq1 dq2 dq3
+ aclk vdd vss keel_logic

* access timing from the registers' clock leaf, and decode
xtiming aclk rd wr ready pre_n col_en sae wen vdd vss keel_timing
xdecode row0 row1 row2 row3 col0 col1 col_en clear
+ wl0_0 wl0_1 wl0_2 wl0_3 wl1_0 wl1_1 wl1_2 wl1_3 wl2_0 wl2_1 wl2_2 wl2_3 wl3_0 wl3_1 wl3_2 wl3_3
+ wl4_0 wl4_1 wl4_2 wl4_3 wl5_0 wl5_1 wl5_2 wl5_3 wl6_0 wl6_1 wl6_2 wl6_3 wl7_0 wl7_1 wl7_2 wl7_3
+ wl8_0 wl8_1 wl8_2 wl8_3 wl9_0 wl9_1 wl9_2 wl9_3 wl10_0 wl10_1 wl10_2 wl10_3 wl11_0 wl11_1 wl11_2 wl11_3
+ wl12_0 wl12_1 wl12_2 wl12_3 wl13_0 wl13_1 wl13_2 wl13_3 wl14_0 wl14_1 wl14_2 wl14_3 wl15_0 wl15_1 wl15_2 wl15_3
+ sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3 vdd vss keel_predecoder

* array with its header
xarray
+ wl0_0 wl0_1 wl0_2 wl0_3 wl1_0 wl1_1 wl1_2 wl1_3 wl2_0 wl2_1 wl2_2 wl2_3 wl3_0 wl3_1 wl3_2 wl3_3
+ wl4_0 wl4_1 wl4_2 wl4_3 wl5_0 wl5_1 wl5_2 wl5_3 wl6_0 wl6_1 wl6_2 wl6_3 wl7_0 wl7_1 wl7_2 wl7_3
+ wl8_0 wl8_1 wl8_2 wl8_3 wl9_0 wl9_1 wl9_2 wl9_3 wl10_0 wl10_1 wl10_2 wl10_3 wl11_0 wl11_1 wl11_2 wl11_3
+ wl12_0 wl12_1 wl12_2 wl12_3 wl13_0 wl13_1 wl13_2 wl13_3 wl14_0 wl14_1 wl14_2 wl14_3 wl15_0 wl15_1 wl15_2 wl15_3
+ pre_n sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3 wen sae dq0 dq1 dq2 dq3 dout0 dout1 dout2 dout3
+ soft_en main_en clamp vdda vdd vss keel_array

.ends keel_macro
