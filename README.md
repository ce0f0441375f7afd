# leyra-span

Leyra-span is the receive front end of an ultra-wideband body-area radio on IHP SG13G2: a four-cell distributed low-noise amplifier for 3.1 to 10.6 GHz with a production trim of its bias current. Two 50 ohm artificial lines, built from lumped inductors and cap_cmim, carry the signal past four emitter-degenerated cascode npn13G2 cells, whose collector currents add in phase on the output line. A capacitor Cd on each collector matches the phase velocity of the two lines, and m-derived half sections (m = 0.6) at the line ends hold the match. A 5-bit current DAC sets the cell current, and a StrongARM comparator with a small SystemVerilog state machine finds the DAC code once, by binary search of a replica current against a bench reference. For a strong transmitter nearby, the BYPASS pin switches the cells off through a header on their supply and joins the base line's far end to RFOUT through a MOS switch, about 22 dB below the amplifier's gain.

## Block diagram

```
                VCC - cell_header - vcell - choke -+
 VSS - Cbp - Rtc - Pc0 - Le - c1 - Lc - c2 - Lc - c3 - Lc - c4 - Le - Pc5 - Cdc -+-> RFOUT
                         |     |         |         |         |     |            |
                        arm    G1        G2        G3        G4   arm    bypass_switch   <- VCAS (cascode_divider on vcell)
                         |     |         |         |         |     |            |
 RFIN -> Cdc - Pb0 - Le - b1 - Lb - b2 - Lb - b3 - Lb - b4 - Le - Pb5 ------------+
                                                                         Rtb - VB1 (bias_dac)

 IREF -> Rref - VREF --+
 bias_dac replica - Rsense - VSENSE --+-> strongarm - CMP -> trim_sar - CODE[4:0] -> bias_dac
 CLK, RST_N, TRIM_EN -> strongarm, trim_sar
 BYPASS -> cell_header (sequencer) -> cut -> bias_dac, through -> bypass_switch; BYPASS -> trim_sar
```

Cell Gk joins the base-line node bk and the collector-line node ck. The reverse wave on the collector line dies in Rtc at the c1 end, and the forward wave leaves after c4. In bypass the header's output vcell ramps to VSS before the bias is cut and the switch closes, and out of bypass the bias returns before vcell ramps up, so no HBT sees more than 1.5 V on the way.

## Results

