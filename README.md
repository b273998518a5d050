# KEEL

KEEL is a 16 x 16 SRAM hard macro in SKY130 for the secure-boot block of an accelerator. Its six-transistor cells are clamped to ground in power-down, so at every wake each cell settles from its own device mismatch, and the array yields a 256-bit power-up signature for device authentication (the memory-in-logic PUF of "MeLPUF: Memory-in-Logic PUF Structures for Low-Overhead IC Authentication"). Once the host has read the signature and set functional mode, the same array serves as 64 words of 4 bits.

Every analog block is a hand-written ngspice subcircuit on sky130_fd_pr__nfet_01v8 and pfet_01v8. The bit column and the read-write slice are drawn with klayout.db (layout/keel_layout.py), pass DRC and LVS, and every bench simulates their extraction. The header, predecoder and timing stay schematics with estimated wire loads. The sequencer and the input registers are SystemVerilog, synthesised to sky130_fd_sc_hd and simulated at transistor level with the array. The kit's stock OpenROAD flow places and routes the same netlist, adding its own buffers and hold delays (`make flow`, flow/run_flow.sh), and times it at the slow and fast Liberty corners with a 5 % derate.

Each row of the array has four local wordlines, one a column select, so an access opens only the four cells of its word.

## 1. Block diagram

The block diagram below shows the signal flow.

```
 clk rst_n wake func            ce we addr[5:0] din[3:0]
   |                                   |
 +-v-----------------+     +-----------v-----------+     +-------------+
 | keel_sequencer    |     | keel_access registers |---->| keel_timing |
 +--+------+------+--+     +---+-----------+-------+     +--+----------+
    |soft  |main  |clamp,clear |row, col   |din, rd, wr     |pre_n col_en sae wen
    |      |      |            +---v-------------------+    |
    |      |      |            | keel_predecoder       |<---+ col_en
    |      |      |            +---+-------------------+    |
    |      |      |                | wl[15:0][3:0], sel[3:0]|
 +--v------v------v--------------- v -----------------------v----------+
 | keel_array: keel_header with node clamps,                           |
 | 16 x keel_column (drawn): 16 keel_bitcell, keel_precharge,          |
 |                           keel_muxleg                               |
 | 4 x keel_rwslice (drawn): keel_precharge (data lines),              |
 |      keel_writedriver, keel_sense with output latch                 |
 +-----------------------------------------+---------------------------+
                                           | dout[3:0]      ready mode
```

## 2. Ports

The macro has the following ports. Inputs are sampled on the rising edge of clk.

| Port      | Direction | Function                                                   |
|-----------|-----------|------------------------------------------------------------|
| clk       | input     | Clock, 100 MHz nominal                                     |
| rst_n     | input     | Asynchronous reset of the logic, active low                |
| wake      | input     | High requests power and a fresh signature                  |
| func      | input     | High requests functional mode once ready is set            |
| ce        | input     | Access enable                                              |
| we        | input     | Write enable, honoured in functional mode only             |
| addr[5:0] | input     | Word address, row addr[5:2], column select addr[1:0]       |
| din[3:0]  | input     | Write data                                                 |
| dout[3:0] | output    | Read data, held until the next read                        |
| ready     | output    | Array powered and every cell settled                       |
| mode      | output    | Low in signature mode, high in functional mode             |
| VDD, VSS  | supply    | 1.62 to 1.98 V                                             |

Bit b of word A is the cell in row A[5:2] and column 4b + A[1:0]. The signature is words 0 to 63 in order, bit 0 first, and a signature file holds one line a die of 64 hexadecimal digits, one digit a word.

## 3. Results

The figures below come from the clean-clone run of `bash .ci/run` described in section 5, which reprints every row at its corners in build/signoff/keel/spec/table.md and build/signoff/keel_core/spec/table.md. In every bench the bit column and the read-write slice are their extracted layout (capacitance only), and the header, predecoder and timing are schematics with estimated wire loads. signoff's tables call such a run "on the schematic" because part of it is schematic. The bitline clamps of keel_header were since changed to let go after the cleared wordlines (doc/design_notes.rst, notes 7 and 12), and the macro bench gained the write-margin figure. The rows marked signoff sim were measured after those changes by `signoff sim` of their bench at the corner named (commits c48c5d6 and 307eeea, two samples), not by a clean-clone run. A clean-clone run of commit 307eeea was started but had not finished when this page was written.

