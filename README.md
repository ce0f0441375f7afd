# leyra-span

Leyra-span is the receive front end of an ultra-wideband body-area radio on IHP SG13G2: a four-cell distributed low-noise amplifier for 3.1 to 10.6 GHz with a production trim of its bias current. Two 50 ohm artificial lines, built from lumped inductors and cap_cmim, carry the signal past four emitter-degenerated cascode npn13G2 cells, whose collector currents add in phase on the output line. A capacitor Cd on each collector matches the phase velocity of the two lines, and m-derived half sections (m = 0.6) at the line ends hold the match. A 5-bit current DAC sets the cell current, and a StrongARM comparator with a small SystemVerilog state machine finds the DAC code once, by binary search of a replica current against a bench reference.

## Block diagram

```
                          VCC - choke -+
 VSS - Cbp - Rtc - Pc0 - Le - c1 - Lc - c2 - Lc - c3 - Lc - c4 - Le - Pc5 - Cdc -> RFOUT
                         |     |         |         |         |     |
                        arm    G1        G2        G3        G4   arm      <- VCAS (cascode_divider)
                         |     |         |         |         |     |
 RFIN -> Cdc - Pb0 - Le - b1 - Lb - b2 - Lb - b3 - Lb - b4 - Le - Pb5 - Rtb - VB1 (bias_dac)

 IREF -> Rref - VREF --+
 bias_dac replica - Rsense - VSENSE --+-> strongarm - CMP -> trim_sar - CODE[4:0] -> bias_dac
 CLK, RST_N, TRIM_EN -> strongarm, trim_sar
```

Cell Gk joins the base-line node bk and the collector-line node ck. The reverse wave on the collector line dies in Rtc at the c1 end, and the forward wave leaves after c4.

## Results

Every figure below comes from the schematic (estimated wire loads, junction areas on every MOS), with the trim search run by the real comparator and the trim logic in the same ngspice session. None comes from an extracted layout or from a model yet. The figures were printed by `signoff sim signoff/leyra.toml BENCH` on 2026-12-21 at the corners of the locked limits. `make check` on a fresh clone (`signoff run`, whole) gave the same figures on the same day, and CI reruns every row. The plot below comes from the tt runs of the sp and noise benches and was drawn by `python3 -m leyra.plots` (`make plots` redraws it from the last `make check`).

![S-parameters and noise figure at tt](doc/sp_noise_tt.png)

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|---|
| S21, lowest in band (s21_min) | at least 8 dB | 11.38 | 9.31 | 10.73 | 12.28 | schematic |
| flatness, plus or minus | at most 1.5 dB | 0.39 | 1.14 | 0.43 | 1.03 | schematic |
| S11, highest in band | at most -7 dB | -17.6 | -11.5 | -17.6 | -13.5 | schematic |
| S22, highest in band | at most -7 dB | -17.2 | -11.3 | -17.3 | -13.3 | schematic |
| Rollett K, lowest 0.1 to 30 GHz | above 1 | 163 | 182 | 167 | 138 | schematic |
| abs(Delta), highest 0.1 to 30 GHz | below 1 | 0.917 | 0.902 | 0.908 | 0.933 | schematic |
| noise figure, highest in band | at most 5.5 dB | 4.32 | 4.76 | 4.14 | 3.98 | schematic, .noise |
| input P1dB at 6.5 GHz | at least -18 dBm | -6.6 | -5.4 | -7.6 | -8.1 | schematic |
| peak Vce of any HBT at 2.625 V, -18 dBm | at most 1.5 V | 1.379 | 1.390 | 1.381 | 1.395 | schematic |
| trimmed replica error, worst of 10 mismatch samples | at most 5 % | 2.40 | 1.84 | 1.87 | 1.19 | schematic with trim logic |
| supply power after trim (tt only) | at most 45 mW | 33.5 | | | | schematic |
| whole circuit, gain at -30 dBm (main_tt at tt, main) | at least 8 dB | 12.00 | 9.46 | 11.36 | 14.08 | schematic with trim logic |
| model against transistors, S21 at 6.5 GHz | at most 0.5 dB | pending | | | | no model yet |
| logic bench, reset test, flow | no failure, no negative slack | pending | | | | not built yet |
| S21 stretch | at least 10 dB | 11.38 | 9.31 | 10.73 | 12.28 | schematic, printed only |
| IIP3 stretch | at least -10 dBm | pending | | | | no model yet |

