KEEL access timing and predecoder on array loads
* ============================================================================
* timing.sp   Access pulses and wordlines on a loaded array
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vdd     vdd     0 {vdd}
* keel_timing has its own source so that its charge per cycle can be read
vtiming vtiming 0 {vdd}

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* clock, rising at 10, 20, ... 60 ns
vclk    clk_src   0 pwl(0 0 9.95n 0 10.05n {vdd} 14.95n {vdd} 15.05n 0
+                       19.95n 0 20.05n {vdd} 24.95n {vdd} 25.05n 0
+                       29.95n 0 30.05n {vdd} 34.95n {vdd} 35.05n 0
+                       39.95n 0 40.05n {vdd} 44.95n {vdd} 45.05n 0
+                       49.95n 0 50.05n {vdd} 54.95n {vdd} 55.05n 0
+                       59.95n 0 60.05n {vdd} 64.95n {vdd} 65.05n 0)
vrst    rst_src   0 pwl(0 0 1.95n 0 2.05n {vdd})

* register inputs change at the falling edge before the edge that takes them
* edge 10 idle, 20 read row 5 col 2, 30 write row 10 col 1, 40 idle row 15 col 3,
* 50 read row 3 col 0 with ready low, 60 clear
vready  ready_src 0 pwl(0 0 4.95n 0 5.05n {vdd} 44.95n {vdd} 45.05n 0)
vclear  clear_src 0 pwl(0 0 54.95n 0 55.05n {vdd})
vrd     rd_src    0 pwl(0 0 14.95n 0 15.05n {vdd} 24.95n {vdd} 25.05n 0 44.95n 0 45.05n {vdd} 54.95n {vdd} 55.05n 0)
vwr     wr_src    0 pwl(0 0 24.95n 0 25.05n {vdd} 34.95n {vdd} 35.05n 0)
vrow0   row0_src  0 pwl(0 0 14.95n 0 15.05n {vdd} 24.95n {vdd} 25.05n 0 34.95n 0 35.05n {vdd} 54.95n {vdd} 55.05n 0)
vrow1   row1_src  0 pwl(0 0 24.95n 0 25.05n {vdd} 54.95n {vdd} 55.05n 0)
vrow2   row2_src  0 pwl(0 0 14.95n 0 15.05n {vdd} 24.95n {vdd} 25.05n 0 34.95n 0 35.05n {vdd} 44.95n {vdd} 45.05n 0)
vrow3   row3_src  0 pwl(0 0 24.95n 0 25.05n {vdd} 44.95n {vdd} 45.05n 0)
vcol0   col0_src  0 pwl(0 0 24.95n 0 25.05n {vdd} 44.95n {vdd} 45.05n 0)
vcol1   col1_src  0 pwl(0 0 14.95n 0 15.05n {vdd} 24.95n {vdd} 25.05n 0 34.95n 0 35.05n {vdd} 44.95n {vdd} 45.05n 0)

* input buffers
xbuf_clk   clk_src   0 0 vdd vdd clk     sky130_fd_sc_hd__buf_2
xbuf_rst   rst_src   0 0 vdd vdd rst_n   sky130_fd_sc_hd__buf_2
xbuf_ready ready_src 0 0 vdd vdd ready_d sky130_fd_sc_hd__buf_2
xbuf_clear clear_src 0 0 vdd vdd clear_d sky130_fd_sc_hd__buf_2
xbuf_rd    rd_src    0 0 vdd vdd rd_d    sky130_fd_sc_hd__buf_2
xbuf_wr    wr_src    0 0 vdd vdd wr_d    sky130_fd_sc_hd__buf_2
xbuf_row0  row0_src  0 0 vdd vdd row0_d  sky130_fd_sc_hd__buf_2
xbuf_row1  row1_src  0 0 vdd vdd row1_d  sky130_fd_sc_hd__buf_2
xbuf_row2  row2_src  0 0 vdd vdd row2_d  sky130_fd_sc_hd__buf_2
xbuf_row3  row3_src  0 0 vdd vdd row3_d  sky130_fd_sc_hd__buf_2
xbuf_col0  col0_src  0 0 vdd vdd col0_d  sky130_fd_sc_hd__buf_2
xbuf_col1  col1_src  0 0 vdd vdd col1_d  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Registers
* ----------------------------------------------------------------------------

