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

Cell Gk joins the base-line node bk and the collector-line node ck. The reverse wave on the collector line dies in Rtc at the c1 end, and the forward wave leaves after c4. In bypass the header's output vcell ramps to VSS before the bias is cut and the switch closes, and out of bypass the bias returns before vcell ramps up, so at the mode bench's input no HBT sees more than 1.5 V on the way.

## Results

Every figure below comes from `.ci/run` (`make check`, which runs `signoff run` whole on both configurations) on a fresh clone of commit 3fc852a on 2026-12-22, with HOME unset. It took 20 min 52 s on 8 cores and ended in SIGNOFF PASS for signoff/core.toml and SIGNOFF OPEN for signoff/leyra.toml, open only for the bypass row bypass_s11_max, which is pending as out of reach (see Open items). The commits after it change the order of the project's own rows in signoff/leyra.toml, the records and the documents. `.ci/run` on a fresh clone of 11001f9, with HOME unset, gave the same figures and verdicts in 19 min 11 s. The rows on the whole circuit simulate the drawn core from its capacitance-only extraction, with the trim search run by the real comparator, DAC and trim logic in the same ngspice session. The other blocks (cell_header, bypass_switch, level_shifter, cascode_divider, bias_dac, strongarm and the logic's output cells) are still schematics with estimated wire loads and junction areas on every MOS, so signoff prints these rows as met "on the schematic". The plot is drawn by `make plots` from its own tt runs of the sp and noise benches at commit 3f24681, the circuit of the CI run. The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the same figures as minimum, typical and maximum, with the pins, the modes, the trim sequence and the maximum ratings.