The untrimmed error of the replica current at reset code 13 spans -19.3 to +22.5% over the four corners with mismatch (within 1.2% at tt in 100 samples), and the search brings every sample within 2.4%. After trim each cell carries 3.00 mA at tt, 2.79 mA at ss_hot, 2.93 mA at ss_cold and 3.12 mA at ff_cold (sp bench). The power figure holds both rails with the comparator still clocked. The trim logic runs in Icarus, so its own VDDL current is not in the figure, while the kit buffers on its outputs are.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off: it runs every bench at every corner and judges each row. Only SIGNOFF PASS is signed off. |
| ngspice 45 with the PDK's OSDI models | every bench |
| Icarus Verilog 13 | the trim logic, through ngspice's d_cosim |
| Python 3.11 with numpy and pytest | the measurement code in leyra/ and its tests |

Two commands set the project up and check it:

    make          # builds the trim logic and runs the whole circuit at the typical corner
    make check    # builds from source, runs signoff run on every configuration in signoff/, and the tests

`make trim-stats` runs the trim search with 100 mismatch samples at tt and keeps signoff's output in runs/trim_100_tt.txt. Its run on 2026-12-21 (schematic) left every sample within 2.4% of target, with a trimmed error of -0.03% mean and 0.69% sigma, against -0.27% mean and 0.37% sigma at reset code 13. signoff printed the range and sigma, and the means were read from the hundred run logs.

## Layout of the project

| Path | Content |
|---|---|
| cells/ | one block a file: gain_cell, da_core, line_inductors, cascode_divider, bias_dac, strongarm, the logic's SPICE view trim_sar, and the top netlist leyra_span |
| rtl/ | trim_sar.sv and its wrapper for d_cosim |
| benches/ | the ngspice decks, one a bench: harness.sp holds the supplies, clock, reset and reference current of the macro, trim_search.sp the search transient that every bench but core_sp, bias_dc and comparator runs, and trim_first.sp that search followed by the hold of its code. core_sp, bias_dc and comparator are block benches for design work, run with `signoff sim`, and no row uses them. |
| leyra/ | measurement code for the figures that a deck cannot print: band figures, Rollett K and abs(Delta), noise figure, P1dB and gain from transient records |
| signoff/ | leyra.toml, the locked leyra.limits.toml, and pending, the list of open items |
| doc/ | design_review.rst (review findings and what covers them), design_notes.md (design failures, cause and fix) |

## How the benches trim first

Every bench that is taken after trim first runs the search in a transient: the supplies ramp up, RST_N is released at 200 ns, TRIM_EN rises at 500 ns, and the code is read from the CODE pins at 3.1 us, where DONE must be high. ngspice's Icarus shim can run only once in a session, so a bench that needs a second analysis sets the global parameter `trim_hold` to the found code with `alterparam` and `reset`. The logic's SPICE view then drives the same kit output buffers from kit tie cells, and the supplies start at their final values. The trim bench reads its figures inside the search transient, with no reset, so its mismatch draw is the one that was trimmed.

## Open items

signoff/pending lists every row that is not met and every part of the specification that is not built yet. The Verilog-A model, the logic's own bench and its OpenROAD flow, the drawn and extracted core, the four planted faults, and the runs at the crossings of the corner ranges are not built yet. Until the core is drawn, the rows that the specification takes on the extracted core are judged on the schematic.
