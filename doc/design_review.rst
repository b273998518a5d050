===================
KEEL design review
===================

The plan was reviewed before design work in readings that hunted failures in
ordinary operation, in limits and mode changes, and in the budgets. The table
below lists every finding, first those of the plan's review (R1 to R10) and
then the cases of a second reading of the plan (S1 and S2). Coverage names
the bench or run that holds the case. A case whose part is not built yet
stands in signoff/pending.

1. Findings
===========

The findings, their severity and their fixes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A skew of 0.1 sigma of opposite sign at nominal and at an extreme flips
       8 % of the cells before any change of the device weights.
     - Serious
     - Flip budget split into a skew change below 0.025 sigma and an offset
       correlation of at least 0.992.
     - flip_fraction (flips bench); skew_change_sigma and offset_correlation
       need the model, not built yet
   * - R2
     - The plan's CPU time summed to 30 minutes on eight cores before kit
       loading, the build and the faults.
     - Serious
     - Wake benches stop 25 ns after the soft start, a minimal macro pattern,
       faults aimed at short benches, every bench timed.
     - CPU table and CI wall time in README.md
   * - R3
     - A re-wake after one low cycle took six edges and missed 60 ns.
     - Serious
     - One cycle of DOWN dwell, clamps that discharge within 5 ns.
     - macro bench (wake_ns is the worse of two wakes), standby bench
       (discharge_ns)
   * - R4
     - Reset into DOWN turned the header off and the clamps on within one flop
       delay.
     - Serious
     - rst_n forces OFF, DOWN follows at the next edge.
     - logic bench (reset in every state, header and clamps a cycle apart)
   * - R5
     - The model's block benches would carry the sample's own mismatch into
       the skew of every cell.
     - Serious
     - Block decks set the mismatch factor to zero after the header.
     - model_agreement, not built yet
   * - R6
     - No mismatched cell has an operating point with equal nodes, so .noise
       can't run on it.
     - Minor
     - .noise on a mismatch-free cell, offset sigma floor of 25 mV.
     - thermal bench, not built yet
   * - R7
     - The supply budget left out the registers and came to 130 uA.
     - Serious
     - Wordline ends at sense enable, sense enable on reads only.
     - supply_current (macro bench)
   * - R8
     - Sense enable fired in writes and dout took the written bit.
     - Minor
     - Sense enable on reads only, write pulse from its own tap.
     - macro bench counts any change of dout during a write as an error
   * - R9
     - The mux leg was placed both in the column and in the slice.
     - Minor
     - keel_muxleg belongs to keel_column only.
     - spice/keel_column.spice and spice/keel_rwslice.spice; LVS of the drawn
       column, not built yet
   * - R10
     - The register step of the read budget was 0.7 ns against 0.6 to 0.9 ns
       at the slow corner.
     - Minor
     - Step set to 0.9 ns, total 3.4 ns.
     - read_access (read bench)
   * - S1
     - A write that upsets another word of its row, or lands on a second
       address, left errors at zero because only the written word was read
       back.
     - Serious
     - After the pattern every cell node is compared with the signature and
       the written words, and each difference adds to errors.
     - macro bench (cell_errors within errors)
   * - S2
     - Precharge had no defined state during the wake, so the macro and the
       wake benches could disagree about the bitlines.
     - Serious
     - Precharge is on in READY only (keel_timing takes ready as its
       precharge enable), and the signature and flips benches follow the
       same sequence.
     - signature and flips benches, macro bench
