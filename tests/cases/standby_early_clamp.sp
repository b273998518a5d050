KEEL standby clamp and discharge with the clamp up at power-up
* Synthetic levels. The clamp rises at 3 ps, reset clears it at 0.25 ns, and
* the edge that enters DOWN raises it again at 15.3 ns. VDDA and the four
* cell nodes then fall to 0 V, the last below 50 mV at 16.8556 ns, so the
* discharge takes 1.5556 ns. The 1.8 Mohm load draws 1 uA.
.param vdd=1.8
vsupply vdd 0 {vdd}
rload   vdd 0 1.8meg
vclamp  xmacro.clamp                 0 pwl(0 0  1p 0  5p 1.8  0.2n 1.8  0.3n 0  15.25n 0  15.35n 1.8)
vvdda   xmacro.vdda                  0 pwl(0 1.8  15.3n 1.8  16.7n 0)
vnode0  xmacro.xarray.xcol0.xbit0_qb  0 pwl(0 1.8  15.3n 1.8  16.3n 0)
vnode1  xmacro.xarray.xcol5.xbit0_q   0 pwl(0 1.8  15.3n 1.8  16.5n 0)
vnode2  xmacro.xarray.xcol10.xbit0_qb 0 pwl(0 1.8  15.3n 1.8  16.9n 0)
vnode3  xmacro.xarray.xcol15.xbit0_q  0 pwl(0 1.8  15.3n 1.8  16.4n 0)
.tran 0.5n 100n
