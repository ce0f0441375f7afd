# trim_sar benches

trim_sar_tb.sv is a self-checking Icarus testbench around trim_sar with a behavioural model of the bias DAC and the strongarm (sense_model.sv). trim_sar_reset_tb.sv is the reset test. `make logic` runs both outside signoff, and the `logic` bench of signoff/leyra.toml runs them through leyra/logic.py, which prints `failures` (row logic_bench) and `reset_x_outputs` (row logic_reset).

## Behaviour under test

| Pin | Direction | Function |
|---|---|---|
| clk | in | bench clock, 10 MHz |
| rst_n | in | asynchronous reset, active low |
| trim_en | in | a rising edge starts a search |
| cmp | in | comparator decision, 1 when VSENSE is below VREF |
| cmp_clk | out | clk gated by the search, clocks the strongarm |
| code[4:0] | out | trim code, 13 after reset |
| done | out | high once a search has ended |
| range_end | out | high when the last search ended at code 0 or 31 |

Clock edges are counted from the rising edge of trim_en, which is placed between clk edges.

| clk edge | Event |
|---|---|
| 1, 2 | trim_en passes the two-stage synchroniser |
| 3 | start: code 10000, done and range_end low |
| 4 | first cmp_clk edge |
| 6, 9, 12, 15 | a trial bit is decided from the comparator edge before, and the next bit is set |
| 18 | the LSB is decided, done rises, range_end is set, and the last cmp_clk edge passes |

cmp_clk is clk through a latch that is transparent while clk is low, and an AND gate, so each of its 15 high phases is a whole high phase of clk. Reset holds cmp_clk low at the AND gate, so it stops at once. Each sampled decision comes from the comparator edge that follows the trial bit by SETTLE - 1 = 2 periods, and never from the first edge after the gate opens. In the SPICE benches trim_en rises at 500 ns, so done rises at 2.25 us.

Only a clean 1 on cmp keeps a trial bit. An unknown or floating cmp clears it, so the code stays known, errs toward less current, and done rises on time. A comparator that is unknown for the whole search ends at code 0 with range_end high.

Reset clears the synchroniser, so a trim_en that is already high when reset is released reads as a rising edge and starts a search. A system can therefore tie trim_en high and trim after every reset.

range_end reports where the search ended, not whether the target was reached. Code 0 is never compared and there is no code 32, so the target may lie inside the end LSB or beyond it (a unit current 1.45 times nominal ends at code 0 with a -2.1% error). The held-code view of cells/trim_sar.sp ties range_end to what the held code implies.

## Cases

The DAC model gives a replica current of I_unit (27 + code) into 80 resistor segments against 100 uA into 81, follows the code after 150 ns, and the comparator model adds an offset and holds each decision from the cmp_clk edge that fired it. The expected code is the largest code from 1 to 31 whose replica, with the offset, lies below the threshold, and 0 when none does. It is worked out by scanning the codes, not by repeating the search.

| Case | Checked |
|---|---|
| 200 random unit currents (1.5 to 4.0 uA) and offsets (plus or minus 0.5% of VREF), seed 20261 | code, range_end, done 18 edges after trim_en, 15 cmp_clk edges |
| below code 0, 1.45 of nominal, above code 31, codes 31, 30 and 1 | range_end at both ends and not elsewhere |
| replica exactly on the code 18 and code 23 thresholds, one nA either side, and an offset across one | a replica equal to the threshold is not below it |
| 200 cycles after done with cmp toggling and the target moved | code, done and range_end held, cmp_clk low |
| two trim_en pulses, and trim_en rising again inside a search | each pulse starts a new search |
| reset inside a search, asserted while cmp_clk is high | code 13, done and range_end low, cmp_clk low at once and while idle |
| trim_en high through reset release | a search starts and ends on time |
| cmp unknown or floating for a whole search, and unknown for the MSB decision only | every unknown decision clears its bit, done on time |
| every clk edge | no output unknown, cmp_clk only inside a search and only with clk edges, each sampled decision from a later comparator edge than the first and at least two periods after its trial bit |

The reset test asserts reset with every input unknown, drives clk, trim_en and cmp through 0, 1, x and z while reset is held, then releases reset with the inputs defined and the clock running. It prints the number of output bits that were unknown at any of its samples.
