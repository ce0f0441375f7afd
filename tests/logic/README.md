# trim_sar benches

trim_sar_tb.sv is a self-checking Icarus testbench around trim_sar with a behavioural model of the bias DAC and the strongarm (sense_model.sv). trim_sar_reset_tb.sv is the reset test. `make logic` runs both outside signoff, and the `logic` bench of signoff/leyra.toml runs them through leyra/logic.py, which prints `failures` (row logic_bench) and `reset_x_outputs` (row logic_reset).

## Behaviour under test

| Pin | Direction | Function |
|---|---|---|
| clk | in | bench clock, 10 MHz |
| rst_n | in | asynchronous reset, active low |
| trim_en | in | a rising edge starts a search |
| bypass | in | high in bypass mode, asynchronous to clk; abandons a search and blocks a new one |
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
| 18 | the LSB is decided and held, and the last cmp_clk edge passes |
| 21 | the LSB is committed to code, done rises and range_end is set |

cmp_clk is clk through a latch that is transparent while clk is low, and an AND gate, so each of its 15 high phases is a whole high phase of clk. Reset holds cmp_clk low at the AND gate, so it stops at once. Each sampled decision comes from the comparator edge that follows the trial bit by SETTLE - 1 = 2 periods, and never from the first edge after the gate opens. In the SPICE benches trim_en rises at 500 ns, so done rises at 2.55 us.

Only a clean 1 on cmp keeps a trial bit. An unknown or floating cmp clears it, so the code stays known, errs toward less current, and done rises on time. A comparator that is unknown for the whole search ends at code 0 with range_end high.

Reset clears the synchroniser, so a trim_en that is already high when reset is released reads as a rising edge and starts a search. A system can therefore tie trim_en high and trim after every reset.

## Bypass

bypass passes a two-stage synchroniser, so it is acted on at the second clk edge after the edge that first samples it high, 200 to 300 ns after it rises at 10 MHz. Reset sets both stages, so no search can start before a low bypass has passed them. While the synchronised bypass is high:

- a rising trim_en is ignored, and is not remembered when bypass falls;
- a running search is abandoned at once, and code, done and range_end return to their values from before the search (from before the first one, if trim_en restarted it);
- the comparator clock stops after the abandoning edge, which is the last cmp_clk edge;
- code, done and range_end hold.

The bypass path cuts the DAC's unit reference within about 20 ns of bypass, before the synchroniser reports it, so a decision taken in that window is wrong. A wrong decision on an upper bit is harmless, because the search is abandoned before the LSB. The LSB decision is therefore held for another SETTLE edges before it is committed, and bypass abandons the search during that wait too. The LSB's comparator edge is edge 17, so only a bypass that rises before it can spoil the LSB. Every bypass that rises before edge 18 abandons the search, even if it leaves the first stage metastable, and one that rises before edge 19 abandons it when it does not. This leaves a period of margin, which also covers a cut that takes up to 100 ns.

A bypass pulse must stay high across at least one rising clk edge. A shorter pulse can escape the synchroniser while the analog path still cuts the reference.

A macro whose reset is released with bypass high keeps code 13 with done and range_end low. A trim_en tied high reads as a rising edge at reset release and is ignored, so a search then needs a new rising edge of trim_en after bypass has fallen.

## Range end

range_end reports where the search ended, not whether the target was reached. Code 0 is never compared and there is no code 32, so the target may lie inside the end LSB or beyond it (a unit current 1.45 times nominal ends at code 0 with a -2.1% error). The held-code view of cells/trim_sar.sp ties range_end to what the held code implies.

## Cases

The DAC model gives a replica current of I_unit (27 + code) into 80 resistor segments against 100 uA into 81, follows the code after 150 ns, and the comparator model adds an offset and holds each decision from the cmp_clk edge that fired it. bypass cuts the model's replica to zero 20 ns after it rises and restores it 100 ns after it falls, so a decision taken against a cut reference keeps its bit. The expected code is the largest code from 1 to 31 whose replica, with the offset, lies below the threshold, and 0 when none does. It is worked out by scanning the codes, not by repeating the search.

| Case | Checked |
|---|---|
| 200 random unit currents (1.5 to 4.0 uA) and offsets (plus or minus 0.5% of VREF), seed 20261 | code, range_end, done 21 edges after trim_en, 15 cmp_clk edges |
| below code 0, 1.45 of nominal, above code 31, codes 31, 30 and 1 | range_end at both ends and not elsewhere |
| replica exactly on the code 18 and code 23 thresholds, one nA either side, and an offset across one | a replica equal to the threshold is not below it |
| 200 cycles after done with cmp toggling and the target moved | code, done and range_end held, cmp_clk low |
| two trim_en pulses, and trim_en rising again inside a search | each pulse starts a new search |
| reset inside a search, asserted while cmp_clk is high | code 13, done and range_end low, cmp_clk low at once and while idle |
| trim_en high through reset release | a search starts and ends on time |
| cmp unknown or floating for a whole search, and unknown for the MSB decision only | every unknown decision clears its bit, done on time |
| bypass rising every 25 ns over the first 2.2 us after trim_en, after a reset, after a search ending at code 31 with range_end, and after one ending at code 9 | on every edge: earlier outputs until the start edge, done and range_end low in the search, earlier outputs from the edge that sees bypass, or the result from edge 21; cmp_clk edges up to the abandoning edge and none after; outputs held after bypass falls, then a normal search |
| bypass pulses of 120 ns across one clk edge, at six points of a search | the same outcomes |
| bypass rising every 5 ns from 1.37 to 2.17 us after trim_en (edges 14 to 22, off the edges), target at code 20 | as above, and done never rises from a search whose LSB comparison came after bypass rose, nor with any code but 20 |
| bypass in a search restarted by trim_en | outputs from before the first search |
| trim_en pulsed while bypass is high, and held high while bypass falls | no search, no cmp_clk edge, outputs held; the next pulse after bypass searches normally |
| reset released with bypass and trim_en high, then bypass falling | code 13, done and range_end low throughout, no cmp_clk edge; the first trim_en pulse searches normally |
| every clk edge | no output unknown, cmp_clk only inside a search and only with clk edges, each sampled decision from a later comparator edge than the first and at least two periods after its trial bit |

The reset test asserts reset with every input unknown, drives clk, trim_en, bypass and cmp through 0, 1, x and z while reset is held, then releases reset with the inputs defined and the clock running. It prints the number of output bits that were unknown at any of its samples.
