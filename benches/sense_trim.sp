KEEL sense margin: trim search of the slice 0 sense amplifier

* ============================================================================
* sense_trim.sp   Offset of slice 0 on its data lines
* ============================================================================

.include ../spice/keel_column.spice
.include ../spice/keel_rwslice.spice

* ----------------------------------------------------------------------------
* Parameters and supply
* ----------------------------------------------------------------------------

.param trim_drop  = 0.1

vsupply vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Held levels
* ----------------------------------------------------------------------------

* precharge off, no write, the timing's sense enable low and every column
* leg of the group off, as between accesses with ready low
xbuf_pre_n  vdd 0 0 vdd vdd pre_n   sky130_fd_sc_hd__buf_2
xbuf_wen    0   0 0 vdd vdd wen     sky130_fd_sc_hd__buf_2
xbuf_din    0   0 0 vdd vdd din     sky130_fd_sc_hd__buf_2
xbuf_sae_t  0   0 0 vdd vdd sae     sky130_fd_sc_hd__buf_2
xbuf_sel    0   0 0 vdd vdd sel     sky130_fd_sc_hd__buf_2
xbuf_sel_n  vdd 0 0 vdd vdd sel_n   sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Data lines
* ----------------------------------------------------------------------------

* The four columns of group 0 load the data lines, wordlines low and
* precharge off. Their bitlines sit at vdd, as the floating bitlines of the
* array do after precharge.
xcol0   0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd sel sel_n vdd vdd dl0 dlb0 vdd vdd 0 keel_column
xcol1   0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd sel sel_n vdd vdd dl0 dlb0 vdd vdd 0 keel_column
xcol2   0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd sel sel_n vdd vdd dl0 dlb0 vdd vdd 0 keel_column
xcol3   0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd sel sel_n vdd vdd dl0 dlb0 vdd vdd 0 keel_column

xslice0 pre_n wen din sae0 dl0 dlb0 dout0 vdd 0 keel_rwslice
cdout0  dout0 0 10f

* ----------------------------------------------------------------------------
* Trim path
* ----------------------------------------------------------------------------

* mode levels
xbuf_read 0   0 0 vdd vdd read_on sky130_fd_sc_hd__buf_2
xbuf_trim vdd 0 0 vdd vdd trim_on sky130_fd_sc_hd__buf_2

* sense enable select
xsae_read_n  sae       read_on sae0 0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsae_read_p  sae       trim_on sae0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsae_trim_n  sae_bench trim_on sae0 0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsae_trim_p  sae_bench read_on sae0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

vsae_bench   sae_src 0 pwl(0 0  0.45n 0  0.55n {vdd})
xbuf_sae     sae_src 0 0 vdd vdd sae_bench sky130_fd_sc_hd__buf_2

* input levels
vtrim_dl     trim_dl  0 dc {vdd - trim_drop}
vtrim_dlb    trim_dlb 0 dc {vdd - trim_drop}
xpass_dl     trim_dl  read_on dl0  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass_dlb    trim_dlb read_on dlb0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Initial state
* ----------------------------------------------------------------------------

