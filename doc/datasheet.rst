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

A read starts at the rising edge of clk. keel_timing releases precharge,
raises the selected wordline and column leg, and fires sense enable two
long-channel stages later. The wordline and the leg fall at sense enable, so
the bitline swing stays well short of the rail. The StrongARM latch sets a
NAND latch that holds dout until the next read. A write opens the wordline for
a pulse from a later tap while the write driver pulls one data line of each
group to ground. Sense enable never fires in a write.

3. Characteristics
==================

The table below gives the figures measured so far. Every figure comes from
the schematic (no layout is drawn yet) and names the run that made it.

CHARACTERISTICS