Every figure below comes from `make check` (`signoff run`, whole) on a fresh clone of commit c011ded on 2026-12-22, with HOME unset. It took 12 min 41 s on 8 cores and ended in SIGNOFF PASS for both configurations. The commits after it change only this file and the datasheet. The rows on the whole circuit simulate the drawn core from its capacitance-only extraction, with the trim search run by the real comparator, DAC and trim logic in the same ngspice session. The other blocks (cascode_divider, bias_dac, strongarm and the logic's output cells) are still schematics with estimated wire loads and junction areas on every MOS, so signoff prints these rows as met "on the schematic". The plot is drawn by `make plots` from its own tt runs of the sp and noise benches at commit 700ddc7. The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the same figures as minimum, typical and maximum, with the pins, the trim sequence and the maximum ratings.

![S-parameters and noise figure at tt](doc/sp_noise_tt.png)

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|---|
| S21, lowest in band (s21_min) | at least 8 dB | 11.27 | 9.25 | 10.64 | 12.26 | extracted core |
| flatness, plus or minus | at most 1.5 dB | 0.41 | 1.12 | 0.45 | 0.92 | extracted core |
| S11, highest in band | at most -7 dB | -16.5 | -11.1 | -16.6 | -12.3 | extracted core |
| S22, highest in band | at most -7 dB | -16.3 | -10.9 | -16.4 | -12.1 | extracted core |
| Rollett K, lowest 0.1 to 30 GHz | above 1 | 34.7 | 43.0 | 38.9 | 26.0 | extracted core |
| abs(Delta), highest 0.1 to 30 GHz | below 1 | 0.917 | 0.902 | 0.908 | 0.932 | extracted core |
| noise figure, highest in band | at most 5.5 dB | 4.30 | 4.75 | 4.13 | 3.95 | extracted core, .noise |
| input P1dB at 6.5 GHz | at least -18 dBm | -6.4 | -5.3 | -7.4 | -7.9 | extracted core |
| peak Vce of any HBT at 2.625 V, -18 dBm | at most 1.5 V | 1.379 | 1.390 | 1.378 | 1.389 | extracted core |
| trimmed replica error, worst of 10 mismatch samples | at most 5 % | 1.15 | 1.19 | 1.40 | 0.54 | extracted core with trim logic |
| supply power after trim (tt only) | at most 45 mW | 33.6 | | | | extracted core |
| whole circuit, gain at -30 dBm, main_tt (tt) | at least 8 dB | 11.91 | | | | extracted core with trim logic |
| whole circuit, gain at -30 dBm, worst of 5 mismatch samples (main) | at least 8 dB | 11.53 | 9.08 | 10.93 | 13.56 | extracted core with trim logic |
| core alone, S21 lowest in band (signoff/core.toml) | at least 8 dB | 11.26 | 9.27 | 10.63 | 12.26 | extracted core, ideal bias |
| model against transistors, S21 error at 6.5 GHz (model_s21) | at most 0.5 dB | 0.038 | 0.029 | 0.035 | 0.043 | model, fed from block runs on the extracted core |
| logic testbench, failed checks (logic_bench) | 0 | 0 | | | | RTL in Icarus |
| outputs unknown after reset (logic_reset) | 0 | 0 | | | | RTL in Icarus |
| violations after detailed routing (flow_violations) | 0 | 0 | | | | OpenROAD flow |
| worst setup and hold slack, slow and fast corners with 5% derate | at least 0 ns | 48.67 and 0.108 | | | | OpenROAD flow |
| S21 stretch | at least 10 dB | 11.27 | 9.25 (missed) | 10.64 | 12.26 | extracted core, printed only |
| IIP3 stretch, two tones at 6.0 and 6.1 GHz | at least -10 dBm | 1.50 | 2.96 | 1.35 | -0.01 | model, printed only |

The drawn core passes the PDK's DRC, matches its netlist in LVS (40 devices, 21 ports) and carries 346 fF of extracted wiring. The four planted faults are caught in the same run: the degeneration drawn three times too large fails s21_min, the cascode divider tapped two segments high fails vce_max, the comparator's decision taken with inverted sense fails logic_bench, and a line capacitor drawn at half size fails lvs of the core.

The model's S21 at 6.5 GHz is 11.96, 9.51, 11.34 and 13.97 dB at the four corners, from a mean cell transconductance of 43.8, 37.1, 42.8 and 51.0 mS at 6.5 GHz. Each parameter comes from a block run at the same corner: the cell's complex transconductance and its cubic at the trimmed current, and the node admittances, terminations and capacitors of the extracted core. The two-tone test runs at -30 and -20 dBm a tone, where the third-order products rise by 3.00 dB a dB.

Before trim, the replica current at reset code 13 lies between -19.5% and +21.8% of target over the four corners with mismatch, and the search brings every sample within 1.4%. After trim the cells carry 3.01 mA at tt, 2.80 mA at ss_hot, 2.94 mA at ss_cold and 3.14 mA at ff_cold without mismatch (sp bench). With mismatch the four cell currents of one die spread, because the PDK draws the Is of every npn13G2 with 10% sigma whatever its size, and the trim sees only the DAC's replica. In the 40 trimmed samples of the trim bench the 160 cell currents lay between -15.95% and +18.75% of 3 mA, with a sigma of 6.0 to 6.8% at each corner, and the worst of 20 samples of the main row still gains 9.08 dB at ss_hot.

The trimmed current follows VCC, because the DAC's unit reference is (VCC - Vsg)/R, so the trim must be rerun after a supply change. With the code held after a trim at 2.5 V, the cell currents move by -8.2% at 2.375 V and +8.5% at 2.625 V (replica -7.6% and +7.6%). A code trimmed at 2.375 V and held at 2.625 V leaves the cells 17.4% high at ss_hot, and one trimmed at 2.625 V and held at 2.375 V leaves them 15.6% low at ff_cold (sp bench, which prints these figures at every corner). The power figure holds both rails with the code held and the comparator clock stopped. The trim logic runs in Icarus, so its own VDDL current is not in the figure, while the kit buffers on its outputs are.

The comparator is clocked only while a search runs, and RANGE_END tells a search that ended at code 0 or 31. The highest RF input at which every HBT stays under 1.5 V at 2.625 V is -11.3 dBm, at ff_cold and 10.6 GHz (`make max-input`, runs/max_input.txt, commit 700ddc7). It lies below P1dB, and a cascode is the first device to reach the limit in 11 of the 12 cases.

`make trim-stats` at commit 583f75a (runs/trim_100_tt.txt and runs/trim_100_tt_samples.txt) left every one of 100 samples at tt within 1.88% of target, with a mean of -0.14% and a sigma of 0.49%, against -0.24% and 0.40% at reset code 13. The max-input record and the plots were made at commit 700ddc7, before the logic's bridge outputs were given 200 ps edges, a change that touches only the search transient.

## Layout

![da_core layout](doc/da_core_layout.png)

da_core is drawn by layout/da_core.py from the PDK's PCells, with every size read from cells/gain_cell.sp and cells/da_core.sp. The four gain cells are translated copies of one cell at a pitch of 80.825 um, each with its base-line capacitor beside it, the terminations and their 10 pF bypasses below the cells and the DC blocks with the m-derived arms at the two ends. The core measures 443 by 90 um. The line inductors and the choke are not drawn, so every line node is a labelled port. `make matching` checks that the four cells are identical in devices, sizes and placement relative to their line nodes.

The extraction holds capacitance only, so every RF and emitter path is drawn short and as wide as its pads, with a full via array on every level from Metal1 to TopMetal1. Each input device's base strip sits on a 4 um Metal1 bar fed from a 7 um stack, each degeneration head carries a 2.3 um via pad under a 14.8 um Metal2 lead to the emitter, and both heads of each termination have 8 um stacks. The script prints each path's series resistance from its own straps and vias and the sheet and via resistances of the PDK's Magic extraction rules:

| Path | Typical | High corner | Limit |
|---|---|---|---|
| base feed, line node to the input device's base | 0.56 ohm | 0.90 ohm | 1 ohm |
| emitter to degeneration and rail | 0.09 ohm | 0.17 ohm | 0.5 ohm |
| each termination, line end through the resistor's heads to its bypass | 0.40 ohm | 0.76 ohm | 1 ohm |
| collector feed, cascode to line node | 0.41 ohm | 0.84 ohm | |
| cascode base to its bypass | 0.72 ohm | 1.17 ohm | |

tests/test_wiring.py holds the limits at both corners. With the high-corner resistances put into the extraction at ss_hot (`make wiring-record`, runs/wiring_ss_hot.txt, commit 38f2e47), S21 falls from 9.24 to 9.15 dB, the flatness rises from 1.12 to 1.15 dB, and S11 and S22 rise to -11.10 and -10.85 dB. The wider wiring holds 20.5 fF on each base line node and 11.9 fF on each collector node, so the base line capacitors are 143 fF and Cd 190 fF, which keeps each section at 212 fF.

## Corners and crossings

Besides the four locked corners, `make crossings` runs each block's shortest bench (sp, trim with 3 mismatch samples, vce, p1db, bias_dc and comparator) at five crossings of the specification's ranges, from signoff/crossings/crossings.toml, which `make check` does not read. Its records are kept in runs/crossings_BENCH.txt. The run of 2026-12-22 (extracted core, sources equal to commit bed5284) passed every bench at every crossing:

| Crossing | s21_min (dB) | S11 (dB) | ip1db (dBm) | vce_max (V) | trim error, worst of 3 (%) |
|---|---|---|---|---|---|
| ss_cold_high (ss, wcs, -20 C, 2.625 V) | 10.69 | -16.7 | -7.3 | 1.378 | 1.65 |
| ss_hot_high (ss, wcs, 85 C, 2.625 V) | 9.36 | -11.1 | -5.3 | 1.390 | 0.95 |
| ff_hot_low (ff, bcs, 85 C, 2.375 V) | 11.73 | -16.3 | -3.8 | 1.444 | 0.44 |
| ss_fast_passives (ss, hbt wcs, res and cap bcs, -20 C, 2.375 V) | 11.09 | -13.2 | -8.2 | 1.399 | 1.39 |
| ff_slow_passives (ff, hbt bcs, res and cap wcs, 85 C, 2.625 V) | 10.49 | -11.3 | -3.9 | 1.438 | 0.43 |

The tightest headroom is at 85 C with fast HBTs, where the input device reaches 1.444 V. No locked corner combines the two, so this crossing is covered only by the crossings run. The comparator decides plus and minus 1 mV correctly at every crossing.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off: it runs every bench at every corner and judges each row. Only SIGNOFF PASS is signed off. |
| ngspice 45 with the PDK's OSDI models | every bench |
| Icarus Verilog 13 | the trim logic, through ngspice's d_cosim, and its own testbench and reset test |
| Python 3.11 with numpy and pytest | the measurement code in leyra/ and its tests |
| KLayout 0.30 with the PDK's PCells ($PYTHON_EXE), and the klayout module from PyPI | layout/da_core.py, and the matching check in leyra/matching.py; the wiring resistance is computed from the PDK's Magic extraction rules |
| Magic and Netgen | extraction and LVS of the core, run by signoff |
| OpenVAF | compiles model/leyra_da.va for ngspice (`make model`) |
| Yosys with its built-in read_slang, OpenROAD and the OpenROAD flow scripts ($FLOW_HOME) | trim_sar from RTL to a routed block, run by flow/run.sh up to the flow's `finish` target. The flow's own `make lvs` fails as installed and is not run. |
| matplotlib | the plots (`make plots`) and their tests; .ci/run installs it |

Two commands set the project up and check it:

    make          # builds the trim logic, draws the core and runs the whole circuit at the typical corner
    make check    # builds from source, runs signoff run on every configuration in signoff/, and the tests

| Target | Product |
|---|---|
| `make layout` | build/gds/da_core.gds and doc/da_core_layout.png, drawn afresh from the cell netlists, and build/gds/da_core_wiring.txt, the series resistance of each wide path |
| `make model` | build/model/leyra_da.osdi, the amplifier's Verilog-A model compiled by OpenVAF |
| `make logic` | trim_sar's self-checking Icarus testbench and reset test, outside signoff |
| `make flow` | trim_sar through the stock OpenROAD flow into build/flow, and doc/trim_sar_routed.png |
| `make matching` | the matching check of the four gain cells on the drawn GDS |
| `make crossings` | every block's shortest bench at the five crossings, kept in runs/ |
| `make max-input` | the maximum RF input at 2.625 V at 3.1, 6.5 and 10.6 GHz at each locked corner, kept in runs/max_input.txt |
| `make trim-stats` | the trim search with 100 mismatch samples at tt, kept in runs/trim_100_tt.txt and, sample by sample, runs/trim_100_tt_samples.txt |
| `make plots` | the plots of this page and of the datasheet, from their own runs at the four corners |
| `make datasheet` | the generated tables of doc/datasheet.md, from a whole signoff run and runs/max_input.txt |
| `make wiring-record` | the sp bench at ss_hot with the wiring's resistance at the high corner put into the extraction, kept in runs/wiring_ss_hot.txt |
| `make held-code` | a trim at 27 C and 2.5 V on each corner's process, the code held at the corner's temperature and supplies, kept in runs/held_code.txt |
| `make two-tone` | the transistors' two-tone test at tt, beside the model's IIP3, kept in runs/two_tone_tt.txt |
| `make bypass-trials` | design trials of the bypass switch at ff_cold and at the crossing of slow devices and fast passives (patches in tests/cases/bypass_trials), one record a trial in runs/bypass_trials/ |

## Layout of the project

| Path | Content |
|---|---|
| cells/ | one block a file: gain_cell, da_core, line_inductors, da_lines (the two lumped lines and the choke), cell_header (the cells' supply switch and the mode sequencer), bypass_switch, level_shifter, cascode_divider, bias_dac, strongarm, the logic's SPICE view trim_sar, and the top netlist leyra_span |
| layout/ | da_core.py, the layout script of the drawn core, and picture.py, which draws the layout pictures |
| rtl/ | trim_sar.sv and its wrapper for d_cosim |
| model/ | leyra_da.va, the Verilog-A model of the amplifier |
| flow/ | the OpenROAD flow's configuration and SDC for trim_sar, and run.sh, which runs the flow and times the routed block |
| benches/ | the ngspice decks, one a bench: harness.sp holds the supplies, clock, reset, BYPASS and reference current of the macro, trim_search.sp the search transient that every bench but core_sp, bias_dc, comparator, switch_sp and switch_p1db runs, and trim_first.sp that search followed by the hold of its code. core_sp simulates the extracted core alone for signoff/core.toml. bias_dc, comparator, switch_sp and switch_p1db are block benches for design work and the crossings, run with `signoff sim`, and no row uses them. held_code, two_tone and max_input are record benches of signoff/ratings/ratings.toml. |
| leyra/ | measurement code for the figures that a deck cannot print: band figures, Rollett K and abs(Delta), noise figure, P1dB, two-tone IIP3, mode-change settling and gain from transient records, the maximum RF input, the matching check and the wiring resistance of the drawn core; the command benches model (block runs, the model and the transistors), logic and flow; the netlist reader of the model bench and the layout script; the plots and the datasheet's generator |
| signoff/ | leyra.toml (the whole circuit, the model and the logic, kind models), core.toml (the drawn core alone, kind analog), their locked limits, crossings/crossings.toml and ratings/ratings.toml for the record runs, and pending, the list of open items |
| tests/ | pytest tests of the measurement code, the model's fits, the datasheet generator, the matching check and the wiring resistance; logic/, trim_sar's SystemVerilog testbench and reset test; cases/, inputs written for the tests and the design trials of the bypass switch; faults/, the planted faults that signoff applies to copies |
| runs/ | records of the runs outside CI: the crossings, the maximum RF input, the trim statistics, the wiring resistance at ss_hot, the held code, the transistors' two-tone test and the bypass switch trials |
| doc/ | datasheet.md (the reference manual), design_review.rst (review findings and what covers them), design_notes.md (design failures, cause and fix), the plots and layout pictures |

## How the benches trim first

Every bench that is taken after trim first runs the search in a transient: the supplies ramp up, RST_N is released at 200 ns, TRIM_EN rises at 500 ns, and the code is read from the CODE pins at 3.1 us, where DONE must be high. ngspice's Icarus shim can run only once in a session, so a bench that needs a second analysis sets the global parameter `trim_hold` to the found code with `alterparam` and `reset`. The logic's SPICE view then drives the same kit output buffers from kit tie cells, and the supplies start at their final values. The trim bench reads its figures inside the search transient, with no reset, so its mismatch draw is the one that was trimmed.

BYPASS is low through the search in every bench. The bypass benches then set `bypass_on = 1` with `alterparam` and `reset`, which holds BYPASS high from the operating point on, and the mode bench places one rising and one falling edge with `bypass_rise` and `bypass_fall`. BYPASS is driven through 50 ohm with 100 ps edges, like the other logic inputs.

## Open items

signoff/pending lists every row that is not met. Every row and part of the specification is built. The stretch row s21_min_stretch is missed at ss_hot (9.25 dB against 10 dB) and gates nothing; no design attempt to reach it has been made, so it is not claimed out of reach.