xreg_ready clk ready_d rst_n 0 0 vdd vdd ready sky130_fd_sc_hd__dfrtp_1
xreg_clear clk clear_d rst_n 0 0 vdd vdd clear sky130_fd_sc_hd__dfrtp_1
xreg_rd    clk rd_d    rst_n 0 0 vdd vdd rd    sky130_fd_sc_hd__dfrtp_1
xreg_wr    clk wr_d    rst_n 0 0 vdd vdd wr    sky130_fd_sc_hd__dfrtp_1
xreg_row0  clk row0_d  rst_n 0 0 vdd vdd row0  sky130_fd_sc_hd__dfrtp_1
xreg_row1  clk row1_d  rst_n 0 0 vdd vdd row1  sky130_fd_sc_hd__dfrtp_1
xreg_row2  clk row2_d  rst_n 0 0 vdd vdd row2  sky130_fd_sc_hd__dfrtp_1
xreg_row3  clk row3_d  rst_n 0 0 vdd vdd row3  sky130_fd_sc_hd__dfrtp_1
xreg_col0  clk col0_d  rst_n 0 0 vdd vdd col0  sky130_fd_sc_hd__dfrtp_1
xreg_col1  clk col1_d  rst_n 0 0 vdd vdd col1  sky130_fd_sc_hd__dfrtp_1

* ----------------------------------------------------------------------------
* Timing and predecode
* ----------------------------------------------------------------------------

xtiming clk rd wr ready pre_n wl_en col_en sae wen vtiming 0 keel_timing

xpredecoder row0 row1 row2 row3 col0 col1 wl_en col_en clear
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3 vdd 0 keel_predecoder

* ----------------------------------------------------------------------------
* Array loads
* ----------------------------------------------------------------------------

* one column of 16 cells, even rows hold 0 and odd rows hold 1
.subckt timing_column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sel sel_n dl dlb vdd vss
xbit0  wl0  bl blb vdd vss keel_bitcell
xbit1  wl1  bl blb vdd vss keel_bitcell
xbit2  wl2  bl blb vdd vss keel_bitcell
xbit3  wl3  bl blb vdd vss keel_bitcell
xbit4  wl4  bl blb vdd vss keel_bitcell
xbit5  wl5  bl blb vdd vss keel_bitcell
xbit6  wl6  bl blb vdd vss keel_bitcell
xbit7  wl7  bl blb vdd vss keel_bitcell
xbit8  wl8  bl blb vdd vss keel_bitcell
xbit9  wl9  bl blb vdd vss keel_bitcell
xbit10 wl10 bl blb vdd vss keel_bitcell
xbit11 wl11 bl blb vdd vss keel_bitcell
xbit12 wl12 bl blb vdd vss keel_bitcell
xbit13 wl13 bl blb vdd vss keel_bitcell
xbit14 wl14 bl blb vdd vss keel_bitcell
xbit15 wl15 bl blb vdd vss keel_bitcell
xpre   pre_n bl blb vdd keel_precharge
xleg   sel sel_n bl blb dl dlb vdd vss keel_muxleg
* bitline wire, 14 fF a line
cbl    bl  vss 14f
cblb   blb vss 14f
.ic v(bl)={vdd} v(blb)={vdd}
.ic v(xbit0.q)=0      v(xbit0.qb)={vdd}   v(xbit1.q)={vdd}  v(xbit1.qb)=0
.ic v(xbit2.q)=0      v(xbit2.qb)={vdd}   v(xbit3.q)={vdd}  v(xbit3.qb)=0
.ic v(xbit4.q)=0      v(xbit4.qb)={vdd}   v(xbit5.q)={vdd}  v(xbit5.qb)=0
.ic v(xbit6.q)=0      v(xbit6.qb)={vdd}   v(xbit7.q)={vdd}  v(xbit7.qb)=0
.ic v(xbit8.q)=0      v(xbit8.qb)={vdd}   v(xbit9.q)={vdd}  v(xbit9.qb)=0
.ic v(xbit10.q)=0     v(xbit10.qb)={vdd}  v(xbit11.q)={vdd} v(xbit11.qb)=0
.ic v(xbit12.q)=0     v(xbit12.qb)={vdd}  v(xbit13.q)={vdd} v(xbit13.qb)=0
.ic v(xbit14.q)=0     v(xbit14.qb)={vdd}  v(xbit15.q)={vdd} v(xbit15.qb)=0
.ends timing_column