![S-parameters and noise figure at tt](doc/sp_noise_tt.png)

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|---|
| S21, lowest in band (s21_min) | at least 8 dB | 11.04 | 8.85 | 10.42 | 12.11 | extracted core |
| flatness, plus or minus | at most 1.5 dB | 0.42 | 1.20 | 0.47 | 0.83 | extracted core |
| S11, highest in band | at most -7 dB | -15.5 | -11.3 | -15.5 | -12.1 | extracted core |
| S22, highest in band | at most -7 dB | -12.8 | -10.2 | -12.6 | -10.1 | extracted core |
| Rollett K, lowest 0.1 to 30 GHz | above 1 | 30.7 | 37.7 | 33.9 | 22.9 | extracted core |
| abs(Delta), highest 0.1 to 30 GHz | below 1 | 0.908 | 0.891 | 0.899 | 0.923 | extracted core |
| noise figure, highest in band | at most 5.5 dB | 4.37 | 4.85 | 4.19 | 4.00 | extracted core, .noise |
| input P1dB at 6.5 GHz | at least -18 dBm | -6.4 | -5.3 | -7.4 | -7.9 | extracted core |
| peak Vce of any HBT at 2.625 V, -18 dBm | at most 1.5 V | 1.353 | 1.354 | 1.367 | 1.375 | extracted core |
| trimmed replica error, worst of 10 mismatch samples | at most 5 % | 1.66 | 1.87 | 1.65 | 1.12 | extracted core with trim logic |
| supply power after trim (tt only) | at most 45 mW | 33.5 | | | | extracted core |
| whole circuit, gain at -30 dBm, main_tt (tt) | at least 8 dB | 11.64 | | | | extracted core with trim logic |
| whole circuit, gain at -30 dBm, worst of 5 mismatch samples (main) | at least 8 dB | 11.48 | 9.14 | 10.94 | 13.45 | extracted core with trim logic |
| core alone, S21 lowest in band (signoff/core.toml) | at least 8 dB | 11.27 | 9.25 | 10.66 | 12.23 | extracted core, ideal bias |
| model against transistors, S21 error at 6.5 GHz (model_s21) | at most 0.5 dB | 0.042 | 0.035 | 0.039 | 0.045 | model, fed from block runs |
| logic testbench, failed checks (logic_bench) | 0 | 0 of 73,352 | | | | RTL in Icarus |
| outputs unknown after reset (logic_reset) | 0 | 0 | | | | RTL in Icarus |
| violations after detailed routing (flow_violations) | 0 | 0 | | | | OpenROAD flow |
| worst setup and hold slack, slow and fast corners with 5% derate | at least 0 ns | 48.61 and 0.107 | | | | OpenROAD flow |
| bypass S21, lowest in band (bypass_s21_min) | at least -13 dB | -11.95 | -11.76 | -12.62 | -12.96 | extracted core |
| bypass S21, highest in band (bypass_s21_max) | at most -8 dB | -10.28 | -10.34 | -10.84 | -10.47 | extracted core |
| bypass flatness, plus or minus | at most 1.5 dB | 0.84 | 0.71 | 0.89 | 1.24 | extracted core |
| bypass S11, highest in band | at most -7 dB | -7.9 | -10.1 | -8.5 | -6.4 (pending, out of reach) | extracted core |
| bypass S22, highest in band | at most -7 dB | -8.4 | -8.0 | -8.4 | -7.2 | extracted core |
| bypass Rollett K, lowest 0.1 to 30 GHz | above 1 | 2.79 | 2.48 | 2.89 | 3.10 | extracted core |
| bypass input P1dB at 6.5 GHz | at least 0 dBm | 13.3 | 12.9 | 14.1 | 12.5 | extracted core |
| peak Vce of any HBT through a mode change at 2.625 V (mode_vce_max) | at most 1.5 V | 1.380 | 1.353 | 1.430 | 1.430 | extracted core |
| mode change, slower edge to within 1 dB of the settled gain (mode_time) | at most 100 ns | 53.0 | 63.6 | 67.0 | 46.6 | extracted core |
| cell current after a bypass against before (mode_bias_return) | at most 1 % | 0.26 | 0.70 | 0.62 | 0.09 | extracted core |
| supply power in bypass, both rails (bypass_power) | at most 0.5 mW | 0.012 uW | 0.013 uW | 0.002 uW | 0.050 uW | extracted core |
| S21 stretch | at least 10 dB | 11.04 | 8.85 (missed) | 10.42 | 12.11 | extracted core, printed only |
| IIP3 stretch, two tones at 6.0 and 6.1 GHz | at least -10 dBm | 1.61 | 3.10 | 1.43 | 0.07 | model, printed only |
| mode change within 60 ns (goal) | at most 60 ns | 53.0 | 63.6 (missed) | 67.0 (missed) | 46.6 | extracted core, printed only |
| gain step from amplify mode to bypass at 6.5 GHz (goal) | at least 20 dB | 22.7 | 21.0 | 22.8 | 24.7 | extracted core, printed only |
| bypass S11 and S22 (goal) | at most -9 dB | -7.9 and -8.4 (missed) | -10.1 and -8.0 (S22 missed) | -8.5 and -8.4 (missed) | -6.4 and -7.2 (missed) | extracted core, printed only |
| bypass input P1dB (goal) | at least 8 dBm | 13.3 | 12.9 | 14.1 | 12.5 | extracted core, printed only |

The bypass rows are the project's own, in signoff/leyra.toml and not locked. Bypass S11 at ff_cold misses its limit because the base termination is 37 ohm there: any series path that keeps bypass S21 above -13 dB loads Pb5 further below that, which analysis with ideal resistors and three recorded trials of the switch show (runs/bypass_trials/). The row stays printed as unmet with its best figure.

The drawn core passes the PDK's DRC and matches its netlist in LVS. The planted faults are caught in the same run: the degeneration drawn three times too large fails s21_min, the cascode divider tapped two segments high fails vce_max, a series device of the bypass switch fed from the shunt's control fails bypass_s21_min, the comparator's decision taken with inverted sense and a last-bit wait that ignores BYPASS each fail logic_bench, and a line capacitor drawn at half size fails lvs of the core.

The model's S21 at 6.5 GHz is 11.69, 9.34, 11.13 and 13.67 dB at the four corners, from a mean cell transconductance of 43.7, 37.0, 42.8 and 51.0 mS at 6.5 GHz. Each parameter comes from a block run at the same corner: the cell's complex transconductance and its cubic at the trimmed current, the node admittances, terminations and capacitors of the extracted core, and the open bypass switch (32 fF at Pb5 and 62 fF at RFOUT at tt). The transistors' own two-tone test at tt gives an IIP3 of 1.34 dBm at -30 dBm a tone (`make two-tone`, runs/two_tone_tt.txt), so the model's 1.61 dBm is 0.27 dB optimistic.