| Row | Limit | Worst figure | Where | Margin |
|-----|-------|--------------|-------|--------|
| read_access | at most 4.0 ns | 3.108 ns | ss_105C_1v62 (1.436 ns at ff, 2.097 ns at tt) | 0.89 ns |
| wake_time | at most 60 ns | 48.63 ns | ss_105C_1v62, two samples at each corner | 11.4 ns |
| ones_fraction | 0.42 to 0.58 | 0.459 (0.491 in the other sample), signoff sim | tt_025C_1v80 | 0.039 |
| hamming_distance | 0.45 to 0.55 | 0.491 (0.502), signoff sim | tt_025C_1v80 | 0.041 |
| flip_fraction | at most 0.10 | 0.052, signoff sim | 1.62 V, -40 C (0.011 to 0.052 over the four conditions) | 0.048 |
| supply_current | at most 120 uA | 162.1 uA, not met, signoff sim | tt_025C_1v80 | -42 uA |
| sense_margin | at least 0 mV | 217 mV | ss_105C_1v62, 20 samples | 217 mV |
| sense_swing (own row) | at least 60 mV | 213 mV | ss_105C_1v62, 20 samples | 153 mV |
| sense_offset_sigma (own row) | at most 10 mV | 6.70 mV | ss_105C_1v62, 20 samples | 3.3 mV |
| bitline_min (own row) | at least -50 mV | -34.7 mV, signoff sim | tt_025C_1v80 | 15 mV |
| write_margin (own row) | at least 30 % | 81.9 %, signoff sim at sf_n40C_1v62 only | sf_n40C_1v62 | 52 % |
| function_typical, function_corners | 0 errors | 0 in both samples at all five corners | | |
| column_function (drawn core alone) | 0 errors | 0 in both samples at all five corners | signoff/keel_core.toml | |
| cell_symmetry (own row) | at most 2 % | 0.73 % | extracted column | 1.27 % |
| powerdown_current (stretch) | at most 1 uA | 0.69 uA | tt, 85 C | 0.31 uA |
| logic_bench, logic_reset | 0 | 0 and 0 | | |
| flow_violations | 0 | 0, routing and antennas | routed logic, signoff sim | |
| flow_setup_slack | at least 0 ns | 5.051 ns | ss_100C_1v60 Liberty, 5 % derate, signoff sim | 5.05 ns |
| flow_hold_slack | at least 0 ns | 0.263 ns | ff_n40C_1v95 Liberty, 5 % derate, signoff sim | 0.26 ns |
| flow_derate | at least 5 % | 5 %, read back from the flow's timer | | |
| model_agreement, thermal_flip_rate | | not built yet | | |

The flow rows come from `signoff sim signoff/keel.toml flow` of commit 6ff2c09, which reran the stock OpenROAD flow on the netlist of `make logic` with a 10 ns clock. The worst setup path runs from an input through the hold buffers that the flow added at the fast corner, and the worst hold check is the removal of rst_n at the fast corner.

The clamps discharge VDDA and one cell of every column select below 50 mV within 1.36 ns of the clamp edge (bench standby, tt, 85 C). The supply current at the other corners is 134 (sf) to 196 uA (fs); the limit applies at typical. The supply row is missed after four recorded attempts (doc/design_notes.rst, notes 5, 9 and 11) and stands in signoff/pending. The bitline row is met since the clamps let go after the wordlines, at the cost of a worst flip fraction of 0.052 against 0.036 and 2 uA of supply current. The design targets of the read (3.4 ns at its slowest point) and the wake (51 ns) are met, and the flip fraction lies just above its target of 5 %; the cold read at ss, -40 C, 1.62 V is recorded in doc/crossings.rst.

DRC (KLayout and Magic) is clean and LVS matches for both drawn cells, whose sizes are 2.79 x 62.69 um (column) and 11.16 x 33.16 um (slice). The picture below shows the column, turned to lie flat.

![keel_column](doc/keel_column.png)

## 4. Use

Two commands do all the set-up on a fresh machine that has the tools below. The first simulates a wake of four dies at typical, one die a run, and prints their 256-bit signatures with their ones fractions. The second builds everything from source and runs the tests, which end with `signoff run` on each configuration in signoff/.

```
make wake
make test
```

The project needs these tools, which are not Python packages:

