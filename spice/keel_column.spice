* ============================================================================
* keel_column.spice   One bit column: cells, precharge, mux leg
* ============================================================================

.subckt keel_column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sel sel_n bl blb dl dlb vdda vdd vss

* cells
xbit0  wl0  bl blb vdda vss keel_bitcell
xbit1  wl1  bl blb vdda vss keel_bitcell
xbit2  wl2  bl blb vdda vss keel_bitcell
xbit3  wl3  bl blb vdda vss keel_bitcell
xbit4  wl4  bl blb vdda vss keel_bitcell
xbit5  wl5  bl blb vdda vss keel_bitcell
xbit6  wl6  bl blb vdda vss keel_bitcell
xbit7  wl7  bl blb vdda vss keel_bitcell
xbit8  wl8  bl blb vdda vss keel_bitcell
xbit9  wl9  bl blb vdda vss keel_bitcell
xbit10 wl10 bl blb vdda vss keel_bitcell
xbit11 wl11 bl blb vdda vss keel_bitcell
xbit12 wl12 bl blb vdda vss keel_bitcell
xbit13 wl13 bl blb vdda vss keel_bitcell
xbit14 wl14 bl blb vdda vss keel_bitcell
xbit15 wl15 bl blb vdda vss keel_bitcell

* precharge and mux leg
xpre pre_n bl blb vdd keel_precharge
xleg sel sel_n bl blb dl dlb vdd vss keel_muxleg

.ends keel_column