* 16 columns in four groups, leg j of each group on select j
xcolumn0  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sel0 sel_n0 dl0 dlb0 vdd 0 timing_column
xcolumn1  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sel1 sel_n1 dl0 dlb0 vdd 0 timing_column
xcolumn2  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sel2 sel_n2 dl0 dlb0 vdd 0 timing_column
xcolumn3  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sel3 sel_n3 dl0 dlb0 vdd 0 timing_column
xcolumn4  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sel0 sel_n0 dl1 dlb1 vdd 0 timing_column
xcolumn5  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sel1 sel_n1 dl1 dlb1 vdd 0 timing_column
xcolumn6  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sel2 sel_n2 dl1 dlb1 vdd 0 timing_column
xcolumn7  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sel3 sel_n3 dl1 dlb1 vdd 0 timing_column
xcolumn8  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sel0 sel_n0 dl2 dlb2 vdd 0 timing_column
xcolumn9  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sel1 sel_n1 dl2 dlb2 vdd 0 timing_column
xcolumn10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sel2 sel_n2 dl2 dlb2 vdd 0 timing_column
xcolumn11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sel3 sel_n3 dl2 dlb2 vdd 0 timing_column
xcolumn12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sel0 sel_n0 dl3 dlb3 vdd 0 timing_column
xcolumn13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sel1 sel_n1 dl3 dlb3 vdd 0 timing_column
xcolumn14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sel2 sel_n2 dl3 dlb3 vdd 0 timing_column
xcolumn15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sel3 sel_n3 dl3 dlb3 vdd 0 timing_column

* data-line precharge of the four groups
xdata_pre0 pre_n dl0 dlb0 vdd keel_precharge
xdata_pre1 pre_n dl1 dlb1 vdd keel_precharge
xdata_pre2 pre_n dl2 dlb2 vdd keel_precharge
xdata_pre3 pre_n dl3 dlb3 vdd keel_precharge
.ic v(dl0)={vdd} v(dlb0)={vdd} v(dl1)={vdd} v(dlb1)={vdd}
.ic v(dl2)={vdd} v(dlb2)={vdd} v(dl3)={vdd} v(dlb3)={vdd}

* four sense amplifiers and four write drivers
csae sae 0 10f
cwen wen 0 8f

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* Start from the .ic states without an operating point, which takes longer
* than the transient. Reset holds the registers until every node has settled.
.tran 20p 66n uic
.save v(clk) v(pre_n) v(wl_en) v(col_en) v(sae) v(wen) i(vtiming)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
+ v(sel0) v(sel1) v(sel2) v(sel3) v(sel_n0) v(sel_n1) v(sel_n2) v(sel_n3)
+ v(xpredecoder.lower0) v(xpredecoder.lower1) v(xpredecoder.upper0) v(xpredecoder.upper1)

* edge times, in seconds
.meas tran read_clk_s      when v(clk)={vdd/2}   rise=1 td=19n
.meas tran read_wl_en_s    when v(wl_en)={vdd/2} rise=1 td=20n
.meas tran read_wl_s       when v(wl5)={vdd/2}   rise=1 td=20n
.meas tran read_wl_end_s   when v(wl5)={vdd/2}   fall=1 td=20n
.meas tran sae_s           when v(sae)={vdd/2}   rise=1 td=20n
.meas tran sae_end_s       when v(sae)={vdd/2}   fall=1 td=20n
.meas tran read_release_s  when v(pre_n)={vdd/2} rise=1 td=20n
.meas tran read_restore_s  when v(pre_n)={vdd/2} fall=1 td=20n
.meas tran write_clk_s     when v(clk)={vdd/2}   rise=1 td=29n
.meas tran write_wl_s      when v(wl10)={vdd/2}  rise=1 td=30n
.meas tran write_wl_end_s  when v(wl10)={vdd/2}  fall=1 td=30n
.meas tran wen_s           when v(wen)={vdd/2}   rise=1 td=30n
.meas tran wen_end_s       when v(wen)={vdd/2}   fall=1 td=30n
.meas tran write_release_s when v(pre_n)={vdd/2} rise=1 td=30n
.meas tran write_restore_s when v(pre_n)={vdd/2} fall=1 td=30n

* predecode lines of row 0 and row 5 in the read cycle
.meas tran lower_old_s     when v(xpredecoder.lower0)={vdd/2} fall=1 td=20n
.meas tran upper_old_s     when v(xpredecoder.upper0)={vdd/2} fall=1 td=20n
.meas tran lower_new_s     when v(xpredecoder.lower1)={vdd/2} rise=1 td=20n
.meas tran upper_new_s     when v(xpredecoder.upper1)={vdd/2} rise=1 td=20n