| Tool | Use |
|------|-----|
| signoff | The project's sign-off (`signoff help`). Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every miss stands in signoff/pending. |
| ngspice 45 | Every bench |
| Yosys with read_slang, Icarus Verilog | Synthesis and the logic benches |
| KLayout, Magic and Netgen | Layout drawing (klayout.db), DRC, LVS and extraction through signoff |
| sky130A kit under $PDK_ROOT | Device models and standard cells |

Python packages are pinned in requirements.txt (numpy, scipy, pytest, klayout), and `make` installs them. `make crossings` runs each block's shortest bench at the crossings of the specification's ranges, outside CI.

## 5. CPU time

Each simulation is one ngspice process on one thread with device bypass. The table gives the CPU minutes and the peak memory of one run in the clean-clone run of commit 8d294b0 (`bash .ci/run` with an empty HOME, 8 cores, 24 GB, six simulations side by side; the run of commit c771666, which only moved the planted fault, gave the same figures), read from the run folders and the benches' own resource lines, beside the targets of the plan. The wake benches simulate one die a run, four runs a sample, with the seeds 4 s to 4 s + 3 of sample s, and the flips bench uses the same seeds at both of its wakes. The sense bench reads through the whole read path once and runs its trim search on slice 0 and its data lines alone, with the threshold shifts that the read netlist drew carried over and compared. The macro bench saves only the nodes that its measures read, and device bypass cut it from 15.8 to 9.5 CPU minutes at tt_025C_1v80 with its figures moving by 0.04 %. It stays over its target, most at ff_n40C_1v98 and sf_n40C_1v62, with its 1,100 ns pattern, the shortest that the function rows allow.

| Bench | Runs in CI | CPU minutes per run | Peak memory | Target |
|-------|------------|---------------------|-------------|--------|
| read | 5 corners | 2.0 (tt, ss, fs) to 6.3 (sf) | 2.7 GB | 2 |
| macro | 2 samples at 5 corners | 9.4 (ss, fs) to 19.5 (ff) | 2.7 GB | 8 |
| signature | 2 samples | 1.3 | 1.9 GB | 2 |
| flips | 2 samples at 4 conditions | 2.7 to 3.0 | 1.9 GB | 3 |
| sense | 20 samples | 0.9 | 2.4 GB | 1 |
| standby | 1 | 0.9 | 2.7 GB | 2 |
| column (keel_core) | 2 samples at 5 corners | 0.3 to 0.4 | 0.7 GB | 0.5 |
| logic | 1 | below 0.1 | | 10 with flow |
| flow | 1 | 1.2, signoff sim of commit 6ff2c09 on two cores | 0.6 GB | 10 with logic |
| fault timing_long_stage | read at 5 corners, with and without the patch | about 17 | 2.7 GB | 15 for all faults |

Since that run the read bench finds its operating point by a 5 ns transient in place of gmin stepping through its preset cells, which cut it to about 1.1 (tt) and 1.4 (sf) CPU minutes with every access time moving by less than 0.2 %, and the macro bench converges node voltages to 50 uV, which cut it by 4 to 13 % at tt and ff with its figures moving by at most 0.1 % (`signoff sim` of each bench, before and after). Two later runs of the macro deck at sf_n40C_1v62 took 849 to 1304 s of analysis with the same netlist, so the CPU minutes of one run vary by about a third with the load of the machine. These figures are not from a clean-clone run. The whole run took about 210 CPU minutes against the budget of 180, of which the macro bench took 129. `make test` runs as many simulations side by side as the memory allows at 2.75 GB each after 4 GB for the rest of the machine (six on 23 GB), and the clean-clone runs took 38.5 minutes (commit 8d294b0) and 38.3 minutes (commit c771666, beside two crossing simulations) of wall time, both ending SIGNOFF OPEN for signoff/keel.toml, with every miss in signoff/pending, and SIGNOFF PASS for signoff/keel_core.toml. On a two-core machine the same load would take about 105 minutes, close to the 120-minute limit of CI, so the macro bench is the next one to cut.

The planted fault cell_long_pullup came after those runs. It redraws the column and reruns ones_fraction, two samples of the signature bench at tt_025C_1v80 on the patched copy, which took 1.9 CPU minutes a sample (`signoff sim` on a loaded machine). With the patch every cell woke with q = 0, a ones fraction of 0 in both samples against 0.459 and 0.491 without it.

## 6. Open items

Every row that is not met yet stands in signoff/pending, which CI prints: the supply current. doc/design_review.rst holds the review table, doc/design_notes.rst the design failures met so far, and doc/crossings.rst the runs at the crossings of the specification's ranges.