After trim the cells carry 3.00 mA at tt, 2.79 mA at ss_hot, 2.94 mA at ss_cold and 3.13 mA at ff_cold without mismatch (model bench). With mismatch the four cell currents of one die spread, because the PDK draws the Is of every npn13G2 with 10% sigma whatever its size, and the trim sees only the DAC's replica. A trimmed code follows neither the supply nor the temperature: trimmed at 27 C and 2.5 V and held, the cells move by -9.6% at ss_hot (2.375 V, 85 C), -7.0% at ss_cold and +8.9% at ff_cold, and S21 at ss_hot falls to 8.62 dB (`make held-code`, runs/held_code.txt, commit 8df71bf).

The highest RF input at which every HBT stays under 1.5 V at 2.625 V in amplify mode is -10.3 dBm, at ss_cold and 3.1 GHz and at ff_cold and 6.5 GHz (`make max-input`, runs/max_input.txt, commit 664f692). In bypass the mode bench applies +5 dBm at every corner with every HBT under 1.5 V.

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

tests/test_wiring.py holds the limits at both corners. With the high-corner resistances put into the extraction at ss_hot (`make wiring-record`, runs/wiring_ss_hot.txt, commit 0f7650a), S21 falls from 8.85 to 8.76 dB, the flatness rises from 1.20 to 1.23 dB, and S11 and S22 rise to -11.13 and -10.04 dB. The wider wiring holds 20.5 fF on each base line node and 11.9 fF on each collector node, so the base line capacitors are 143 fF and Cd 190 fF, which keeps each section at 212 fF.

## Corners and crossings

Besides the four locked corners, `make crossings` runs each block's shortest bench (sp, trim with 3 mismatch samples, vce, p1db, bias_dc, comparator, bypass_sp and mode) at five crossings of the specification's ranges, from signoff/crossings/crossings.toml, which `make check` does not read. Its records are kept in runs/crossings_BENCH.txt. The run of 2026-12-22 (extracted core, commits 0f98810 and 8df71bf, before the line capacitors were moved level with the base stacks) gave:

| Crossing | s21_min (dB) | S11 (dB) | ip1db (dBm) | vce_max (V) | trim error, worst of 3 (%) | bypass S21 (dB) | bypass S11 (dB) | bypass S22 (dB) | mode_vce_max (V) | mode_time (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_high (ss, wcs, -20 C, 2.625 V) | 10.49 | -15.5 | -7.3 | 1.367 | 0.74 | -11.92 | -8.0 | -8.0 | 1.430 | 67.9 |
| ss_hot_high (ss, wcs, 85 C, 2.625 V) | 8.97 | -11.3 | -5.2 | 1.354 | 1.35 | -11.11 | -9.5 | -7.7 | 1.353 | 63.9 |
| ff_hot_low (ff, bcs, 85 C, 2.375 V) | 11.49 | -15.3 | -4.0 | 1.418 | 0.62 | -12.22 | -7.7 | -9.0 | 1.418 | 47.6 |
| ss_fast_passives (ss, hbt wcs, res and cap bcs, -20 C, 2.375 V) | 10.95 | -12.9 | -8.1 | 1.385 | 1.82 | -13.75 (missed) | -6.9 (missed) | -7.6 | 1.435 | 50.1 |
| ff_slow_passives (ff, hbt bcs, res and cap wcs, 85 C, 2.625 V) | 10.12 | -11.5 | -4.1 | 1.411 | 0.65 | -11.07 | -9.2 | -7.7 | 1.410 | 57.0 |

Every amplify-mode bench and the mode change pass at every crossing. Bypass S21 and S11 miss at ss_fast_passives, where the terminations are at their lowest while the switch devices are slow at 1.08 V. The case is listed in signoff/pending: a smaller series resistor lifts bypass S21 there only to -13.40 dB and takes bypass S22 at ff_cold outside its row (runs/bypass_trials/). The tightest amplify-mode headroom is at 85 C with fast HBTs (1.418 V at ff_hot_low), and the tightest through a mode change is at ss_fast_passives (1.435 V). The comparator decides plus and minus 1 mV correctly at every crossing.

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
| benches/ | the ngspice decks, one a bench: harness.sp holds the supplies, clock, reset, BYPASS and reference current of the macro, trim_search.sp the search transient that every bench but core_sp, bias_dc, comparator and switch_sp runs, and trim_first.sp that search followed by the hold of its code. core_sp simulates the extracted core alone for signoff/core.toml. bias_dc, comparator and switch_sp are block benches for design work and the crossings, run with `signoff sim`, and no row uses them. held_code, two_tone and max_input are record benches of signoff/ratings/ratings.toml. |
| leyra/ | measurement code for the figures that a deck cannot print: band figures, Rollett K and abs(Delta), noise figure, P1dB, two-tone IIP3, mode-change settling and gain from transient records, the maximum RF input, the matching check and the wiring resistance of the drawn core; the command benches model (block runs, the model and the transistors), logic and flow; the netlist reader of the model bench and the layout script; the plots and the datasheet's generator |
| signoff/ | leyra.toml (the whole circuit, the model and the logic, kind models), core.toml (the drawn core alone, kind analog), their locked limits, crossings/crossings.toml and ratings/ratings.toml for the record runs, and pending, the list of open items |
| tests/ | pytest tests of the measurement code, the model's fits, the datasheet generator, the matching check and the wiring resistance; logic/, trim_sar's SystemVerilog testbench and reset test; cases/, inputs written for the tests and the design trials of the bypass switch; faults/, the planted faults that signoff applies to copies |
| runs/ | records of the runs outside CI: the crossings, the maximum RF input, the trim statistics, the wiring resistance at ss_hot, the held code, the transistors' two-tone test and the bypass switch trials |
| doc/ | datasheet.md (the reference manual), design_review.rst (review findings and what covers them), design_notes.md (design failures, cause and fix), the plots and layout pictures |

## How the benches trim first

Every bench that is taken after trim first runs the search in a transient: the supplies ramp up, RST_N is released at 200 ns, TRIM_EN rises at 500 ns, and the code is read from the CODE pins at 3.1 us, where DONE must be high. ngspice's Icarus shim can run only once in a session, so a bench that needs a second analysis sets the global parameter `trim_hold` to the found code with `alterparam` and `reset`. The logic's SPICE view then drives the same kit output buffers from kit tie cells, and the supplies start at their final values. The trim bench reads its figures inside the search transient, with no reset, so its mismatch draw is the one that was trimmed.

BYPASS is low through the search in every bench. The bypass benches then set `bypass_on = 1` with `alterparam` and `reset`, which holds BYPASS high from the operating point on, and the mode bench places one rising and one falling edge with `bypass_rise` and `bypass_fall`. BYPASS is driven through 50 ohm with 100 ps edges, like the other logic inputs.

## Open items

signoff/pending lists every row that is not met. Every row and part of the specification is built, and so is the bypass mode. What stays open:

| Item | Figure | Status |
|---|---|---|
| bypass_s11_max | -6.38 dB at ff_cold against -7 dB | out of reach: analysis with ideal resistors and three recorded trials (runs/bypass_trials/); printed as unmet, and the only open item of `signoff run` |
| bypass S21 and S11 at the crossing ss_fast_passives | -13.75 dB and -6.89 dB | listed: a smaller series resistor fixes neither and breaks bypass S22 at ff_cold |
| s21_min_stretch | 8.85 dB at ss_hot against 10 dB | stretch row, no design attempt made |
| mode_time_goal | 63.6 and 67.0 ns at ss_hot and ss_cold against 60 ns | goal, printed only |
| bypass_s11_goal and bypass_s22_goal | -6.4 to -8.5 dB against -9 dB | goals, printed only |

The other blocks (cell_header, bypass_switch, cascode_divider, bias_dac, strongarm) are not drawn yet, so their rows run on schematics with estimated wire loads.
