# KEEL

KEEL is a 16 x 16 SRAM hard macro in SKY130 for the secure-boot block of an accelerator. Its six-transistor cells are clamped to ground in power-down, so at every wake each cell settles from its own device mismatch, and the array yields a 256-bit power-up signature for device authentication (the memory-in-logic PUF of "MeLPUF: Memory-in-Logic PUF Structures for Low-Overhead IC Authentication"). Once the host has read the signature and set functional mode, the same array serves as 64 words of 4 bits.

Every analog block is a hand-written ngspice subcircuit on sky130_fd_pr__nfet_01v8 and pfet_01v8. The bit column and the read-write slice are drawn with klayout.db (layout/keel_layout.py), pass DRC and LVS, and every bench simulates their extraction. The header, predecoder and timing stay schematics with estimated wire loads. The sequencer and the input registers are SystemVerilog, synthesised to sky130_fd_sc_hd and placed and routed by the kit's stock OpenROAD flow (flow/run_flow.sh). Every transistor bench that holds the logic simulates the flow's routed netlist with its clock tree, input buffers and each net's extracted capacitance (keel/routed.py), so the clock tree draws from the macro's supply. keel_timing starts its access pulses at aclk, the clock leaf of the access registers, and the flow times the registers' outputs against aclk at the slow, fast and cold Liberty corners with a 5 % derate.

keel/model.py predicts each cell's power-up value as the sign of a weighted sum of its six threshold shifts plus a skew, with weights and skew from dies simulated without mismatch at each supply and temperature, and is held to the transistors' flip fraction of the same dies. A thermal bench estimates from .noise how often noise reverses a cell's value.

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

The figures below come from two sets of runs. Rows of benches that hold the logic (read, macro, sense, standby, logic and flow) come from the `signoff sim` runs of each bench with the routed logic and the clock-leaf timing, the macro bench at commit 539670b and the others at 891f48d, which differs from it in the read deck and the documents only (sense: commit 36676b5, where the sense bench took the routed logic). The signature, flips, thermal and column benches hold no logic and no circuit of theirs changed since, so their rows come from the clean-clone run of `bash .ci/run` at commit a4f6df6 described in section 5. In every bench the bit column and the read-write slice are their extracted layout (capacitance only), the header, predecoder and timing are schematics with estimated wire loads, and the logic is the flow's routed netlist with its wire capacitance. signoff's tables call such a run "on the schematic" because part of it is schematic. Rows marked model come from keel/model.py, and the thermal row is an estimate from .noise.

| Row | Limit | Worst figure | Where | Margin |
|-----|-------|--------------|-------|--------|
| read_access | at most 4.0 ns | 3.541 ns | ss_105C_1v62 (1.604 ns at ff, 2.326 ns at tt, 3.301 ns at sf, 2.078 ns at fs) | 0.46 ns |
| wake_time | at most 60 ns | 49.04 ns | ss_105C_1v62 sample 2 (48.45 to 49.04 ns, two samples at each corner) | 11.0 ns |
| ones_fraction | 0.42 to 0.58 | 0.459 and 0.491 | tt_025C_1v80, two samples (CI a4f6df6) | 0.039 |
| hamming_distance | 0.45 to 0.55 | 0.491 and 0.502 | tt_025C_1v80, two samples (CI a4f6df6) | 0.041 |
| flip_fraction | at most 0.10 | 0.052 | tt_025C_1v80 temp=-40 vdd=1.62 sample 2 (0.011 to 0.052 over the four conditions, CI a4f6df6) | 0.048 |
| model_agreement (model) | at most 0.03 | 0.0234 | tt_025C_1v80 temp=-40 vdd=1.98 sample 2 (0.0000 to 0.0234 over the eight runs, CI a4f6df6) | 0.0066 |
| supply_current | at most 120 uA | 197.7 and 197.3 uA, not met | tt_025C_1v80 | -77.7 uA |
| sense_margin | at least 0 mV | 181.7 mV | ss_105C_1v62, 20 samples | 181.7 mV |
| sense_swing (own row) | at least 60 mV | 190.6 mV | ss_105C_1v62, 20 samples | 130.6 mV |
| sense_offset_sigma (own row) | at most 10 mV | 5.84 mV | ss_105C_1v62, 20 samples | 4.16 mV |
| bitline_min (own row) | at least -50 mV | -34.7 mV | tt_025C_1v80, two samples (CI a4f6df6) | 15.3 mV |
| write_margin (own row) | at least 30 % | 56.6 % | fs_105C_1v98 sample 1 (56.6 to 84.9 % over the corners) | 26.6 % |
| function_typical, function_corners | 0 errors | 0 in both samples at all five corners | | |
| column_function (drawn core alone) | 0 errors | 0 in both samples at all five corners | signoff/keel_core.toml (CI a4f6df6) | |
| cell_symmetry (own row) | at most 2 % | 0.73 % | extracted column (CI a4f6df6) | |
| powerdown_current (stretch) | at most 1 uA | 0.73 uA | tt, 85 C, clock stopped | |
| thermal_flip_rate (stretch, estimate) | at most 0.03 | 0.0345 and 0.0352, not met | tt_025C_1v80, two samples (CI a4f6df6) | |
| logic_bench, logic_reset | 0 | 0 and 0 | RTL bench, and the reset test on the synthesised and the routed netlist | |
| flow_violations | 0 | 0, routing and antennas | routed logic | |
| flow_setup_slack | at least 0 ns | 0.232 ns | ss_100C_1v60 Liberty, 5 % derate, path group aclk (0.243 ns at ss_n40C_1v60) | |
| flow_hold_slack | at least 0 ns | 0.273 ns | ff_n40C_1v95 Liberty, 5 % derate | |
| flow_derate | at least 5 % | 5 %, read back from the flow's timer | | |

