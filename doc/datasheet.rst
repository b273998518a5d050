===============
KEEL datasheet
===============

1. Description
==============

KEEL is a 16 x 16 six-transistor SRAM macro in SKY130 whose cells double as a
power-up physical unclonable function. In power-down the array supply VDDA is
clamped to ground, every bitline is clamped to ground and every wordline is
raised, so both nodes of every cell are discharged. At each wake the cells
settle from their own mismatch, and the 256 cells give a signature for device
authentication. Once the host has read the signature and set functional mode,
the array serves as 64 words of 4 bits.

The cell is symmetric, with a minimum-size pull-up pair and a larger
pull-down pair (1.0/0.2 um), so the pull-up threshold spread (about 23 mV a
device) sets the power-up offset at every supply and temperature.

2. Operation
============

2.1 Wake sequence
-----------------

The sequencer steps one state a clock edge. rst_n forces OFF.

.. list-table::
   :header-rows: 1

   * - State
     - Header
     - Clamps and clear
     - Precharge
     - ready
     - Leaves when
   * - OFF
     - off
     - off
     - off
     - 0
     - next edge, to DOWN
   * - DOWN
     - off
     - on
     - off
     - 0
     - wake high, after one cycle in DOWN
   * - RELEASE
     - off
     - off
     - off
     - 0
     - next edge
   * - RAMP
     - soft start
     - off
     - off
     - 0
     - next edge
   * - FULL
     - all fingers
     - off
     - off
     - 0
     - next edge
   * - READY
     - all fingers
     - off
     - on between accesses
     - 1
     - wake low, to OFF

The header and the clamps are never on together, and a clock cycle separates
them in both directions. Precharge is on in READY only, so nothing drives
the bitlines while the cells settle. mode is low after every wake and rises at
the first edge with func high in READY. Writes are ignored while mode is low
and reads until ready is set.

2.2 Access cycles
-----------------

A read starts at the rising edge of clk. keel_timing releases precharge and
raises col_en, which opens the mux legs of the selected column select and,
through the same column decoder, the local wordline of the addressed row and
select. Each row has four local wordlines, one a select, so an access opens
only the four cells of its word and the other bitlines of the row stay
precharged. Sense enable fires one fast inverter after the read window's end
tap, the wordline and the legs fall with that tap, and precharge returns
after the sense pulse. The StrongARM latch sets a NAND latch that holds dout
until the next read. A write opens the wordline and the legs for a pulse from
a later tap while the write driver pulls one data line of each group to
ground. Sense enable never fires in a write.

2.3 Physical
------------

The bit column and the read-write slice are drawn with klayout.db
(layout/keel_layout.py) under the logic rules, and every bench simulates
their extraction. The table below gives their sizes.

.. list-table::
   :header-rows: 1

   * - Cell
     - Width (um)
     - Height (um)
     - Contents
   * - keel_bitcell
     - 2.790
     - 3.575
     - six transistors, mirror-symmetric about the vertical axis
   * - keel_column
     - 2.790
     - 62.690
     - 16 cells in mirrored pairs, precharge and mux leg at the foot
   * - keel_rwslice
     - 11.160
     - 33.160
     - data-line precharge, write driver, StrongARM sense amplifier and
       output latch, four column pitches wide

The cell's wordline stops inside the column and lands on met2 on the cell's
axis, where one of the four met3 wordline tracks of its row drops a via
(layout/keel_wltile.py draws four columns with their tracks). The cells'
n-well is on VDDA and the precharge and mux devices sit in a separate n-well
on VDD.

3. Characteristics
==================

The table below gives the figures measured so far. Every figure comes from
the schematic (no layout is drawn yet) and names the run that made it.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
     - Limit
     - Run
   * - Read access, clk to dout
     - ss_105C_1v62, 10 fF
     - 2.98 ns
     - 4.0 ns
     - signoff sim, bench read
   * - Read access, clk to dout
     - tt_025C_1v80, 10 fF
     - 1.99 ns
     - 4.0 ns
     - signoff sim, bench read
   * - Read access, clk to dout
     - ff, sf and fs corners, 10 fF
     - 1.34, 2.94 and 1.74 ns
     - 4.0 ns
     - signoff sim, bench read
   * - Sense margin, swing less offset
     - ss_105C_1v62, 20 samples
     - 978 mV worst
     - 0 mV
     - signoff sim, bench sense
   * - Read swing at sense enable, smaller of the two reads
     - ss_105C_1v62, 20 samples
     - 976 mV smallest
     - 60 mV
     - signoff sim, bench sense
   * - Wake request to ready
     - all five corners, two samples
     - 48.26 to 48.64 ns
     - 60 ns
     - signoff sim, bench macro
   * - Ones fraction, 1024 cells
     - tt_025C_1v80, two samples
     - 0.504, 0.512
     - 0.42 to 0.58
     - signoff sim, bench signature
   * - Mean pairwise Hamming distance
     - tt_025C_1v80, two samples
     - 0.493, 0.492
     - 0.45 to 0.55
     - signoff sim, bench signature
   * - Flip fraction against 1.8 V, 25 C
     - 1.62 and 1.98 V, -40 and 105 C
     - 0.006 to 0.070
     - 0.10
     - signoff sim, bench flips
   * - Supply current, alternating write and read
     - tt_025C_1v80, 100 MHz
     - 166.7 uA (not met)
     - 120 uA
     - signoff sim, bench macro
   * - Power-down current
     - tt, 1.8 V, 85 C
     - 0.51 uA
     - 1 uA (stretch)
     - signoff sim, bench standby
   * - Clamp discharge below 50 mV
     - tt, 1.8 V, 85 C
     - 0.94 ns
     - 5 ns (design intent)
     - signoff sim, bench standby
   * - Sense amplifier offset sigma
     - ss_105C_1v62, 20 samples
     - 5.0 mV
     - 10 mV (design intent)
     - signoff sim, benches/blocks/sense_offset.sp
   * - Sense amplifier offset sigma, slice 0 on its data lines
     - ss_105C_1v62, 20 samples
     - 5.31 mV
     - 10 mV
     - signoff sim, bench sense

The figures of the CI run, which repeats every row at its corners, are in
build/signoff/keel/spec/table.md after ``make test``.
