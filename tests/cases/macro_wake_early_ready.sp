KEEL macro wake and ready with ready up at power-up
* Synthetic levels. Ready rises at 3 ps and reset clears it at 0.25 ns.
* Wake crosses vdd/2 at 17.12 and 1047.12 ns, ready at 55.84 and 1095.84 ns,
* so the wakes take 38.72 and 48.72 ns.
.param vdd=1.8
vwake  wake  0 pwl(0 0  17.07n 0  17.17n 1.8  1037.07n 1.8  1037.17n 0  1047.07n 0  1047.17n 1.8)
vready ready 0 pwl(0 0  1p 0  5p 1.8  0.2n 1.8  0.3n 0  55.79n 0  55.89n 1.8  1045.79n 1.8  1045.89n 0  1095.79n 0  1095.89n 1.8)
rwake  wake  0 1k
rready ready 0 1k
.tran 0.1n 1097n
