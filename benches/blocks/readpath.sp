KEEL read path of one column group
* ============================================================================
* readpath.sp   Read, write and read back on one column group
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vsup    vdd     0       {vdd}
vcell   vdda    0       {vdd}

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------

* read column 0, read column 1, write a 1 into column 1, read it back
* The write pulse is drawn 80 ps short, which the wordline buffer gives back,
* so the wordline stays high for about 1.2 ns at 50 %.
vpre    pre_in  0  pwl(0 0  0.5n 0  0.6n {vdd}  1.8n {vdd}  1.9n 0  4.5n 0  4.6n {vdd}  5.8n {vdd}  5.9n 0  8.5n 0  8.6n {vdd}  10.2n {vdd}  10.3n 0  12.5n 0  12.6n {vdd}  13.8n {vdd}  13.9n 0)
vwl     wl_in   0  pwl(0 0  0.7n 0  0.8n {vdd}  1.5n {vdd}  1.6n 0  4.7n 0  4.8n {vdd}  5.5n {vdd}  5.6n 0  8.7n 0  8.8n {vdd}  9.82n {vdd}  9.92n 0  12.7n 0  12.8n {vdd}  13.5n {vdd}  13.6n 0)
vsel0   sel0_in 0  pwl(0 0  0.7n 0  0.8n {vdd}  1.5n {vdd}  1.6n 0)
vseln0  seln0_in 0 pwl(0 {vdd}  0.7n {vdd}  0.8n 0  1.5n 0  1.6n {vdd})
vsel1   sel1_in 0  pwl(0 0  4.7n 0  4.8n {vdd}  5.5n {vdd}  5.6n 0  8.7n 0  8.8n {vdd}  9.82n {vdd}  9.92n 0  12.7n 0  12.8n {vdd}  13.5n {vdd}  13.6n 0)
vseln1  seln1_in 0 pwl(0 {vdd}  4.7n {vdd}  4.8n 0  5.5n 0  5.6n {vdd}  8.7n {vdd}  8.8n 0  9.82n 0  9.92n {vdd}  12.7n {vdd}  12.8n 0  13.5n 0  13.6n {vdd})
vsae    sae_in  0  pwl(0 0  1.5n 0  1.6n {vdd}  2.5n {vdd}  2.6n 0  5.5n 0  5.6n {vdd}  6.5n {vdd}  6.6n 0  13.5n 0  13.6n {vdd}  14.5n {vdd}  14.6n 0)
vwen    wen_in  0  pwl(0 0  8.7n 0  8.8n {vdd}  10n {vdd}  10.1n 0)
vdin    din_in  0  pwl(0 0  8.0n 0  8.1n {vdd})

* one kit buffer per signal, _4 on the heavier wordline and precharge
xbpre   pre_in   0 0 vdd vdd pre_n  sky130_fd_sc_hd__buf_4
xbwl    wl_in    0 0 vdd vdd wl0    sky130_fd_sc_hd__buf_4
xbsel0  sel0_in  0 0 vdd vdd sel0   sky130_fd_sc_hd__buf_2
xbseln0 seln0_in 0 0 vdd vdd sel_n0 sky130_fd_sc_hd__buf_2
xbsel1  sel1_in  0 0 vdd vdd sel1   sky130_fd_sc_hd__buf_2
xbseln1 seln1_in 0 0 vdd vdd sel_n1 sky130_fd_sc_hd__buf_2
xbsae   sae_in   0 0 vdd vdd sae    sky130_fd_sc_hd__buf_2
xbwen   wen_in   0 0 vdd vdd wen    sky130_fd_sc_hd__buf_2
xbdin   din_in   0 0 vdd vdd din    sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Columns
* ----------------------------------------------------------------------------

* columns 2 and 3 stay deselected, rows 1 to 15 stay closed
* column 0
xpc0    pre_n   bl0 blb0 vdd  keel_precharge
xleg0   sel0    sel_n0 bl0 blb0 dl dlb vdd 0  keel_muxleg
xr0c0   wl0     bl0 blb0 vdda 0  keel_bitcell
xr1c0   0       bl0 blb0 vdda 0  keel_bitcell
xr2c0   0       bl0 blb0 vdda 0  keel_bitcell
xr3c0   0       bl0 blb0 vdda 0  keel_bitcell
xr4c0   0       bl0 blb0 vdda 0  keel_bitcell
xr5c0   0       bl0 blb0 vdda 0  keel_bitcell
xr6c0   0       bl0 blb0 vdda 0  keel_bitcell
xr7c0   0       bl0 blb0 vdda 0  keel_bitcell
xr8c0   0       bl0 blb0 vdda 0  keel_bitcell
xr9c0   0       bl0 blb0 vdda 0  keel_bitcell
xr10c0  0       bl0 blb0 vdda 0  keel_bitcell
xr11c0  0       bl0 blb0 vdda 0  keel_bitcell
xr12c0  0       bl0 blb0 vdda 0  keel_bitcell
xr13c0  0       bl0 blb0 vdda 0  keel_bitcell
xr14c0  0       bl0 blb0 vdda 0  keel_bitcell
xr15c0  0       bl0 blb0 vdda 0  keel_bitcell

