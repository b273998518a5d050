=====================
KEEL crossing runs
=====================

The five corners of sign-off pair the slow process with hot and the fast
process with cold. At 1.62 V the kit's devices are slower cold than hot, so
each block's shortest bench was run once more, outside CI, at the two
crossings of the specification's ranges: ss, -40 C, 1.62 V (cold) and ff,
105 C, 1.62 V (hot). The runs are ``make crossings JOBS=2`` at commit c771666,
whose results lie in build/signoff/crossing_BENCH_POINT. Every figure comes
from the extracted column and slice with the schematic header, predecoder
and timing. The design has no passive component, so no passives were run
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
   * - Timing, predecoder and read path, bench read
     - access_ns
     - 3.22 ns
     - 2.23 ns
     - 4.0 ns
   * - Header and clamps, bench standby
     - discharge_ns
     - 1.72 ns
     - 1.36 ns
     - 5 ns (design intent)
   * - Header and clamps, bench standby
     - powerdown_ua
     - 0.03 uA
     - 6.73 uA
     - 1 uA at tt and 85 C only (stretch)
   * - Cells, bench signature (two samples)
     - ones_fraction
     - 0.491, 0.464
     - 0.499, 0.479
     - 0.42 to 0.58
   * - Cells, bench signature
     - mean_hd
     - 0.498, 0.488
     - 0.493, 0.486
     - 0.45 to 0.55
   * - Cells, bench signature
     - bitline_min_mv
     - -288 mV
     - -308 mV
     - -50 mV (not met at any point)
   * - Slice, bench sense (20 samples)
     - margin_mv, worst
     - 192 mV
     - 285 mV
     - 0 mV
   * - Slice, bench sense
     - swing_mv, smallest
     - 192 mV
     - 274 mV
     - 60 mV
   * - Slice, bench sense
     - offset sigma
     - 6.49 mV
     - 6.90 mV
     - 10 mV

2. Findings
===========

No block stops working at either crossing, and every row that holds at the
five corners holds here too. The read is slowest cold, at 3.22 ns against
3.11 ns at ss_105C_1v62, inside the 3.4 ns design target, so no new row was
added for it. The power-down current at the hot crossing is 6.7 uA, the
subthreshold leakage of the fast devices at 105 C; the stretch row states it
at typical and 85 C only, where it is 0.69 uA. The bitline row misses at both
points, as at the corners, and stands in signoff/pending.
