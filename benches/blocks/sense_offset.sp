KEEL sense amplifier offset
* ============================================================================
* sense_offset.sp   Offset and regeneration of one keel_sense
* ============================================================================

* ----------------------------------------------------------------------------
* Supply and input
* ----------------------------------------------------------------------------

vsup    vdd     0       {vdd}
vcm     cm      0       {vdd}
vdiff   diff    0       dc 0

edl     src_dl  cm      diff 0  0.5
edlb    src_dlb cm      diff 0 -0.5

* The data lines are released just before sae, so kickback lands on floating
* lines as it does in the column.
vhold   hold    0       pwl(0 1  0.85n 1  0.95n 0)
sdl     src_dl  dl      hold 0  release
sdlb    src_dlb dlb     hold 0  release
.model release sw vt=0.5 vh=0.1 ron=100 roff=1e12

* estimated data line and legs, explicit C
cdl     dl      0       20f
cdlb    dlb     0       20f

* ----------------------------------------------------------------------------
* Sense enable and device
* ----------------------------------------------------------------------------

vsae    sae_in  0       pwl(0 0  1.0n 0  1.1n {vdd})
xbsae   sae_in  0 0 vdd vdd sae  sky130_fd_sc_hd__buf_2

xdut    sae dl dlb dout vdd 0  keel_sense
cout    dout    0       10f

* Start every run with dout low, so the +60 mV run shows the latch delay.
.ic v(xdut.q)=0 v(xdut.qb)={vdd}

.tran 5p 2.5n

.save v(sae) v(dl) v(dlb) v(xdut.la) v(xdut.lb) v(dout)

* ----------------------------------------------------------------------------
* Trim search and regeneration
* ----------------------------------------------------------------------------

.csparam vdd_run = {vdd}

.control
let low    = -0.1
let high   =  0.1
let step   = 0
let middle = 0
let offset = 0
let worst  = 0
let latch  = 0
let kick   = 0

* bisection over dl - dlb
* lb above la at the end means dl won. The offset is the difference at which
* the decision turns, positive when dl must sit above dlb.
while step < 12
  let middle = (low + high) / 2
  alter vdiff dc = $&middle
  tran 5p 2.5n
  let split = v(xdut.lb) - v(xdut.la)
  let final = split[length(split) - 1]
  if final > 0
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let offset = (low + high) / 2

* A result at either end of the window means the search did not bracket it.
if abs(offset) > 0.099
  echo "error: offset outside the search window"
  quit 2
end

* regeneration at +60 mV and -60 mV
foreach input 0.06 -0.06
  alter vdiff dc = $input
  tran 5p 2.5n
  let level = vdd_run / 2
  let t_sae = -1
  let t_out = -1
  let t_dout = -1
  meas tran t_sae when v(sae)=$&level rise=1 > /dev/null
  if $input > 0
    meas tran t_out when v(xdut.la)=$&level fall=1 > /dev/null
    meas tran t_dout when v(dout)=$&level rise=1 > /dev/null
  else
    meas tran t_out when v(xdut.lb)=$&level fall=1 > /dev/null
    let t_dout = t_out
  end
  if t_sae < 0 or t_out < 0 or t_dout < 0
    echo "error: no decision at $input V"
    quit 2
  end
  if t_out - t_sae > worst
    let worst = t_out - t_sae
  end
  if t_dout - t_out > latch
    let latch = t_dout - t_out
  end

  * common-mode drop of the data lines when the decision is made
  meas tran dl_out find v(dl) at=$&t_out > /dev/null
  meas tran dlb_out find v(dlb) at=$&t_out > /dev/null
  if vdd_run - (dl_out + dlb_out) / 2 > kick
    let kick = vdd_run - (dl_out + dlb_out) / 2
  end
end

let offset_mv = offset * 1000
let regen_ns = worst * 1e9
let latch_ns = latch * 1e9
let kickback_mv = kick * 1000
echo "offset_mv = $&offset_mv"
echo "regen_ns = $&regen_ns"
echo "latch_ns = $&latch_ns"
echo "kickback_mv = $&kickback_mv"
.endc

.end
