==================
KEEL design notes
==================

Each note records a design failure met while building KEEL, with its cause
and its fix. Figures name the run that made them and come from schematic
simulation unless a note says otherwise.

1. Flip fraction near its limit with a small pull-down
======================================================

With the pull-down at 0.64/0.15 um, the four-die flips bench at typical
process, 1.62 V and -40 C flipped 7.6 % and 7.7 % of the bits in its two
mismatch samples (``signoff sim`` of bench flips, schematic). The offset of
a cell was shared between the pull-up pair (23 mV Vt sigma) and the
pull-down pair (11 mV), whose weights move apart with supply and
temperature, so the sign of the offset turned in many cells.

The pull-down was made 1.0/0.2 um, which cuts its Vt sigma to 7.5 mV and
leaves the pull-up pair in charge of the offset. The same run then gave
2.6 % and 4.4 %. The cell ratio rose from 1.52 to 1.79.

2. Four-die wakes ran the machine out of memory
===============================================

Each instance of a kit transistor carries its own copies of every model bin,
about 0.8 MB, so one run of the four-die netlist (about 7,000 devices) takes
5.6 GB. Three such runs at once beside other simulations on a 24 GB machine
ended with one of them killed by the kernel.

The signature and flips benches now simulate one die a run
(benches/die.spice, from benches/generate.py). Die d of the sample with seed
s is simulated with seed 4 s + d, so the four dies of a sample are fixed, no
two samples share a die, and the two benches and both wakes of a flips run
see the same dies. One die run peaks at 1.6 GB, and a sample takes 1.3 to
1.5 CPU-minutes on the signature bench and 2.4 to 3.0 on the flips bench
(``signoff sim`` of benches signature and flips, tt_025C_1v80, two samples).
Sign-off in CI runs as many parallel simulations as the memory of the
machine allows at 2.5 GB each, after 4 GB for the rest (seven on a 24 GB
machine). Signatures of the one-die benches are not comparable with those of
the four-die netlist, because the seeds differ.

3. Sense amplifier offset of 32 mV with a small latch
=====================================================

With a 2/0.5 um input pair, a strong tail and 1/0.15 um cross-coupled NMOS,
20 samples of the offset bench (benches/blocks/sense_offset.sp) at
ss_105C_1v62 gave an offset sigma of 32 mV against the 10 mV design intent.
The input pair works at the full data-line level and gives almost no gain
before the latch closes, so the threshold spread of the latch NMOS (20 mV for
1/0.15 um) reaches the input nearly undivided. The latch NMOS were made
6/0.3 um, the input pair 3/0.5 um and the tail 1.5/0.15 um. The same bench
then gave 5.0 mV at ss_105C_1v62 and 5.3 mV at tt_025C_1v80 (schematic).

4. Short-channel delay stages ran fast at the write corner
==========================================================

A timing chain of stacked short-channel inverters ran 14 to 24 % faster at
sf_n40C_1v62 than at ss_105C_1v62, which shortened the write pulse exactly
where the write is hardest. Inverters of 0.42 um devices with 0.3 to 0.55 um
channels track the registers across corners and give the same write pulse at
sf_n40C_1v62 and ss_105C_1v62 within 1 % (benches/blocks/timing.sp,
schematic).

5. Supply current 166 uA against 120 uA (open)
==============================================

The first whole-macro run at tt_025C_1v80 (signoff sim of bench macro, two
samples, schematic) met every function row but drew 166 uA over the window
of alternating writes and reads. A run of the same access pattern with each
block on a supply of its own gave 27 uA for the logic, 51 uA for keel_timing,
18 uA for the predecoder and 69 uA for the precharge, bitlines and slices.
The read wordline stays open for 0.83 ns at ss and 0.57 ns at tt, long
enough to pull the 16 open bitlines and the data lines most of the way to
ground, and the precharge driver charges 90 fF on every access.

A second attempt gave the three stages of the read pulse 0.3 um channels in
place of 0.5 um (read wordline 0.43 ns at ss_105C_1v62 and 0.32 ns at
tt_025C_1v80 on benches/blocks/timing.sp), made the precharge devices the
minimum width and halved the precharge driver. The macro then drew 156 uA at
tt_025C_1v80 and 140 uA at ss_105C_1v62, but in one of the two mismatch
samples it misread 28 to 30 of the 64 signature words at both corners, every
odd word giving the same pattern. The change was taken back.

