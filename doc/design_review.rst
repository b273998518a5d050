===================
KEEL design review
===================

The plan was reviewed before design work in readings that hunted failures in
ordinary operation, in limits and mode changes, and in the budgets. The table
below lists every finding, first those of the plan's review (R1 to R10), then
the cases of a second reading of the plan (S1 and S2), the review of the
first cut (C1 to C4) with the findings on the plan after it (P1, P2, P4 and
P5), and last a reading of the local wordlines, the drawn core and the new
sense enable tap by a reviewer who had no part in them (K1 to K8). The
review of the landed macro (D1 to D7) and of the plan that answers it (E1 to
E6) follow, with the cases found by reading the clock-leaf timing before it
was signed off (F1 onward). Coverage names the bench or run that holds the
case. A case whose part is not built yet stands in signoff/pending, and a
case that later work answers says so.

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
     - flip_fraction, skew_change_sigma and offset_correlation (flips bench,
       from the model of the same dies)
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
     - model_agreement (flips bench); the calibration die fails unless
       every cell's role has one threshold shift, and tests/test_model.py
   * - R6
     - No mismatched cell has an operating point with equal nodes, so .noise
       can't run on it.
     - Minor
     - .noise on a mismatch-free cell, offset sigma floor of 25 mV.
     - thermal bench (noise_mv beside flip_rate, an estimate)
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
     - LVS of keel_column and keel_rwslice (signoff/keel_core.toml)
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
   * - C1
     - The first cut drew 166.7 uA against 120 uA at tt_025C_1v80. Every read
       and every write swung all 16 bitline pairs of the open row almost
       fully, wl_en drove all 16 final NANDs on every access, and the timing
       drivers switched about 200 fF a cycle.
     - Serious
     - Energy table from a split-supply run (design note 5). Local wordlines,
       one a column-select leg, so an access opens only the four cells of its
       word, and wl_en removed (col_en times the wordlines). A fixed shorter
       read window and a replica bitline were tried first and failed (notes
       5 and 9). The row is not met yet and stands in signoff/pending with
       its best figure.
     - supply_current (macro bench), benches/blocks/energy.sp
   * - C2
     - The bitlines floated 0.29 V below ground from RELEASE to READY, so the
       pass gates leaked during the power-up race and added their mismatch
       to every cell's offset.
     - Serious
     - The bitline clamps are released about 1 to 2 ns after the cleared
       wordlines fall, from a delayed copy of clamp inside keel_header, and
       each clamp has a dummy that takes back its gate charge. The lowest
       bitline is -34.7 mV, and the worst flip fraction rose from 0.036 to
       0.052 on the extracted column (design notes 7 and 12).
     - bitline_min (signature.bitline_min_mv at -50 mV or above), flips bench
   * - C3
     - CI took 70 to 85 minutes on 8 cores for about 210 CPU-minutes, and a
       four-die wake held 5.6 to 6.2 GB, so only three runs fitted side by
       side.
     - Serious
     - Wake benches simulate one die a run with four seeds derived from the
       sample's seed, the sense bench runs its trim search on the slice
       alone, parallel runs are counted at 2.75 GB each.
     - CPU and memory table and CI wall time in README.md
   * - C4
     - At 1.62 V the kit's devices are slower at -40 C than at 105 C, so the
       slowest read lies at ss, -40 C, 1.62 V, outside the five corners.
     - Moderate
     - Sense enable from a fast tap after read_end_n, read checked at the
       cold point.
     - read bench at ss_105C_1v62 with temp=-40 (crossing runs)
   * - P1
     - A circuit fault in a drawn block moves no figure once every bench
       simulates the extraction, and is caught only by LVS.
     - Serious
     - Circuit faults are planted in blocks that stay schematic
       (timing_long_stage in keel_timing) or as one patch to the layout
       script and the schematic (cell_long_pullup in keel_bitcell), the
       layout fault in the layout script.
     - faults of signoff/keel.toml and signoff/keel_core.toml
   * - P2
     - The keel_timing budget could not hold its own loads (165 fF of
       drivers against 44 fF a cycle).
     - Serious
     - Budget recounted from each part's loads (107 uA on the schematic),
       wl_en removed with the local wordlines.
     - energy bench, supply_current
   * - P4
     - 180 CPU-minutes over three parallel runs is 60 minutes of wall time.
     - Serious
     - One die a run, no run over about 2.7 GB.
     - CPU and memory table and CI wall time in README.md
   * - P5
     - Measures that pick a worst had no tests, so a measure that took the
       better wake would pass.
     - Minor
     - Known-answer, both-orders and bad-input tests for every measure.
     - tests/test_macro.py, tests/test_wake.py, tests/test_sense.py,
       tests/test_symmetry.py
   * - K1
     - With the column drawn, the flips bench still named the leaf blocks in
       its cell list and included the schematic column, so its decks could
       not find the extracted cell nodes and every measure failed.
     - Serious
     - The wake benches take keel_column from the library like every other
       bench.
     - flips and signature benches in CI
   * - K2
     - With local wordlines the mux leg closes about 0.28 ns before the
       wordline at ss_105C_1v62, so a write's driven window ends at the
       select, and the block bench of the timing still used global
       wordlines.
     - Moderate
     - The stale block bench was removed. The macro bench times every write
       of its pattern from the wordline's rise to the earlier of the select's
       and the wordline's fall, and the flip of each cell that changes, and
       prints the smallest share of that window left after the flip. At
       sf_n40C_1v62 it is 81.9 and 82.2 % in the two samples (``signoff sim``
       of bench macro, extracted column and slice).
     - write_margin (own row, at least 30 % at every corner), function_corners
   * - K3
     - The slowest read lies at ss, -40 C, 1.62 V, where no swing row runs.
     - Moderate
     - The sense bench was run at that point with 20 samples outside CI
       (doc/crossings.rst).
     - crossing runs
   * - K4
     - The sense bench fed sense enable to slice 0 through its trim switch,
       so it fired later than in the read path and read a larger swing than
       the read bench.
     - Minor
     - The reads of the sense bench take sense enable directly; the trim
       switch stays in the trim netlist only.
     - sense_swing, sense_margin
   * - K5
     - The supply current stays above the limit after the local wordlines.
     - Moderate
     - Figures and remaining levers in design note 11; the row stands in
       signoff/pending.
     - supply_current
   * - K6
     - The drawn cell's wordline ran the full cell width, so columns of
       different legs abutted at their pitch would short their wordlines.
     - Moderate
     - The cell's wordline stops 0.35 um inside the column and is lifted to
       a met2 landing that takes the via2 of one of four met3 tracks a row.
       layout/keel_wltile.py draws four columns with their tracks and checks
       the 64 wordline nets.
     - KLayout DRC of the tile, tests/test_layout.py
   * - K7
     - The read bench timed only reads that follow reads.
     - Minor
     - An idle cycle precedes the first timed read.
     - read_access
   * - K8
     - The standby bench checked the clear path of one leg only.
     - Minor
     - One cell of every leg is checked.
     - standby bench (discharge_ns)
   * - D1
     - keel_timing started at the clk pin while rd, wr, row, col and dq came
       from flops behind the flow's clock tree, port buffers and hold delays,
       which no bench simulated. On that routed netlist the read at ss,
       -40 C, 1.62 V held the race by about 0.5 ns, while the flow's timer
       put the outputs past the window and its constraints accepted 7.8 ns.
     - Serious
     - The chain starts at aclk, the access registers' clock leaf (design
       note 18). flow/leaf.tcl moves the aclk gate onto the leaf of the
       registers after the tree is built. flow/keel_logic.sdc times rd, wr,
       row, col and dq against aclk with a register step of 1.10 ns, and
       every bench that holds the logic includes the flow's routed netlist
       with its wire capacitance (keel/routed.py).
     - read_access at every corner and at ss, -40 C, 1.62 V
       (doc/crossings.rst), function and write_margin (macro bench),
       flow_setup_slack at the slow, fast and cold Liberty corners
   * - D2
     - The macro bench clocked the flops from the bench supply and held no
       clock tree, port buffers or wire capacitance, so the logic as built
       was outside supply_ua (201.97 and 202.19 uA with the routed netlist
       against 161.7 and 162.1 uA).
     - Serious
     - The routed netlist is in the macro bench, and its clock tree runs on
       the macro supply. The energy budget of the access path is the next
       work on the supply row.
     - supply_current, pending with the routed figure
   * - D3
     - The power-down current is measured with the clock stopped, while the
       chain toggles on every edge.
     - Moderate
     - Not changed here. aclk still runs in power-down. The next work on
       the supply row gates the chain to accesses and gives both figures.
     - powerdown_current (clock stopped, as stated in the README)
   * - D4
     - The drawn cell skews the power-up value (-2.12 mV, pu_qb weight
       -1.035 against +1.000).
     - Moderate
     - Not changed here. It is the work on the signature quality.
     - ones_fraction
   * - D5
     - model_agreement can't tell the model from a constant, and it missed
       0.03 on two samples other than CI's.
     - Serious
     - Not changed here. It is the work on the signature quality.
     - model_agreement
   * - D6
     - doc/crossings.rst was older than the clamp change and the model.
     - Minor
     - The crossings were run again on the routed logic with the clock-leaf
       timing.
     - doc/crossings.rst
   * - D7
     - A ready that stood high before reset cleared it gave a wake time of
       -17.12 ns, which passed wake_time.
     - Serious
     - Each wake and each ready rise is measured in its own window from the
       pattern, and a missing, negative or out-of-order time is an error.
       The standby bench times the clamp from the release of reset and the
       discharge from the DOWN edge.
     - tests/test_macro.py (a ready high before the wake fails),
       tests/test_standby.py, wake_time
   * - E1
     - An output delay of the register step against the clk pin asks the
       flops for 0.90 ns from the pin, which no flop of the library meets
       behind the clock tree.
     - Serious
     - The step is measured from aclk, which shares the registers' leaf,
       and checked at ss_n40C_1v60 as well.
     - flow_setup_slack (slow, fast and cold corners, one at a time)
   * - E2
     - A registered access strobe gives a burst one window, and starting it
       after the register moves the cold read to about 4.1 ns.
     - Serious
     - No strobe. The chain launches from the clock leaf.
     - macro bench signature errors, read at the cold point
   * - E3
     - The energy budget of the plan did not add up to the limit.
     - Serious
     - The next work on the supply row.
     - supply_current, pending
   * - E4
     - Access registers without reset would leave ten outputs unknown in the
       gate-level reset test.
     - Serious
     - The registers keep their reset.
     - logic_reset
   * - E5
     - A forwarded clock port follows an unknown clock under reset.
     - Serious
     - aclk is the clock gated by aclk_run, a flop on the falling edge that
       rst_n clears, and it is one of the outputs of the gate-level reset
       test. The clock tree builder took the gate as a sink apart from the
       registers (CTS-0011, "for macros") and gave it a branch of its own,
       0.34 ns shorter than the registers' at ss_100C_1v60. flow/leaf.tcl
       moves it onto the registers' leaf and removes that branch, and the
       flow's log records the move.
     - logic_reset, logic_bench (aclk against the cycle model), the flow's
       4_1_cts.log and keel_paths reports
   * - E6
     - The power-down row can't be met with the clock running.
     - Moderate
     - The next work on the supply row gives the clock-running figure beside
       the row's.
     - powerdown_current
   * - F1
     - With every front stage of the chain at 0.15 um, open rose 0.17 ns
       after rd at ss, -40 C, 1.62 V, while the read and write gating acts
       at open, so a wr still high from the write before could open a
       write window on the next address. The register step of 1.10 ns in
       the constraints no longer bounded that chain.
     - Serious
     - open comes two 0.4 um stages after release, 0.50 ns after rd and
       0.88 ns before col_en needs the address there (design note 18). The
       aclk load of F2 brings the setup slack on aclk to 0.23 to 0.24 ns at
       the slow and cold corners, so an output buffer of 0.27 ns fails the
       flow.
     - read and macro benches (alternating writes and reads at every
       corner), flow_setup_slack
   * - F2
     - The constraints loaded aclk with 10 fF like the other outputs, while
       it drives about 3 fF, which delayed aclk and flattered the setup
       slack by 0.14 to 0.16 ns.
     - Moderate
     - aclk is loaded with 3 fF.
     - flow_setup_slack
   * - F3
     - The shorter front let wen rise before the slices' precharge was off,
       so the write driver pulled a data line against the precharge for
       0.2 to 0.3 ns of every write.
     - Moderate
     - pre_n is a fourth input of the wen gate.
     - macro bench (write_margin, function, supply_ua)
   * - F4
     - flow/leaf.tcl took whatever drove the aclk port as the gate, so a
       buffer on aclk would have been moved onto the leaf and the gate
       removed, leaving aclk ungated, and nothing checked the result.
     - Moderate
     - leaf.tcl stops the flow unless aclk is driven by an and2 whose other
       input is a flop, keel/flow.py fails unless the clock tree log says
       once where the gate went, and the gate-level reset test also runs on
       the flow's routed netlist.
     - flow bench, logic_reset, tests/test_flow.py
   * - F5
     - The flow times its three corners in one timing run, where aclk takes
       another corner's latency, so its own repair after the move reported
       12 false setup violations and would not repair a real one.
     - Minor
     - Not changed. The slack is judged one corner at a time by
       flow/slack.tcl, and a real violation fails flow_setup_slack, where
       the constraints or the netlist must then be mended.
     - flow_setup_slack
