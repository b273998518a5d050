KEEL signature bench: four dies woken from the clamped state

* ============================================================================
* signature.sp   Four-die wake, ones fraction and Hamming distance
* ============================================================================

.include ../spice/keel_column.spice
.include dies.spice

vsupply vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Wake sequence
* ----------------------------------------------------------------------------
* One state a 10 ns cycle, as the sequencer steps: DOWN from the start,
* RELEASE at 10 ns, RAMP at 20 ns, FULL at 30 ns, READY at 40 ns. Precharge
* comes on with READY only, as in the macro.

vclamp   clamp_in 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
vsoft    soft_in  0 pwl(0 0 20n 0 20.1n {vdd})
vmain    main_in  0 pwl(0 0 30n 0 30.1n {vdd})
vpre     pre_in   0 pwl(0 {vdd} 40n {vdd} 40.1n 0)

xbclamp  clamp_in 0 0 vdd vdd clamp   sky130_fd_sc_hd__buf_2
xbsoft   soft_in  0 0 vdd vdd soft_en sky130_fd_sc_hd__buf_2
xbmain   main_in  0 0 vdd vdd main_en sky130_fd_sc_hd__buf_2
xbpre    pre_in   0 0 vdd vdd pre_n   sky130_fd_sc_hd__buf_2

.tran 100p 45n

* soft-start ramp of VDDA, 10 % to 90 %
.meas tran ramp_start when v(xdie0.vdda)='0.1*vdd' rise=1
.meas tran ramp_end   when v(xdie0.vdda)='0.9*vdd' rise=1
.meas tran ramp_ns    param='(ramp_end - ramp_start)*1e9'

.end