The cause was found later with a probe of the same deck, cut to the first 20
signature reads, at tt_025C_1v80 (``signoff sim`` with two samples, saving the
chain taps of keel_timing). On every odd read neither col_en nor wl_en rose
at all, while sense enable fired on undisturbed data lines, so each slice
returned its own offset sign and every odd word read the same pattern. The
three 0.3 um stages left 0.19 to 0.24 ns between the open and read_end_n taps,
which is the narrowest pulse that the open_n NAND and the window taper pass.
The stage delays of the chain moved by 15 to 20 ps from one cycle to the next
with the charge that the previous cycle left in the NAND stacks, so every
other window fell below that width and never reached the wordline driver.
The sample dependence is that of the sense offsets, which decide whether the
stuck pattern happens to equal a word. A read window must therefore stay well
above the width that the window gates pass at the slowest corner, or end on
an event that cannot come before the wordline has risen.

The energy of one access of each block was then read from a split-supply run
of the macro's pattern of alternating writes and reads, with the header held
on and the cells preset (benches/blocks/energy.sp, generated by
benches/generate.py, ``signoff sim`` at tt_025C_1v80, schematic). The table
below lists that run of the first design beside the budget of the plan.

.. list-table::
   :header-rows: 1

   * - Block
     - Write (pJ)
     - Read (pJ)
     - Average (uA)
     - Budget (uA)
   * - Registers and logic
     - 0.52
     - 0.44
     - 26.6
     - 25
   * - keel_timing
     - 0.92
     - 0.95
     - 51.8
     - 25
   * - Predecoder and wordlines
     - 0.40
     - 0.27
     - 18.6
     - 12
   * - Header, precharge, bitlines, data lines and slices
     - 1.03
     - 1.49
     - 70.0
     - 45
   * - Total
     - 2.87
     - 3.15
     - 167.1
     - 107

Reads cost more than writes in the array, because all 16 bitlines of the open
row and the four data lines swing almost fully on every read.

6. A one-stage read pulse opened no wordline
============================================

An intermediate step of the second attempt took the end tap of the read
pulse one inverter after the open tap. The window between the two taps,
about 0.2 ns at ss, was shorter than the wl_en driver chain could pass, so no
wordline rose. The read bench at ss_105C_1v62 failed (dout kept the previous
word), and a split-supply run at tt_025C_1v80 showed a low supply current
only because no cell was read. Any change of the timing chain is now checked
on the read and macro benches, which compare dout, before its supply current
is read.

7. Bitlines floated 0.3 V below ground during the wake
=====================================================

A probe of the macro deck at tt_025C_1v80 showed every bitline at -0.29 V
from RELEASE until precharge returns in READY. The bitline clamps let go on
the same edge that drops the cleared wordlines, and the falling wordlines
coupled the now floating bitlines below ground through the pass gates. The
pass gates then leaked during the power-up race, which added their mismatch
to the offset of every cell. The signature bench prints the lowest
bitline of the four dies between RELEASE and READY (bitline_min_mv), for
the row bitline_min of signoff/keel.toml (-50 mV or above).

A version of keel_header drove the bitline clamps from a gate of their own, which
rises with clamp and falls only after a copy of clamp delayed by two
long-channel inverters. A delay alone with the minimum-size clamps still
left the bitlines at -150 mV for a moment, because the clamps could not sink
the current of 16 falling wordlines. Clamps of 2.5 um hold them, but a wider
clamp couples more charge into its bitline as its gate falls (-41 mV after
release). Each clamp therefore has a 0.42 um dummy with drain and source on
the bitline, driven by the complement of the clamp gate, which takes the
charge back. On a one-die probe the clamps let go 0.9 ns (ff_n40C_1v98) to
2.1 ns (ss_105C_1v62) after the wordlines are low, and more than 7 ns
before the soft start.

The following figures come from ``signoff sim signoff/keel.toml signature
--corner tt_025C_1v80 --samples 2`` and the macro bench at tt_025C_1v80
with two samples, before and after the change, on the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - bitline_min_mv
     - -336.6, -337.4
     - -40.2, -40.4
   * - ones_fraction
     - 0.500, 0.510
     - 0.508, 0.509
   * - mean_hd
     - 0.512, 0.495
     - 0.507, 0.523
   * - wake_ns (macro)
     - 48.40, 48.37
     - 48.39, 48.39
   * - errors (macro)
     - 0, 0
     - 0, 0
   * - supply_ua (macro)
     - 166.7, 166.3
     - 173.3, 172.4

