KEEL macro wake and ready with ready high through the first wake
* Synthetic levels. Ready rises at 3 ps and stays high until the wake is
* dropped, so the first wake has no ready edge of its own. The re-wake's
* ready rises at 1095.84 ns.
.param vdd=1.8
vwake  wake  0 pwl(0 0  17.07n 0  17.17n 1.8  1037.07n 1.8  1037.17n 0  1047.07n 0  1047.17n 1.8)
vready ready 0 pwl(0 0  1p 0  5p 1.8  1045.79n 1.8  1045.89n 0  1095.79n 0  1095.89n 1.8)
rwake  wake  0 1k
rready ready 0 1k
.tran 0.1n 1097n
