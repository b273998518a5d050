* ============================================================================
* keel_macro.spice   KEEL macro: logic, timing, decode, header, array
* ============================================================================

.subckt keel_macro clk rst_n wake func ce we addr0 addr1 addr2 addr3 addr4 addr5
+ din0 din1 din2 din3 dout0 dout1 dout2 dout3 ready mode vdd vss

* synthesised logic
xlogic clk rst_n wake func ce we addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3
+ soft_en main_en clamp clear ready mode rd wr row0 row1 row2 row3 col0 col1 dq0 dq1 dq2 dq3
+ vdd vss keel_logic

* access timing and decode
xtiming clk rd wr ready pre_n wl_en col_en sae wen vdd vss keel_timing
xdecode row0 row1 row2 row3 col0 col1 wl_en col_en clear wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3 vdd vss keel_predecoder

* header and array
xheader soft_en main_en clamp vdd vdda vss
+ bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 keel_header
xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3 wen sae dq0 dq1 dq2 dq3 dout0 dout1 dout2 dout3
+ bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ vdda vdd vss keel_array

.ends keel_macro