* column 1
xpc1    pre_n   bl1 blb1 vdd  keel_precharge
xleg1   sel1    sel_n1 bl1 blb1 dl dlb vdd 0  keel_muxleg
xr0c1   wl0     bl1 blb1 vdda 0  keel_bitcell
xr1c1   0       bl1 blb1 vdda 0  keel_bitcell
xr2c1   0       bl1 blb1 vdda 0  keel_bitcell
xr3c1   0       bl1 blb1 vdda 0  keel_bitcell
xr4c1   0       bl1 blb1 vdda 0  keel_bitcell
xr5c1   0       bl1 blb1 vdda 0  keel_bitcell
xr6c1   0       bl1 blb1 vdda 0  keel_bitcell
xr7c1   0       bl1 blb1 vdda 0  keel_bitcell
xr8c1   0       bl1 blb1 vdda 0  keel_bitcell
xr9c1   0       bl1 blb1 vdda 0  keel_bitcell
xr10c1  0       bl1 blb1 vdda 0  keel_bitcell
xr11c1  0       bl1 blb1 vdda 0  keel_bitcell
xr12c1  0       bl1 blb1 vdda 0  keel_bitcell
xr13c1  0       bl1 blb1 vdda 0  keel_bitcell
xr14c1  0       bl1 blb1 vdda 0  keel_bitcell
xr15c1  0       bl1 blb1 vdda 0  keel_bitcell

* column 2
xpc2    pre_n   bl2 blb2 vdd  keel_precharge
xleg2   0       vdd    bl2 blb2 dl dlb vdd 0  keel_muxleg
xr0c2   wl0     bl2 blb2 vdda 0  keel_bitcell
xr1c2   0       bl2 blb2 vdda 0  keel_bitcell
xr2c2   0       bl2 blb2 vdda 0  keel_bitcell
xr3c2   0       bl2 blb2 vdda 0  keel_bitcell
xr4c2   0       bl2 blb2 vdda 0  keel_bitcell
xr5c2   0       bl2 blb2 vdda 0  keel_bitcell
xr6c2   0       bl2 blb2 vdda 0  keel_bitcell
xr7c2   0       bl2 blb2 vdda 0  keel_bitcell
xr8c2   0       bl2 blb2 vdda 0  keel_bitcell
xr9c2   0       bl2 blb2 vdda 0  keel_bitcell
xr10c2  0       bl2 blb2 vdda 0  keel_bitcell
xr11c2  0       bl2 blb2 vdda 0  keel_bitcell
xr12c2  0       bl2 blb2 vdda 0  keel_bitcell
xr13c2  0       bl2 blb2 vdda 0  keel_bitcell
xr14c2  0       bl2 blb2 vdda 0  keel_bitcell
xr15c2  0       bl2 blb2 vdda 0  keel_bitcell

* column 3
xpc3    pre_n   bl3 blb3 vdd  keel_precharge
xleg3   0       vdd    bl3 blb3 dl dlb vdd 0  keel_muxleg
xr0c3   wl0     bl3 blb3 vdda 0  keel_bitcell
xr1c3   0       bl3 blb3 vdda 0  keel_bitcell
xr2c3   0       bl3 blb3 vdda 0  keel_bitcell
xr3c3   0       bl3 blb3 vdda 0  keel_bitcell
xr4c3   0       bl3 blb3 vdda 0  keel_bitcell
xr5c3   0       bl3 blb3 vdda 0  keel_bitcell
xr6c3   0       bl3 blb3 vdda 0  keel_bitcell
xr7c3   0       bl3 blb3 vdda 0  keel_bitcell
xr8c3   0       bl3 blb3 vdda 0  keel_bitcell
xr9c3   0       bl3 blb3 vdda 0  keel_bitcell
xr10c3  0       bl3 blb3 vdda 0  keel_bitcell
xr11c3  0       bl3 blb3 vdda 0  keel_bitcell
xr12c3  0       bl3 blb3 vdda 0  keel_bitcell
xr13c3  0       bl3 blb3 vdda 0  keel_bitcell
xr14c3  0       bl3 blb3 vdda 0  keel_bitcell
xr15c3  0       bl3 blb3 vdda 0  keel_bitcell

* ----------------------------------------------------------------------------
* Data lines, write driver and sense amplifier
* ----------------------------------------------------------------------------