* every trim step starts with dout low
.ic v(xslice0.xsense.q)=0  v(xslice0.xsense.qb)={vdd}
* column cells, all holding 0
.ic v(xcol0.xbit0.q)=0 v(xcol0.xbit0.qb)={vdd}
.ic v(xcol0.xbit1.q)=0 v(xcol0.xbit1.qb)={vdd}
.ic v(xcol0.xbit2.q)=0 v(xcol0.xbit2.qb)={vdd}
.ic v(xcol0.xbit3.q)=0 v(xcol0.xbit3.qb)={vdd}
.ic v(xcol0.xbit4.q)=0 v(xcol0.xbit4.qb)={vdd}
.ic v(xcol0.xbit5.q)=0 v(xcol0.xbit5.qb)={vdd}
.ic v(xcol0.xbit6.q)=0 v(xcol0.xbit6.qb)={vdd}
.ic v(xcol0.xbit7.q)=0 v(xcol0.xbit7.qb)={vdd}
.ic v(xcol0.xbit8.q)=0 v(xcol0.xbit8.qb)={vdd}
.ic v(xcol0.xbit9.q)=0 v(xcol0.xbit9.qb)={vdd}
.ic v(xcol0.xbit10.q)=0 v(xcol0.xbit10.qb)={vdd}
.ic v(xcol0.xbit11.q)=0 v(xcol0.xbit11.qb)={vdd}
.ic v(xcol0.xbit12.q)=0 v(xcol0.xbit12.qb)={vdd}
.ic v(xcol0.xbit13.q)=0 v(xcol0.xbit13.qb)={vdd}
.ic v(xcol0.xbit14.q)=0 v(xcol0.xbit14.qb)={vdd}
.ic v(xcol0.xbit15.q)=0 v(xcol0.xbit15.qb)={vdd}
.ic v(xcol1.xbit0.q)=0 v(xcol1.xbit0.qb)={vdd}
.ic v(xcol1.xbit1.q)=0 v(xcol1.xbit1.qb)={vdd}
.ic v(xcol1.xbit2.q)=0 v(xcol1.xbit2.qb)={vdd}
.ic v(xcol1.xbit3.q)=0 v(xcol1.xbit3.qb)={vdd}
.ic v(xcol1.xbit4.q)=0 v(xcol1.xbit4.qb)={vdd}
.ic v(xcol1.xbit5.q)=0 v(xcol1.xbit5.qb)={vdd}
.ic v(xcol1.xbit6.q)=0 v(xcol1.xbit6.qb)={vdd}
.ic v(xcol1.xbit7.q)=0 v(xcol1.xbit7.qb)={vdd}
.ic v(xcol1.xbit8.q)=0 v(xcol1.xbit8.qb)={vdd}
.ic v(xcol1.xbit9.q)=0 v(xcol1.xbit9.qb)={vdd}
.ic v(xcol1.xbit10.q)=0 v(xcol1.xbit10.qb)={vdd}
.ic v(xcol1.xbit11.q)=0 v(xcol1.xbit11.qb)={vdd}
.ic v(xcol1.xbit12.q)=0 v(xcol1.xbit12.qb)={vdd}
.ic v(xcol1.xbit13.q)=0 v(xcol1.xbit13.qb)={vdd}
.ic v(xcol1.xbit14.q)=0 v(xcol1.xbit14.qb)={vdd}
.ic v(xcol1.xbit15.q)=0 v(xcol1.xbit15.qb)={vdd}
.ic v(xcol2.xbit0.q)=0 v(xcol2.xbit0.qb)={vdd}
.ic v(xcol2.xbit1.q)=0 v(xcol2.xbit1.qb)={vdd}
.ic v(xcol2.xbit2.q)=0 v(xcol2.xbit2.qb)={vdd}
.ic v(xcol2.xbit3.q)=0 v(xcol2.xbit3.qb)={vdd}
.ic v(xcol2.xbit4.q)=0 v(xcol2.xbit4.qb)={vdd}
.ic v(xcol2.xbit5.q)=0 v(xcol2.xbit5.qb)={vdd}
.ic v(xcol2.xbit6.q)=0 v(xcol2.xbit6.qb)={vdd}
.ic v(xcol2.xbit7.q)=0 v(xcol2.xbit7.qb)={vdd}
.ic v(xcol2.xbit8.q)=0 v(xcol2.xbit8.qb)={vdd}
.ic v(xcol2.xbit9.q)=0 v(xcol2.xbit9.qb)={vdd}
.ic v(xcol2.xbit10.q)=0 v(xcol2.xbit10.qb)={vdd}
.ic v(xcol2.xbit11.q)=0 v(xcol2.xbit11.qb)={vdd}
.ic v(xcol2.xbit12.q)=0 v(xcol2.xbit12.qb)={vdd}
.ic v(xcol2.xbit13.q)=0 v(xcol2.xbit13.qb)={vdd}
.ic v(xcol2.xbit14.q)=0 v(xcol2.xbit14.qb)={vdd}
.ic v(xcol2.xbit15.q)=0 v(xcol2.xbit15.qb)={vdd}
.ic v(xcol3.xbit0.q)=0 v(xcol3.xbit0.qb)={vdd}
.ic v(xcol3.xbit1.q)=0 v(xcol3.xbit1.qb)={vdd}
.ic v(xcol3.xbit2.q)=0 v(xcol3.xbit2.qb)={vdd}
.ic v(xcol3.xbit3.q)=0 v(xcol3.xbit3.qb)={vdd}
.ic v(xcol3.xbit4.q)=0 v(xcol3.xbit4.qb)={vdd}
.ic v(xcol3.xbit5.q)=0 v(xcol3.xbit5.qb)={vdd}
.ic v(xcol3.xbit6.q)=0 v(xcol3.xbit6.qb)={vdd}
.ic v(xcol3.xbit7.q)=0 v(xcol3.xbit7.qb)={vdd}
.ic v(xcol3.xbit8.q)=0 v(xcol3.xbit8.qb)={vdd}
.ic v(xcol3.xbit9.q)=0 v(xcol3.xbit9.qb)={vdd}
.ic v(xcol3.xbit10.q)=0 v(xcol3.xbit10.qb)={vdd}
.ic v(xcol3.xbit11.q)=0 v(xcol3.xbit11.qb)={vdd}
.ic v(xcol3.xbit12.q)=0 v(xcol3.xbit12.qb)={vdd}
.ic v(xcol3.xbit13.q)=0 v(xcol3.xbit13.qb)={vdd}
.ic v(xcol3.xbit14.q)=0 v(xcol3.xbit14.qb)={vdd}
.ic v(xcol3.xbit15.q)=0 v(xcol3.xbit15.qb)={vdd}

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.csparam vdd_run  = {vdd}
.csparam drop_run = {trim_drop}
.save v(sae0) v(dout0)

.control
let half      = vdd_run / 2
let offset_mv = 0
let low       = -0.06
let high      =  0.06
let middle    = 0
let step      = 0

* ----------------------------------------------------------------------------
* Trim search
* ----------------------------------------------------------------------------

* dout high at the end means the trip point lies below middle. A latch still
* undecided at the end sits within the search resolution of the trip point,
* so either branch is correct. Every step solves its own operating point from
* the initial state, and nothing is reset, so altered devices keep their
* values.
while step lt 12
  let middle  = (low + high) / 2
  let dl_set  = vdd_run - drop_run + middle / 2
  let dlb_set = vdd_run - drop_run - middle / 2
  alter vtrim_dl  dc = $&dl_set
  alter vtrim_dlb dc = $&dlb_set
  tran 100p 2.5n
  let sae_peak = vecmax(v(sae0))
  let level    = v(dout0)[length(v(dout0)) - 1]
  if sae_peak lt 0.9 * vdd_run
    echo "error: bench sense enable did not reach the amplifier"
    quit 2
  end
  if level gt half
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end

let offset_mv = (low + high) / 2 * 1000
if abs(offset_mv) gt 59
  echo "error: trip point outside the search window"
  quit 2
end

echo "offset_mv = $&offset_mv"
.endc

.end
