=====================
KEEL crossing runs
=====================

The five corners of sign-off pair the slow process with hot and the fast
process with cold. At 1.62 V the kit's devices are slower cold than hot, so
each block's shortest bench was run once more, outside CI, at the two
crossings of the specification's ranges: ss, -40 C, 1.62 V (cold) and ff,
105 C, 1.62 V (hot). The macro bench, whose writes and reads alternate, was
run at the cold point as well. The runs are the ``signoff sim`` commands of
``make crossings`` at commit 891f48d, for the sense bench at commit 36676b5,
with the results in build/signoff/crossing_BENCH_POINT. Every figure comes
from the extracted column and slice with the schematic header, predecoder
and timing, and every bench that holds the logic simulates the flow's routed
netlist. The design has no passive component, so no passives were run
against transistors.

1. Results
==========

The table below gives each bench's figures at both points.

.. list-table::
   :header-rows: 1

   * - Block and bench
     - Figure
     - Cold
     - Hot
     - Row
   * - Drawn column and slice, bench column (two samples)
     - errors
     - 0, 0
     - 0, 0
     - 0
   * - Drawn column, bench column
     - q and qb capacitance difference
     - 0.73 %
     - 0.73 %
     - 2 %
   * - Routed logic, timing, predecoder and read path, bench read
     - access_ns
     - 3.63 ns
     - 2.38 ns
     - 4.0 ns
   * - Header and clamps, bench standby
     - discharge_ns
     - 1.82 ns
     - 1.38 ns
     - 5 ns (design intent)
   * - Header and clamps, bench standby
     - powerdown_ua
     - 0.06 uA
     - 6.84 uA
     - 1 uA at tt and 85 C only (stretch)
   * - Cells, bench signature (two samples)
     - ones_fraction
     - 0.455, 0.485
     - 0.470, 0.497
     - 0.42 to 0.58
   * - Cells, bench signature
     - mean_hd
     - 0.491, 0.493
     - 0.492, 0.495
     - 0.45 to 0.55
   * - Cells, bench signature
     - bitline_min_mv
     - -26.5 mV
     - -32.3 mV
     - -50 mV
   * - Whole macro, bench macro (two samples)
     - errors
     - 0, 0
     - not run
     - 0
   * - Whole macro, bench macro
     - wake_ns
     - 49.09, 49.12 ns
     - not run
     - 60 ns
   * - Whole macro, bench macro
     - write_margin_pct
     - 74.3, 75.4 %
     - not run
     - 30 %
   * - Routed logic and slice, bench sense (20 samples)
     - margin_mv, worst
     - 161 mV
     - 226 mV
     - 0 mV
   * - Routed logic and slice, bench sense
     - swing_mv, smallest
     - 170 mV
     - 236 mV
     - 60 mV
   * - Routed logic and slice, bench sense
     - offset sigma
     - 5.27 mV
     - 6.34 mV
     - 10 mV

2. Findings
===========

No block stops working at either crossing, and every row that holds at the
five corners holds here too. The read is slowest cold, at 3.63 ns against
3.54 ns at ss_105C_1v62. That is within the 4.0 ns limit but over the design
target of 3.4 ns (design note 18), and no new row was added for it. At the
cold point the routed registers settle 0.25 ns after aclk and the chain
opens its window 0.50 ns after rd, and the macro bench's alternating writes
and reads there give no error. The power-down current at the hot crossing is
6.8 uA, the subthreshold leakage of the fast devices at 105 C. The stretch
row states it at typical and 85 C only.