The flow places and routes the netlist of `make logic` with a 10 ns clock and times it one Liberty corner at a time (flow/slack.tcl). The access registers' outputs are held to a register step of 1.10 ns after aclk, less the clock uncertainty, and that is the worst setup path at both slow corners. The routed netlist holds 61 cells: the 40 of `make logic`, 15 buf_2 input buffers, four clkbuf_8 of the clock tree with a clkinv_2 as its dummy load, and one hold delay on rst_n. In the read bench at ss, -40 C, 1.62 V the routed registers settle 0.25 ns after aclk and the chain opens its window 0.50 ns after rd (doc/design_notes.rst, note 18).

The model predicts the same four dies as the flips bench from their own threshold shifts, with weights and skew from two calibration dies without mismatch, one at nominal and one at the row's condition (doc/datasheet.rst, section 5). It gave flip fractions of 0.002 to 0.050 against the transistors' 0.011 to 0.052, within 0.0234 of them in every run, a ones fraction of 0.463 and 0.493 against 0.459 and 0.491, and the transistors' value for 97.5 to 97.9 % of the cells at nominal. It falls short at 1.98 V and -40 C (0.002 and 0.010 against 0.022 and 0.033), where its weights hardly change (offset correlation 0.9997), so the transistors' flips there come from effects that the linear model leaves out, and that is the closest run to the 0.03 limit. The skew changed by -0.0058 to +0.0146 offset sigmas between nominal and the four extremes, against the plan's 0.025, and the offsets correlated with nominal by 0.9895 to 0.9998, below the plan's 0.992 at 1.62 V and -40 C only. The thermal bench found an input-referred noise of 3.76 mV against an offset sigma of 33.5 to 35.7 mV, a flip rate of 0.0345 and 0.0352 against the stretch row's 0.03 (doc/design_notes.rst, note 16).

The clamps discharge VDDA and one cell of every column select below 50 mV within 1.41 ns of the clamp edge (bench standby, tt, 85 C). The power-down current is taken with the clock stopped after three edges; aclk still follows a running clock in power-down, so with the clock running the chain would draw more. The supply current at the other corners is 178.4 uA (ss, mean of the two samples), 214.6 uA (ff), 167.1 uA (sf) and 242.4 uA (fs); the limit applies at typical. With the routed logic the supply row rose from 161.7 and 162.1 uA to 197.3 and 197.7 uA at typical, the clock tree and input buffers now drawing from the macro's supply. It is missed after four recorded attempts (doc/design_notes.rst, notes 5, 9 and 11) and stands in signoff/pending with that figure. The wake meets its design target of 51 ns. The read meets the 4.0 ns limit but not its design target of 3.4 ns at the slowest point, ss, -40 C, 1.62 V, where it takes 3.63 ns (doc/crossings.rst).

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

Python packages are pinned in requirements.txt (numpy, scipy, pytest, klayout), and `make` installs them. `make` runs the logic's OpenROAD flow (`make flow` alone) and writes its routed netlist as a SPICE subcircuit with one capacitor to vss for each routed net (`make routed`, keel/routed.py) before any bench runs, and `make plots` draws the datasheet's plots from a run's folders (it installs matplotlib). `make crossings` runs each block's shortest bench, and the macro bench at the cold point, at the crossings of the specification's ranges, outside CI.

## 5. CPU time