xpdl    pre_n   dl dlb vdd  keel_precharge
xwd     wen din dl dlb vdd 0  keel_writedriver
xsa     sae dl dlb dout vdd 0  keel_sense

* estimated data-line wire, explicit C
* brings each line to about 20 fF with the four legs
cdl     dl      0       9f
cdlb    dlb     0       9f
cout    dout    0       10f

* ----------------------------------------------------------------------------
* Initial state
* ----------------------------------------------------------------------------

* Rows 1 to 15 of columns 0 and 1 hold the opposite of row 0, so their
* leakage works against each read. dout starts low.
.ic v(xr0c0.q)={vdd} v(xr0c0.qb)=0 v(xr1c0.q)=0 v(xr1c0.qb)={vdd} v(xr2c0.q)=0 v(xr2c0.qb)={vdd} v(xr3c0.q)=0 v(xr3c0.qb)={vdd}
.ic v(xr4c0.q)=0 v(xr4c0.qb)={vdd} v(xr5c0.q)=0 v(xr5c0.qb)={vdd} v(xr6c0.q)=0 v(xr6c0.qb)={vdd} v(xr7c0.q)=0 v(xr7c0.qb)={vdd}
.ic v(xr8c0.q)=0 v(xr8c0.qb)={vdd} v(xr9c0.q)=0 v(xr9c0.qb)={vdd} v(xr10c0.q)=0 v(xr10c0.qb)={vdd} v(xr11c0.q)=0 v(xr11c0.qb)={vdd}
.ic v(xr12c0.q)=0 v(xr12c0.qb)={vdd} v(xr13c0.q)=0 v(xr13c0.qb)={vdd} v(xr14c0.q)=0 v(xr14c0.qb)={vdd} v(xr15c0.q)=0 v(xr15c0.qb)={vdd}
.ic v(xr0c1.q)=0 v(xr0c1.qb)={vdd} v(xr1c1.q)={vdd} v(xr1c1.qb)=0 v(xr2c1.q)={vdd} v(xr2c1.qb)=0 v(xr3c1.q)={vdd} v(xr3c1.qb)=0
.ic v(xr4c1.q)={vdd} v(xr4c1.qb)=0 v(xr5c1.q)={vdd} v(xr5c1.qb)=0 v(xr6c1.q)={vdd} v(xr6c1.qb)=0 v(xr7c1.q)={vdd} v(xr7c1.qb)=0
.ic v(xr8c1.q)={vdd} v(xr8c1.qb)=0 v(xr9c1.q)={vdd} v(xr9c1.qb)=0 v(xr10c1.q)={vdd} v(xr10c1.qb)=0 v(xr11c1.q)={vdd} v(xr11c1.qb)=0
.ic v(xr12c1.q)={vdd} v(xr12c1.qb)=0 v(xr13c1.q)={vdd} v(xr13c1.qb)=0 v(xr14c1.q)={vdd} v(xr14c1.qb)=0 v(xr15c1.q)={vdd} v(xr15c1.qb)=0
.ic v(xr0c2.q)={vdd} v(xr0c2.qb)=0 v(xr1c2.q)={vdd} v(xr1c2.qb)=0 v(xr2c2.q)=0 v(xr2c2.qb)={vdd} v(xr3c2.q)={vdd} v(xr3c2.qb)=0
.ic v(xr4c2.q)=0 v(xr4c2.qb)={vdd} v(xr5c2.q)={vdd} v(xr5c2.qb)=0 v(xr6c2.q)=0 v(xr6c2.qb)={vdd} v(xr7c2.q)={vdd} v(xr7c2.qb)=0
.ic v(xr8c2.q)=0 v(xr8c2.qb)={vdd} v(xr9c2.q)={vdd} v(xr9c2.qb)=0 v(xr10c2.q)=0 v(xr10c2.qb)={vdd} v(xr11c2.q)={vdd} v(xr11c2.qb)=0
.ic v(xr12c2.q)=0 v(xr12c2.qb)={vdd} v(xr13c2.q)={vdd} v(xr13c2.qb)=0 v(xr14c2.q)=0 v(xr14c2.qb)={vdd} v(xr15c2.q)={vdd} v(xr15c2.qb)=0
.ic v(xr0c3.q)=0 v(xr0c3.qb)={vdd} v(xr1c3.q)=0 v(xr1c3.qb)={vdd} v(xr2c3.q)={vdd} v(xr2c3.qb)=0 v(xr3c3.q)=0 v(xr3c3.qb)={vdd}
.ic v(xr4c3.q)={vdd} v(xr4c3.qb)=0 v(xr5c3.q)=0 v(xr5c3.qb)={vdd} v(xr6c3.q)={vdd} v(xr6c3.qb)=0 v(xr7c3.q)=0 v(xr7c3.qb)={vdd}
.ic v(xr8c3.q)={vdd} v(xr8c3.qb)=0 v(xr9c3.q)=0 v(xr9c3.qb)={vdd} v(xr10c3.q)={vdd} v(xr10c3.qb)=0 v(xr11c3.q)=0 v(xr11c3.qb)={vdd}
.ic v(xr12c3.q)={vdd} v(xr12c3.qb)=0 v(xr13c3.q)=0 v(xr13c3.qb)={vdd} v(xr14c3.q)={vdd} v(xr14c3.qb)=0 v(xr15c3.q)=0 v(xr15c3.qb)={vdd}
.ic v(xsa.q)=0 v(xsa.qb)={vdd}