* read
.meas tran clk_to_wl_ns         param='(read_wl_s - read_clk_s)*1e9'
.meas tran wl_to_sae_ns         param='(sae_s - read_wl_s)*1e9'
.meas tran clk_to_sae_ns        param='(sae_s - read_clk_s)*1e9'
.meas tran read_wl_pulse_ns     param='(read_wl_end_s - read_wl_s)*1e9'
.meas tran sae_pulse_ns         param='(sae_end_s - sae_s)*1e9'
.meas tran read_release_gap_ns  param='(read_wl_s - read_release_s)*1e9'
.meas tran read_restore_gap_ns  param='(read_restore_s - read_wl_end_s)*1e9'
.meas tran address_margin_ns    param='(read_wl_en_s - max(max(lower_old_s, upper_old_s), max(lower_new_s, upper_new_s)))*1e9'

* write
.meas tran write_clk_to_wl_ns   param='(write_wl_s - write_clk_s)*1e9'
.meas tran write_wl_pulse_ns    param='(write_wl_end_s - write_wl_s)*1e9'
.meas tran write_release_gap_ns param='(write_wl_s - write_release_s)*1e9'
.meas tran write_restore_gap_ns param='(write_restore_s - write_wl_end_s)*1e9'
.meas tran wen_lead_ns          param='(write_wl_s - wen_s)*1e9'
.meas tran wen_lag_ns           param='(wen_end_s - write_wl_end_s)*1e9'

* energy drawn by keel_timing in the idle and read cycles
.meas tran idle_charge          integ i(vtiming) from=40n to=50n
.meas tran read_charge          integ i(vtiming) from=20n to=30n
.meas tran idle_energy_pj       param='-idle_charge*vdd*1e12'
.meas tran read_energy_pj       param='-read_charge*vdd*1e12'

.control
run
let half = vecmax(v(clk)) / 2

* cycle windows
let cycle1 = (time ge 10n) and (time lt 20n)
let cycle2 = (time ge 20n) and (time lt 30n)
let cycle3 = (time ge 30n) and (time lt 40n)
let quiet  = (time ge 40n) and (time lt 60n)
let ready_off = (time ge 52n) and (time lt 66n)
let cleared   = (time ge 64n) and (time lt 66n)

* sense enable rising edges in the write cycle
let count   = length(time)
let high    = v(sae) gt half
let rising  = high[1,count-1] and (not high[0,count-2])
let later   = time[1,count-1]
let write_rises = rising and (later ge 30n) and (later lt 40n)
let write_sae_count = mean(write_rises) * length(write_rises)
echo "write_sae_count = $&write_sae_count"

* wordlines that are not addressed, from the first edge to the clear
let other = 0
foreach line 0 1 2 3 4 6 7 8 9 11 12 13 14 15
  let peak = vecmax(v(wl$line) * (cycle1 or cycle2 or cycle3 or quiet))
  if peak > other
    let other = peak
  end
end
let peak = vecmax(v(wl5) * (cycle1 or cycle3 or quiet))
if peak > other
  let other = peak
end
let peak = vecmax(v(wl10) * (cycle1 or cycle2 or quiet))
if peak > other
  let other = peak
end
echo "other_wl_max_v = $&other"

* selects that are not addressed
let other_sel = 0
foreach column 0 1 3
  let peak = vecmax(v(sel$column) * cycle2)
  if peak > other_sel
    let other_sel = peak
  end
end
foreach column 0 2 3
  let peak = vecmax(v(sel$column) * cycle3)
  if peak > other_sel
    let other_sel = peak
  end
end
foreach column 0 1 2 3
  let peak = vecmax(v(sel$column) * (cycle1 or quiet))
  if peak > other_sel
    let other_sel = peak
  end
end
echo "other_sel_max_v = $&other_sel"

* idle cycle and read with ready low
let enables = vecmax(v(wl_en) * quiet)
let peak = vecmax(v(col_en) * quiet)
if peak > enables
  let enables = peak
end
let peak = vecmax(v(sae) * quiet)
if peak > enables
  let enables = peak
end
let peak = vecmax(v(wen) * quiet)
if peak > enables
  let enables = peak
end
echo "idle_enable_max_v = $&enables"
let idle_pre_n_max_v = vecmax(v(pre_n) * ((time ge 40n) and (time lt 50n)))
echo "idle_pre_n_max_v = $&idle_pre_n_max_v"
let off_pre_n_min_v = vecmin(v(pre_n) + 10 * (not ready_off))
echo "off_pre_n_min_v = $&off_pre_n_min_v"

* every wordline raised by clear
let lowest = 10
foreach line 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let floor = vecmin(v(wl$line) + 10 * (not cleared))
  if floor < lowest
    let lowest = floor
  end
end
echo "clear_wl_min_v = $&lowest"
quit
.endc

.end