The wider clamp and the dummy add about 2 fF to every bitline (a one-die
probe of the charge that precharge draws at READY), which costs 6 uA of
supply current. The read access at ss_105C_1v62 stayed at 2.98 ns, and the
standby bench at 85 C gave a discharge of 0.77 ns against 0.94 ns and a
power-down current of 0.53 uA against 0.51 uA. The macro bench at
ss_105C_1v62 and ff_n40C_1v98, two samples each, gave 0 errors and a wake of
48.63 to 48.64 ns and 48.26 to 48.29 ns. The lowest bitline at the flips
conditions was -28 to -51 mV, the lowest at 1.98 V and 105 C. On the
schematic the change doubled the flip fraction (note 12), with a worst
sample of 0.0996 against the limit of 0.10, so it was taken back at first.
With the column drawn and extracted it no longer did, and it was put back
(note 12). The signature bench at tt_025C_1v80 then gave a lowest bitline
of -34.7 and -34.6 mV in its two samples (extracted column). With the
change the extracted column gave, by ``signoff sim`` of each bench, a supply
current of 161.7 and 162.1 uA against 159.8 and 160.0 uA and a wake of
48.37 and 48.39 ns (macro, tt_025C_1v80, two samples, 0 errors), a read of
3.109 ns against 3.108 ns (read, ss_105C_1v62), and a discharge of 1.44 ns
and a power-down current of 0.68 uA (standby, 85 C).

8. Power-up outcome of near-balanced cells follows the time step
================================================================

The same macro deck and seed run with a maximum time step of 1 ns, 0.25 ns
and 0.1 ns gave a different power-up value for at least one cell, whose
offset is within the numerical error of the transient. This is the
noiseless-transient limit of the signature and not a design fault, but it
means a signature compares only with runs of the same deck and step. The
macro deck steps at 0.25 ns at most, below the narrowest access pulse.

9. Replica timing did not shorten the swing (supply current, third attempt)
===========================================================================

keel_timing was given a replica bitline of a column's load, pulled by two and
then four replica cells on a replica wordline that followed wl_en through
copies of the final decode stages, and sense enable and the end of the read
window were taken from a detector on that bitline, with read_end kept as a
late bound. The reads stayed correct at every corner tried (read bench, 1.79
ns at tt_025C_1v80, 2.67 ns at ss_105C_1v62, 2.76 ns at ss, -40 C, 1.62 V,
schematic), but the energy bench at tt_025C_1v80 gave 179.6 uA with two cells
and 172.3 uA with four, against 167.1 uA without a replica. A probe of the
read bench at ss_105C_1v62 showed why. An unselected bitline falls at about
3 V/ns, the detector fired 0.3 ns after the wordline rose, and the window
still took 0.5 ns more to bring the wordline down through the window gate,
the wl_en driver, the final NAND and the wordline driver, so every bitline
of the row still swung fully. No detector can end a read faster than that
decode path, so the replica was taken out. The replica was simulated after a
reading of its cases by its designer only, with no second reader. The local
wordlines that followed (note 11) were read by a reviewer with no part in
them, and the findings are K1 to K8 of doc/design_review.rst.

10. ngspice misconnects subcircuits of 100 ports or more
========================================================

With local wordlines keel_array had 118 ports, and the read bench at
tt_025C_1v80 failed because no bitline was ever precharged. The expanded
netlist (``listing e``) showed the precharge devices' source on the
parameter {vdd} in place of the array's vdd port. A two-resistor test with a
subcircuit of n ports connected its last port correctly for n up to 99 and
left it open for n of 100 or more, with no message, whatever that port's
name. The header was moved inside keel_array, which takes the bitline ports
away and leaves 89, and no subcircuit of the project has 100 ports or more.

11. Local wordlines (supply current, fourth attempt)
====================================================

