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

2. Ports
========

The macro has the ports below. Inputs are sampled on the rising edge of clk,
and wake is synchronous to clk.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - Clock from the host, 100 MHz nominal
   * - rst_n
     - input
     - Asynchronous reset of the logic, active low
   * - wake
     - input
     - High requests power and a fresh signature, low powers the array down
   * - func
     - input
     - High requests functional mode once ready is set
   * - ce
     - input
     - Access enable
   * - we
     - input
     - Write enable, honoured in functional mode only
   * - addr[5:0]
     - input
     - Word address, row addr[5:2], column select addr[1:0]
   * - din[3:0]
     - input
     - Write data
   * - dout[3:0]
     - output
     - Read data, held until the next read
   * - ready
     - output
     - Array powered and every cell settled
   * - mode
     - output
     - Low in signature mode, high in functional mode
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V

3. Operation
============

3.1 Wake sequence
-----------------

The sequencer steps one state a clock edge, and rst_n forces OFF. The table
below gives what each state drives.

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

The diagram below shows a wake from DOWN at 100 MHz. The header's soft start
raises VDDA through a few narrow fingers, the full header turns on in FULL,
and the cells decide within a nanosecond after it. ready rises three edges
after the edge that saw wake. A re-wake after one low cycle passes OFF and
one cycle of DOWN and takes two edges more, and the worse of the two wakes
took 48.3 to 48.6 ns (bench macro, section 4).

::

   time (ns)   0    10   20   30   40   50
   clk        _|^|_|^|_|^|_|^|_|^|_|^|_
   wake       __/^^^^^^^^^^^^^^^^^^^^^^^
   state       DOWN | RELEASE | RAMP | FULL | READY
   clamp      ^^^^^^\_____________________
   soft_en    _____________/^^^^^^^^^^^^^
   main_en    __________________/^^^^^^^^
   VDDA       _____________/~~~~~/^^^^^^^
   q, qb      ______________.....<split>
   ready      ________________________/^^


3.2 Access cycles
-----------------

A read starts at the rising edge of clk. The access registers and keel_timing
share one leaf of the logic's clock tree: the registers take the address and
data from it, and aclk, the same leaf gated by a flop that reset clears,
starts the chain. keel_timing releases precharge and raises col_en, which opens the mux legs of the selected column select and,
through the same column decoder, the local wordline of the addressed row and
select. Each row has four local wordlines, one a select, so an access opens
only the four cells of its word and the other bitlines of the row stay
precharged. Sense enable fires one fast inverter after the read window's end
tap, the wordline and the legs fall with that tap, and precharge returns
after the sense pulse. The StrongARM latch sets a NAND latch that holds dout
until the next read. A write opens the wordline and the legs for a pulse from
a later tap while the write driver pulls one data line of each group to
ground. Sense enable never fires in a write.

The diagram below shows a read followed by a write at 100 MHz. dout changes
one access time after the read's clock edge and holds through the write.

::

   clk        _/^^^^\____/^^^^\____/^^^^\____
   ce, addr   X  read A  X write B  X
   we         ____________/^^^^^^^^^\_______
   pre_n      ^^\_____/^^^^^\______/^^^^^^^^^
   wordline   ___/^^^\________/^^\__________
   sae        _______/^\___________________
   wen        _______________/^^^\__________
   dout       XXXXXXXXX< A                  >


3.3 Input timing
----------------

Inputs are sampled by the routed logic's registers behind its clock tree, so
each must be stable from a setup time before the rising edge of clk at the
macro's pin to a hold time after it. The table below gives the largest of
each over the slow (ss_100C_1v60), cold (ss_n40C_1v60) and fast
(ff_n40C_1v95) Liberty corners, with the 5 % derate and the clock
uncertainty of the constraints (flow/slack.tcl on the routed netlist of
``make flow``). A negative setup time lets the input change after the edge.
rst_n is released on the falling edge, where its setup time lies 0.77 ns
before the falling edge.

.. list-table::
   :header-rows: 1

   * - Input
     - Setup (ns)
     - Hold (ns)
   * - addr[5:0], din[3:0]
     - 0.080
     - 0.662
   * - ce
     - 0.300
     - 0.337
   * - we
     - 0.236
     - 0.530
   * - func
     - 0.376
     - 0.382
   * - wake
     - 1.265
     - 0.330
   * - rst_n, release
     - 5.770
     - 0.295

