* ============================================================================
* keel_rwslice.spice   Data-line precharge, write driver and sense
* ============================================================================

.subckt keel_rwslice pre_n wen din sae dl dlb dout vdd vss

xpre   pre_n dl dlb vdd keel_precharge
xwrite wen din dl dlb vdd vss keel_writedriver
xsense sae dl dlb dout vdd vss keel_sense

.ends keel_rwslice