Every row now has four local wordlines, one a column-select leg, so that an
access opens only the four cells of its word and the other twelve bitline
pairs of the row stay precharged. The column NAND that drives a leg's mux
select also drives its wordline enable, so keel_timing lost wl_en and its
8 um driver. The energy bench at tt_025C_1v80 (schematic, the bit cell,
precharge and mux leg still with their estimated wire loads) gave 129.2 uA
against 167.1 uA, with the array at 38.9 uA, keel_timing at 40.6 uA, the
predecoder at 23.0 uA and the logic at 26.7 uA. The predecoder rose by 4 uA,
because each leg enable drives the 16 wordline NANDs of its leg.

With the column and the slice drawn and extracted, the macro bench drew 162.0
and 163.1 uA in its two samples (``signoff sim`` of bench macro at
tt_025C_1v80, extracted core), and the energy bench gave 163.0 uA: the
array 58.8 uA, keel_timing 51.9 uA, the predecoder 24.9 uA. The extraction
puts about 14 fF of wiring on each latch node of the sense amplifier, about
10 fF on q and qb of its output latch and 9 fF on each data line of the
slice, and 11.7 fF of wiring on every bitline, all switching on every read.
The row stays open. The levers not yet taken are a shorter slice wiring, the
precharge devices at minimum width (pre_n switches 60 gates every access),
a smaller latch pair in the sense amplifier, and a shorter delay chain.

The block bench benches/blocks/timing.sp was removed with this change,
because it modelled the global wordlines with estimated column loads. The
read window, the gaps between precharge and wordline and the write pulse are
now read from probes of the read and macro benches.

12. Flip fraction once the bitlines were held
=============================================

With the bitlines held near ground through the wake (note 7), the flips
bench at typical process gave the following flip fractions (``signoff sim``
of bench flips, two samples at each condition, schematic). The dies are the
same before and after, die d of sample s being simulated with seed 4 s + d.

.. list-table::
   :header-rows: 1

   * - Condition
     - Before
     - After
   * - 1.62 V, -40 C
     - 0.040, 0.045
     - 0.032, 0.076
   * - 1.62 V, 105 C
     - 0.010, 0.027
     - 0.016, 0.054
   * - 1.98 V, -40 C
     - 0.044, 0.037
     - 0.100, 0.079
   * - 1.98 V, 105 C
     - 0.038, 0.033
     - 0.065, 0.075

The worst sample, 0.0996 at 1.98 V and -40 C, meets the 0.10 limit with no
margin. The flipped cells are spread over every row and column of a die,
with up to 40 of 256 in one die (seed 7). One-die probes of that die at
19.9 ns, just before the soft start, found the cell nodes 110 to 125 mV and
VDDA about 100 mV below ground, while the bitlines stay within a few
millivolts of it. Before the change the nodes followed the bitlines to
about -0.28 V through the leaking pass gates. The wordlines that fall after
the pass gates turn off now leave the nodes on their own, and the spread of
the difference between the two nodes of a cell was 2.2 mV at 1.8 V and
25 C, 11 to 12 mV with either 1.98 V or -40 C, and 17 mV with both. That
die flipped 27, 28 and 40 bits at those three conditions. Leaving out the
dummies (42 bits) or a 1.0/0.3 um pull-down (36 bits) changes little, and
no remedy had been found, so the delayed clamp release was taken back
(note 7).

The column and slice were then drawn and extracted, and the change was
tried again on the extracted column. One-die probes of the dies of sample 1
(seeds 4 to 7) at 1.8 V and 25 C and at the four extremes counted 110
flipped bits of 4096 compared without the change and 113 with it. The
flips bench then gave the figures below (``signoff sim`` of bench flips,
two samples at each condition, extracted column, header and predecoder
schematic), beside the clean-clone run of commit c771666 without it.

.. list-table::
   :header-rows: 1

   * - Condition
     - Clamps released with the wordlines
     - Clamps released after the wordlines
   * - 1.62 V, -40 C
     - 0.029, 0.032
     - 0.041, 0.052
   * - 1.98 V, -40 C
     - 0.032, 0.036
     - 0.022, 0.033
   * - 1.62 V, 105 C
     - 0.018, 0.019
     - 0.011, 0.030
   * - 1.98 V, 105 C
     - 0.028, 0.035
     - 0.014, 0.017

The worst sample rose from 0.036 to 0.052, which meets the limit of 0.10
with a margin of 0.048 and lies just above the design target of 5 %. The
change was kept, because it fixes the cause of the undershoot and the
flip fraction stays within its row.