Each simulation is one ngspice process on one thread with device bypass. The table gives the CPU minutes and the peak memory of one run in the clean-clone run of commit a4f6df6 (`bash .ci/run` with an empty HOME, 8 cores, 24 GB, six simulations side by side), read from the benches' own resource lines, ngspice's elapsed time where a deck prints it, and the run folders' file times elsewhere, beside the targets of the plan. The rows marked sim were measured again in the `signoff sim` runs of section 3, with the routed logic, seven or eight simulations side by side: the macro bench from ngspice's elapsed time, the sense bench from its run folders' file times, the read bench from separate runs of its deck. The wake benches simulate one die a run, four runs a sample, with the seeds 4 s to 4 s + 3 of sample s, and the flips bench uses the same seeds at both of its wakes and adds its two calibration dies. The thermal bench reads the four dies' threshold shifts without a transient.

| Bench | Runs in CI | CPU minutes per run | Peak memory | Target |
|-------|------------|---------------------|-------------|--------|
| read | 5 corners | 1.3 (ss) to 2.3 (ff), sim | 2.8 GB | 2 |
| macro | 2 samples at 5 corners | 13.9 (ss) to 25.2 (ff), sim | 2.7 GB | 8 |
| signature | 2 samples | 2.0 | 2.0 GB | 2 |
| flips, with the model | 2 samples at 4 conditions | 4.7 to 5.3 | 2.0 GB | 3, and 5 in all for the model |
| thermal | 2 samples | 0.9 to 1.0 | 2.0 GB | with the model |
| sense | 20 samples | 1.9 to 3.1, sim | 2.8 GB | 1 |
| standby | 1 | 2.2 | 2.6 GB | 2 |
| column (keel_core) | 2 samples at 5 corners | 0.3 to 0.4 | 0.7 GB | 0.5 |
| logic | 1 | below 0.1 | | 10 with flow |
| flow | 1 | 1.5, sim | 0.6 GB | 10 with logic |
| fault timing_long_stage | read at 5 corners | 1.2 to 2.3, 8.0 in all | 2.7 GB | 15 for all faults |
| fault cell_long_pullup | signature, 2 samples | 1.7, 3.4 in all | 2.0 GB | 15 for all faults |
| fault sequencer_enable_slice | logic | below 0.1 | | 15 for all faults |

The clean-clone run of a4f6df6 took about 269 CPU minutes against the budget of 180 and 48.7 minutes of wall time. The clean-clone run of fd7d97c, the first with the routed logic in every bench (`bash .ci/run` with an empty HOME, 8 cores), took 54.0 minutes of wall time and ended SIGNOFF OPEN for signoff/keel.toml, with only supply_current failing and in signoff/pending, and SIGNOFF PASS for signoff/keel_core.toml; its figures agree with those of section 3. The routed logic makes the sense bench about twice as costly a sample, since it must reset and wake the sequencer before its reads, and leaves the macro bench near its earlier cost, so a whole run now comes to about 295 CPU minutes. The macro bench takes about 175 of them (the ten runs of section 3 took 10,482 s), most at the cold corners, whose runs take twice as long as the hot ones with the same pattern. On a two-core machine such a load would take about 148 minutes, over the 120-minute limit of CI. The macro bench is the one to cut. Solver settings did not cut it: on the deck of ff_n40C_1v98 sample 1, a maximum step of 1 ns saved 6 % and moved the write margin from 76.3 to 74.4 %, and gear integration, a shunt of 1 Tohm on every node, abstol of 0.1 nA and trtol of 14 each saved at most 1 %, and most of them moved the write margin or bits of the signature, while chgtol of 1 pC made it slower (runs of the same deck side by side, figures from keel.macro).

## 6. Open items

Every row that is not met yet stands in signoff/pending, which CI prints: the supply current, after four recorded attempts, now 197.3 and 197.7 uA with the routed logic. The stretch row thermal_flip_rate is printed by signoff with its figure and gates nothing; signoff/pending names it in a comment. Every part of the specification is built, and the four planted faults are in: timing_long_stage (keel_timing, read_access), cell_long_pullup (the cell's layout and schematic together, ones_fraction), sequencer_enable_slice (the sequencer, logic_bench) and precharge_bl_via (layout, LVS of keel_core). The read misses its design target of 3.4 ns at ss, -40 C, 1.62 V by 0.23 ns while it meets the limit, the whole CI run is over its CPU budget, the power-down figure is taken with the clock stopped while aclk still follows a running clock, and the drawn cell's skew and the model's per-cell agreement (design review D4 and D5) are not yet answered. doc/design_review.rst holds the review table, doc/design_notes.rst the design failures met so far, and doc/crossings.rst the runs at the crossings of the specification's ranges.