.csparam vdd_run = {vdd}
.tran 10p 15.5n
.save v(wl0) v(sae) v(dl) v(dlb) v(dout)
.save v(xr0c0.q) v(xr0c0.qb) v(xr0c1.q) v(xr0c1.qb) v(xr0c2.q) v(xr0c2.qb) v(xr0c3.q) v(xr0c3.qb)

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------

.control
run
let half  = vdd_run / 2
let fault = 0

* reads are wordline pulses 1, 2 and 4, with the dout each must give
compose pulse values 1 2 4
compose expect values 1 0 1
let swing = vdd_run
let delay = 0
let read_errors = 0
let index = 0
while index < 3
  let k = pulse[index]
  let t_wl = -1
  let t_sae = -1
  let t_dout = -1
  meas tran t_wl when v(wl0)=$&half rise=$&k > /dev/null
  let j = index + 1
  meas tran t_sae when v(sae)=$&half rise=$&j > /dev/null
  meas tran t_dout when v(dout)=$&half cross=1 td=$&t_sae > /dev/null
  if t_wl < 0 or t_sae < 0
    echo "error: read $&j has no wordline or sae edge"
    let fault = 1
  end
  let t_swing = t_wl + 0.8e-9
  meas tran v_dl find v(dl) at=$&t_swing > /dev/null
  meas tran v_dlb find v(dlb) at=$&t_swing > /dev/null
  if abs(v_dl - v_dlb) < swing
    let swing = abs(v_dl - v_dlb)
  end
  let t_end = t_sae + 1.5e-9
  meas tran v_out find v(dout) at=$&t_end > /dev/null
  if (v_out > half) ne (expect[index] > 0.5)
    let read_errors = read_errors + 1
  end
  if t_dout > t_sae and t_dout - t_sae > delay
    let delay = t_dout - t_sae
  end
  let index = index + 1
end

* write pulse is wordline pulse 3
let t_rise = -1
let t_fall = -1
let t_flip = -1
meas tran t_rise when v(wl0)=$&half rise=3 > /dev/null
meas tran t_fall when v(wl0)=$&half fall=3 > /dev/null
meas tran t_flip when v(xr0c1.q)=v(xr0c1.qb) cross=1 td=$&t_rise > /dev/null
if t_rise < 0 or t_fall < 0 or t_flip < 0
  echo "error: the write did not flip the cell"
  let fault = 1
end
let write_margin = (t_fall - t_flip) / (t_fall - t_rise)
let pulse_ns = (t_fall - t_rise) * 1e9

* dout must stay low from the second read through the write
let t_hold = t_rise - 0.5e-9
meas tran dout_peak max v(dout) from=$&t_hold to=$&t_sae > /dev/null
let dout_held = dout_peak lt 0.1 * vdd_run

* row 0 at the end, and the closest a half-selected cell came to flipping
let split0 = v(xr0c0.q) - v(xr0c0.qb)
let split1 = v(xr0c1.q) - v(xr0c1.qb)
let split2 = v(xr0c2.q) - v(xr0c2.qb)
let split3 = v(xr0c3.q) - v(xr0c3.qb)
let last = length(split0) - 1
let cell_errors = (split0[last] le 0) + (split1[last] le 0) + (split2[last] le 0) + (split3[last] ge 0)
let disturb = vecmin(abs(split0))
if vecmin(abs(split2)) lt disturb
  let disturb = vecmin(abs(split2))
end
if vecmin(abs(split3)) lt disturb
  let disturb = vecmin(abs(split3))
end

if fault > 0
  quit 2
end

let swing_mv = swing * 1000
let sense_ns = delay * 1e9
let disturb_v = disturb
echo "swing_mv = $&swing_mv"
echo "sense_ns = $&sense_ns"
echo "read_errors = $&read_errors"
echo "write_margin = $&write_margin"
echo "pulse_ns = $&pulse_ns"
echo "dout_held = $&dout_held"
echo "cell_errors = $&cell_errors"
echo "disturb_v = $&disturb_v"
.endc

.end