Three other arrangements were probed on the same dies and did no better.
Holding the VDDA clamp as long as the bitline clamps kept VDDA within 7 mV
of ground, but the cell nodes still fell to -115 to -130 mV, because the
falling wordline couples into q and qb through the extracted wiring after
the pass gates are off. A slower fall of the wordlines at RELEASE (a clear_n
pull-up of 2/0.5 um, 90 % to 10 % in 0.45 ns in place of 0.16 ns) with
minimum clamps released 3 ns after the edge let the bitlines drift to -80
mV, because the negative cell nodes pull them down through the pass gates
once they float. The same slow fall with 1 um clamps and their dummies held
-31 mV but flipped 53 of 1024 bits at 1.98 V and -40 C against 23 with the
kept design.

13. A planted timing fault that stopped the read instead of slowing it
======================================================================

The first version of the planted fault timing_long_stage gave one stage of
the read pulse a 1.5 um channel. At ss_105C_1v62 the read then took 4.64 ns,
but at sf_n40C_1v62 the stage's falling edge had not recovered by the next
clock edge, no window opened and dout never changed, so the read bench gave
no figure there and signoff counted the fault as not caught (first
clean-clone run of ``bash .ci/run``). With a 1.3 um channel every corner still
reads, at 4.13 ns at ss_105C_1v62 and 3.88 ns at sf_n40C_1v62 (``signoff sim``
of bench read on a patched copy), so the fault is caught by read_access.

14. Threshold shifts lost among ngspice's messages
==================================================

The model reads every cell device's threshold shift from the wake deck
itself, by echo lines in a control section that ngspice runs before the
transient. In the first run of the flips bench with the model the echoes went
to the log, and one of them came out as ``dv_14_10_pd_Note: Starting dynamic
gmin stepping``, because ngspice's messages share the output stream. The
model then found no shift for that device and the bench stopped. The echoes
now write to a file of their own for each run (``{run}.draws``), which holds
nothing else.

15. Calibration at a fixed time
===============================

The calibration die was first regressed at 30.5 ns, the time at which the
node splits of the nominal die reached some 27 mV. The fit was linear (R^2 of
0.999), but its signs agreed with the final values of only 96.5 % of the
calibration cells, because the pull-down weights were still growing from 0 to
about 0.04 then (a run of the die at tt_025C_1v80 with splits measured every
50 ps). The cells decide within a nanosecond after the full header turns on
at 30 ns, not during the soft start, and that moment moves with supply and
temperature (30.5 ns at 1.98 V and 105 C, 31.45 ns at 1.62 V and -40 C). The
fit now takes the latest time of a 30 to 32 ns window at which the splits are
still linear in the draw (R^2 at least 0.99), which agreed with the final
values of 96.5 to 98 % of the calibration cells. Even so the model matched the
transistors' bit of 97.5 % of the sample's cells and their flip fraction to
within 0.01 in the runs of ``signoff sim`` at 1.62 V, -40 C and 1.98 V, 105 C. In the
clean-clone run of ``bash .ci/run`` at commit a4f6df6 it came within 0.0234 at
every condition, closest to the 0.03 limit at 1.98 V and -40 C, where it
predicted 0.002 and 0.010 against the transistors' 0.022 and 0.033 while its
weights hardly moved from nominal (offset correlation 0.9997). The linear
model leaves out what flips those cells there, and it was not found.

16. Thermal flip rate above the stretch row
===========================================

The plan assumed a differential noise of 2 mV against an offset sigma of at
least 25 mV. The thermal bench (``signoff sim signoff/keel.toml thermal``,
two samples at tt_025C_1v80) found 3.76 mV referred to a pull-up threshold,
against an offset sigma of 33 to 36 mV, and a flip rate of 0.034 to 0.035
against the stretch row's 0.03, an estimate from .noise. The cells decide
with VDDA at 1.49 V just after the full header turns on, so the regeneration
pole lies near 1.5 GHz and the noise bandwidth is wide. A slower turn-on of
the full header would let the cells decide at a lower bandwidth, but it also
moves the wake time and the flip fraction, and it was not tried. The row
gates nothing and is printed with its figure.

17. CI over its CPU budget
==========================