The testbenches drive every input 2.0 ns after the edge, and the flow's
constraints take the host's inputs to change 1.0 to 2.0 ns after it.

3.4 Physical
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

4. Characteristics
==================

The table below gives the figures of two sets of runs. Rows of benches that
hold the logic (read, macro, sense, standby) come from the ``signoff sim``
runs of each bench, marked sim, with the flow's routed logic and the
clock-leaf timing, the macro bench at commit 539670b and the others at
891f48d, which differs from it in the read deck and the documents only (sense: commit 36676b5, where the sense bench took the routed logic). The other rows come from
the clean-clone run of ``bash .ci/run`` at commit a4f6df6 (``signoff run`` of
signoff/keel.toml and signoff/keel_core.toml), marked CI, whose benches and
circuits have not changed since. Every transistor figure comes from the
extracted column and slice with the schematic header, predecoder and timing,
so the table has no all-schematic column. The model column gives what
keel/model.py predicts for the same dies from their threshold shifts, with
weights and skew from the calibration dies of section 5.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Extracted
     - Model
     - Limit
     - Bench, run
   * - Read access, clk to dout
     - ss_105C_1v62, 10 fF
     - 3.541 ns
     - 
     - 4.0 ns
     - read, sim
   * - Read access, clk to dout
     - tt, ff, sf and fs corners
     - 2.326, 1.604, 3.301 and 2.078 ns
     - 
     - 4.0 ns
     - read, sim
   * - Wake request to ready
     - five corners, two samples
     - 48.45 to 49.04 ns
     - 
     - 60 ns
     - macro, sim
   * - Function: wake, signature read, pattern
     - five corners, two samples
     - 0 errors
     - 
     - 0
     - macro, sim
   * - Function of the drawn core alone
     - five corners, two samples
     - 0 errors
     - 
     - 0
     - column, CI
   * - Ones fraction, 1024 cells
     - tt_025C_1v80, two samples
     - 0.459, 0.491
     - 0.463 and 0.493
     - 0.42 to 0.58
     - signature and flips, CI
   * - Mean pairwise Hamming distance
     - tt_025C_1v80, two samples
     - 0.491, 0.502
     - 
     - 0.45 to 0.55
     - signature, CI
   * - Flip fraction against 1.8 V, 25 C
     - 1.62 and 1.98 V, -40 and 105 C
     - 0.011 to 0.052
     - 0.002 to 0.050
     - 0.10
     - flips, CI
   * - Model flip fraction less the transistors'
     - the same eight runs
     - 
     - 0.0000 to 0.0234
     - 0.03
     - flips, CI
   * - Skew change from nominal
     - the same eight runs
     - 
     - -0.0058 to +0.0146 sigma
     - 0.025 sigma (design target)
     - flips, CI
   * - Offset correlation with nominal
     - the same eight runs
     - 
     - 0.9895 to 0.9998
     - 0.992 (design target)
     - flips, CI
   * - Thermal-noise flip rate, an estimate from .noise
     - tt_025C_1v80, two samples
     - 
     - 0.0345 and 0.0352
     - 0.03 (stretch)
     - thermal, CI
   * - Supply current, alternating write and read
     - tt_025C_1v80, 100 MHz
     - 197.7, 197.3 uA (not met)
     - 
     - 120 uA
     - macro, sim
   * - Supply current, other corners
     - ss, ff, sf, fs
     - 178.4, 214.6, 167.1, 242.4 uA
     - 
     - at typical only
     - macro, sim
   * - Sense margin, swing less offset
     - ss_105C_1v62, 20 samples
     - 181.7 mV worst
     - 
     - 0 mV
     - sense, sim
   * - Read swing at sense enable, smaller of two reads
     - ss_105C_1v62, 20 samples
     - 190.6 mV smallest
     - 
     - 60 mV
     - sense, sim
   * - Sense amplifier offset sigma
     - ss_105C_1v62, 20 samples
     - 5.84 mV
     - 
     - 10 mV
     - sense, sim
   * - Lowest bitline from RELEASE to READY
     - tt_025C_1v80, two samples
     - -34.7 mV
     - 
     - -50 mV
     - signature, CI
   * - Write window left after the cell flips
     - five corners, two samples
     - 56.6 % (fs) to 84.9 % (sf)
     - 
     - 30 %
     - macro, sim
   * - Extracted q and qb capacitance, largest difference
     - drawn column
     - 0.73 %
     - 
     - 2 %
     - column, CI
   * - Power-down current
     - tt, 1.8 V, 85 C, clock stopped
     - 0.73 uA
     - 
     - 1 uA (stretch)
     - standby, sim