With the model's calibration dies, the thermal bench, the flow and the four
faults, the clean-clone run of ``bash .ci/run`` at commit a4f6df6 took about
269 CPU minutes against the plan's 180, of which the macro bench took 170,
with its cold corners (ff_n40C_1v98 and sf_n40C_1v62, 21 to 26 minutes a run)
at twice the cost of the hot ones. On two cores that is about 135 minutes,
over the 120 minutes allowed. Solver settings were tried on the deck of
ff_n40C_1v98 sample 1, side by side: a maximum step of 1 ns saved 6 % and
moved the write margin from 76.3 to 74.4 %, gear integration, a 1 Tohm shunt
on every node, abstol of 0.1 nA and trtol of 14 saved at most 1 %, and chgtol
of 1 pC ran slower. None was kept. The cause of the cold corners' cost was not
found, and the bench stays over its budget.

18. The read window raced the routed registers
==============================================

keel_timing started its chain at the macro's clk pin, while rd, wr, row,
col and dq came from flops behind the flow's clock tree and port buffers,
which no bench simulated. The flow's timer put those outputs 1.69 to 1.78 ns
after the clk pin at ss_100C_1v60, past the window that the chain opened, and
its constraints would have accepted 7.8 ns.

The chain now starts at aclk, the clock leaf of the access registers gated
by aclk_run, a flop on the falling edge that rst_n clears. The clock tree
builder takes the gate as a sink apart from the registers and gave it a
branch of its own, 0.34 ns shorter than theirs at ss_100C_1v60, so
flow/leaf.tcl moves the gate onto the leaf of the register behind row[0]
once the tree is built and removes that branch. The flow's constraints time
rd, wr, row, col and dq against aclk with a register step of 1.10 ns. Only
the inputs get port buffers, because a buf_2 on each output added 0.27 ns to
the step, and timing-driven placement is off, because it starts by removing
the buffer that keeps clear apart from clamp. With the host's inputs at 1.0
to 2.0 ns after the edge, the routed netlist holds 15 buf_2 input buffers
and one hold delay (on rst_n), where the earlier flow added 33
clkdlybuf4s15_1 port buffers and 16 dlygate4sd3_1 hold delays. The flow's own report times its corners in
one timing run, where aclk takes another corner's latency, so the slack is
taken by flow/slack.tcl one corner at a time.

The front of the chain had long channels (0.5 and 0.3 um) so that it
followed the registers from the clk pin. Started at aclk, it read in 3.82 ns
at ss, -40 C, 1.62 V with the window opening 1.06 ns after the address had
settled (read deck of ``signoff sim`` at ss_105C_1v62 with temp=-40, run
again with the chain's taps saved). With all four front stages at 0.15 um
the read took 3.24 ns, but open rose only 0.17 ns after rd, and the read and
write gating act at open (design review F1). The two stages after release are
now 0.4 um long, so that open rises 0.50 ns after rd and col_en 0.88 ns after
row and col at that point, and wen also waits for precharge to be off
(design review F3). The read then takes 3.63 ns there (doc/crossings.rst), and
1.60 to 3.54 ns at the five corners (``signoff sim`` of bench read at commit
891f48d, routed logic, extracted column and slice), within the 4.0 ns limit
but 0.23 ns over the design target of 3.4 ns at the slowest point.

19. The sense bench slowed by the routed logic
==============================================

With the routed logic in place of its eight hand-placed registers, the sense
bench must reset and wake the sequencer before its two reads, and a sample
took 2.4 to 3.8 CPU-minutes against 0.9 to 1.0 before (``signoff sim`` of
bench sense at ss_105C_1v62, four samples), most of it a 50 ps step over the
whole wake and an operating point through 520 preset cell nodes. The wake now
runs on a 4 ns clock until READY and the reads keep the 10 ns clock on the
same 50 ps grid, so the figures of the same seed moved by at most 0.16 mV and
a sample takes about 2.3 to 2.5 CPU-minutes. Presetting only q of each cell
halved the operating point at ss_105C_1v62 but let a cell flip at
ff_n40C_1v98, so both nodes stay preset. The bench stays over its budget of
1 CPU-minute a sample. The figures of the README and the datasheet come from
the deck that preset q alone (commit 36676b5), which agreed with the final
deck within 0.16 mV at ss_105C_1v62.