The logic's rows come from ``signoff sim`` of the logic and flow benches at
commit 891f48d. The self-checking RTL bench and the gate-level reset test,
on the synthesised and on the routed netlist, report 0 failures and 0
unknown outputs, and the stock OpenROAD flow routes keel_logic with 0
violations, 0.232 ns of setup slack (the register step against aclk at
ss_100C_1v60) and 0.273 ns of hold slack with a 5 % derate, timed one
Liberty corner at a time (bench flow).

5. Signature model
==================

A cell's power-up offset is modelled as a weighted sum of its six devices'
threshold shifts plus a systematic skew, in volts of pu_q threshold, and its
value is the sign of the offset (one for q high).

::

   offset = w_pu_q dVt_pu_q + w_pu_qb dVt_pu_qb + w_pd_q dVt_pd_q
          + w_pd_qb dVt_pd_qb + w_pg_q dVt_pg_q + w_pg_qb dVt_pg_qb + skew

The weights and the skew come from a calibration die at each supply and
temperature: the whole die of the signature bench with the kit's mismatch
switched off after the header, every cell given a known draw of threshold
shifts (3 mV sigma on the pull-ups, 10 mV on the others, fixed seed), and the
cells' node splits regressed on their draws at the latest time of 30 to
32 ns at which they are still linear. The threshold shifts of the sample's
own dies are read from the wake decks. The table below gives the weights of
one flips run at each condition.

.. list-table::
   :header-rows: 1

   * - Condition
     - pu_q
     - pu_qb
     - pd_q
     - pd_qb
     - pg_q
     - pg_qb
     - Skew (mV)
     - Decision (ns)
   * - 1.8 V, 25 C
     - +1.000
     - -1.035
     - +0.042
     - -0.026
     - -0.061
     - +0.062
     - -2.12
     - 30.80
   * - 1.62 V, -40 C
     - +1.000
     - -1.040
     - +0.019
     - -0.011
     - +0.003
     - -0.001
     - -2.22
     - 31.45
   * - 1.98 V, -40 C
     - +1.000
     - -1.023
     - +0.001
     - +0.001
     - -0.060
     - +0.060
     - -2.30
     - 30.55
   * - 1.62 V, 105 C
     - +1.000
     - -1.032
     - +0.083
     - -0.064
     - -0.078
     - +0.079
     - -1.72
     - 30.95
   * - 1.98 V, 105 C
     - +1.000
     - -1.027
     - +0.057
     - -0.044
     - -0.052
     - +0.052
     - -1.62
     - 30.50

The thermal flip rate is an estimate. .noise runs on a mismatch-free cell
held at its metastable point, with VDDA at its level when the cells decide
and the kit's sparse solver, and the output noise is referred to the pu_q
threshold through the gain at low frequency. Each cell of the model then
flips with the probability that this noise exceeds its offset.

6. Plots
========

The plots below are made by doc/plots.py (``make plots``) from the run
folders of the clean-clone run of ``bash .ci/run`` at commit fd7d97c, the
first with the routed logic and the clock-leaf timing. The wake, signature
and flips plots came out identical to those of commit a4f6df6.

The wake of one die at tt_025C_1v80 (bench signature, sample 1) is shown
below, with the cells deciding just after the full header turns on.

.. image:: wake.png

One read at ss_105C_1v62 (bench read) is shown below: the local wordline and
sense enable, the bitline pair of the read cell, and dout.

.. image:: read.png

The four dies' signatures of sample 1 at tt_025C_1v80 are shown below (bench
signature).

.. image:: signature.png

The flip fraction at the four extremes is shown below for the transistors
and the model (bench flips, two samples each).

.. image:: flips.png

The drawn column is shown below, turned to lie flat.

.. image:: keel_column.png

Section 5 of README.md gives the CPU time of every bench, and
doc/crossings.rst the runs at the crossings of the supply and temperature
ranges with the slow and fast processes.
