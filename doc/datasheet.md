# leyra-span datasheet

Leyra-span is a hard receive front end for ultra-wideband radios on IHP SG13G2. It is a four-cell distributed low-noise amplifier for 3.1 to 10.6 GHz with 50 ohm ports and a production trim of its bias current. Two 50 ohm artificial lines of lumped inductors and cap_cmim carry the signal past four emitter-degenerated cascode npn13G2 cells, whose collector currents add in phase on the output line. A 5-bit current DAC sets the cell current, and a StrongARM comparator with a small state machine finds the DAC code once, by a binary search of a replica current against the reference current at IREF. For a strong transmitter nearby, BYPASS switches the cells off and passes the signal around them, about 22 dB below the amplifier's gain.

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
 bias_dac replica - Rsense - VSENSE --+-> strongarm - CMP -> trim_sar - CODE[4:0], DONE, RANGE_END
 CLK, RST_N, TRIM_EN -> trim_sar -> comparator clock -> strongarm
 BYPASS -> cell_header (sequencer) -> cut -> bias_dac, through -> bypass_switch; BYPASS -> trim_sar
```

Cell Gk joins the base-line node bk and the collector-line node ck. The reverse wave on the collector line is absorbed by Rtc at the c1 end, and the forward wave leaves after c4. The line inductors and the choke are lumped models outside the drawn core (da_core). In bypass the input wave, which already arrives at Pb5 beside RFOUT, passes through bypass_switch to RFOUT.

## Pins

| Pin | Direction | Domain | Description |
|---|---|---|---|
| RFIN | input | RF | 50 ohm input, DC blocked |
| RFOUT | output | RF | 50 ohm output, DC blocked |
| VCC | supply | 2.5 V | gain cells, lines, cascode divider and DAC |
| VDDL | supply | 1.2 V | comparator, trim logic and the inputs of the code level shifters |
| VSS | ground | | ground and substrate |
| IREF | input | analog | reference current of 100 uA into Rref, from the tester |
| CLK | input | VDDL | trim clock, 10 MHz |
| RST_N | input | VDDL | asynchronous reset, active low |
| TRIM_EN | input | VDDL | a rising edge starts one binary search |
| BYPASS | input | VDDL | high: the cells are off and the bypass path joins the base line's far end to RFOUT; the trim code is held |
| CODE4 to CODE0 | output | VDDL | trim code, CODE4 is the MSB; it drives the DAC and is held after the search |
| DONE | output | VDDL | high once a search has ended |
| RANGE_END | output | VDDL | high with DONE when the search ended at code 0 or 31 |

## Bias trim

The DAC delivers I_unit (27 + code) for code 0 to 31, and its replica output carries a scaled copy into Rsense. The comparator compares the drop on Rsense with the drop of IREF on Rref. Rref has 81 unit segments and Rsense 80, so the threshold lies half an LSB above the target, and the search keeps the largest code whose replica current is below it. The target replica current is 100 uA, which sets each cell to about 3 mA.

### Sequence

| Step | Condition | Result |
|---|---|---|
| reset | RST_N low | CODE = 13 (the nominal current), DONE and RANGE_END low, comparator clock stopped |
| start | TRIM_EN rises while RST_N is high | after a two-stage synchroniser the search begins on the third rising CLK edge, with CODE = 16 |
| search | five trials from the MSB down | each trial sets its bit, waits three CLK cycles for the DAC and sense node to settle, and keeps the bit when VSENSE is below VREF |
| end | the LSB has been decided and held for three CLK cycles | CODE takes its LSB and DONE rises on the 21st rising CLK edge after TRIM_EN (2.0 to 2.1 us at 10 MHz), and RANGE_END is set; the comparator clock has stopped after the LSB decision |
| hold | until RST_N falls or TRIM_EN rises again | CODE, DONE and RANGE_END hold |

The benches release RST_N at 200 ns, raise TRIM_EN at 500 ns and read the code at 3.1 us. A second rising edge of TRIM_EN clears DONE and RANGE_END and runs a complete new search, during which CODE changes with each trial and the cell current with it. TRIM_EN must return low before it can start another search. A TRIM_EN that is already high when RST_N is released counts as a rising edge and starts a search.

The comparator is clocked only while a search runs. Its clock is gated between high phases of CLK, so it starts on the CLK edge after the start of the search and stops after the edge that takes the last decision, which leaves the comparator and its reference inputs quiet while the amplifier is in use. The decision read for each trial is the one taken on the edge before, so the first decision after the clock starts is never used.

Only a clean high comparator output keeps a trial bit. An unknown or floating decision clears it, so the code stays known, errs toward less current, and DONE still rises on time.

RANGE_END reports that the search ended at code 0 or 31. The search never compares at code 0 and there is no code 32, so either end can mean that the target current lies outside the DAC's range, and the trimmed current may then be off target by more than the trim error given below. A part with RANGE_END high after a search should be rejected or measured. The range covers an untrimmed unit current from 0.69 to 1.48 of nominal.

The trimmed current follows VCC, because the DAC's unit reference is (VCC - Vsg)/R. The trim must be repeated after a change of supply (see Supply sensitivity).

## Modes

| Mode | BYPASS | Gain cells | Bypass path | Trim |
|---|---|---|---|---|
| amplify | low | on, about 3 mA each, from cell_header's output (vcell) | open, its middle grounded | code held, a search runs on a rising TRIM_EN |
| bypass | high | off, every HBT terminal within the signal swing of 0 V | closed | code held, a running search is abandoned, TRIM_EN is ignored |

In bypass cell_header cuts the cells' supply, bias_dac cuts its unit reference and pulls VB1 to VSS, and the cascode divider, which hangs from vcell, draws nothing. A series, shunt, series T of sg13_lv NMOS with an rppd and a DC block on the RFOUT side joins the base line's far end (Pb5) to RFOUT. The terminations stay, so the input sees the base line ending in Rtb beside the path, and the output sees the collector line beside the load. The code is held through the bypass, so the gain comes back trimmed.

### Mode change

A mode change needs no clock. Its order comes from cell_header's own delays and from sensing vcell, so that no HBT sees more than 1.5 V while the stack's voltage and its bias move.

| Step | Into bypass (BYPASS rises) | Out of bypass (BYPASS falls) |
|---|---|---|
| 1 | vcell ramps down at 130 to 155 mV/ns with the cells still biased, set by a 4 pF Miller capacitor on the header | the T opens and the unit reference and VB1 come back, which takes 35 to 45 ns |
| 2 | once vcell is sensed below 0.6 to 0.8 V and 8 to 10 ns later, the unit reference is cut, VB1 is pulled to VSS and the T closes | 19 to 24 ns after BYPASS falls the header's gate is released, and vcell ramps up at 55 to 85 mV/ns |
| settled | within 1 dB of the bypass gain 39 to 51 ns after the edge | within 1 dB of the amplifier's gain 47 to 68 ns after the edge |

The mode bench runs one bypass at each corner at VCC = 2.625 V, with -18 dBm at 6.5 GHz in amplify mode and +5 dBm from 75 ns after BYPASS rises until 14 ns before it falls. Its rows hold the peak Vce of every HBT through both changes, the time to within 1 dB of the settled gain, and the cell current 100 to 110 ns after BYPASS falls against the current before. It also prints the step that each change puts on RFOUT, about 40 mV into bypass (the ramp coupling through the output DC block) and about 20 mV out of it.

### Bypass and the trim logic

trim_sar takes BYPASS through a two-stage synchroniser. A search that is running when BYPASS is seen is abandoned, with CODE, DONE and RANGE_END returned to their values from before that search, and the comparator clock stops. The analog path cuts the DAC's reference before the synchroniser reports BYPASS, so the search holds its last decision for three CLK edges before it commits it and raises DONE, and a BYPASS seen in that wait abandons the search too. DONE therefore rises on the 21st rising CLK edge after TRIM_EN.

| Sequence | Outcome |
|---|---|
| BYPASS rises during a search | abandoned 2 to 3 CLK cycles later, outputs back to their earlier values |
| TRIM_EN rises while BYPASS is high | ignored, and not remembered after BYPASS falls |
| RST_N released with BYPASS high | CODE = 13, DONE and RANGE_END low, until BYPASS falls and TRIM_EN rises |
| TRIM_EN rises after BYPASS falls | a normal search, once BYPASS has been low for 3 CLK cycles |

BYPASS must stay high for at least two CLK periods (200 ns). A shorter pulse can pass between CLK edges unseen by the synchroniser while the analog path still cuts the reference, and a search running then could commit a wrong code. A system that ties TRIM_EN high to trim after every reset must release RST_N with BYPASS low, because a TRIM_EN that is high from reset is not taken as an edge once BYPASS has held the search off.

### Bypass characteristics

The figures are taken with BYPASS high from the operating point on, after the trim search, and the mode rows at VCC = 2.625 V. Bypass S11 at ff_cold stays above its -7 dB limit. There the base termination is 37 ohm, and any series path that keeps bypass S21 above -13 dB loads Pb5 further, so the row is listed as out of reach with its best figure (doc/design_notes.md has the trials).

<!-- generated: bypass characteristics; made by make datasheet (python3 -m leyra.datasheet), do not edit -->
Figures from .ci/run on a fresh clone of 3fc852a (2026-12-22), over the corners tt, ss_hot, ss_cold, ff_cold.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|
| peak Vce of any HBT through a mode change, -18 dBm, +5 dBm in bypass | VCC = 2.625 V | 1.353 | 1.38 | 1.43 | V | at most 1.5 | extracted core |
| time from a BYPASS edge to within 1 dB of the settled gain | VCC = 2.625 V | 46.64 | 52.95 | 66.95 | ns | at most 100 | extracted core |
| cell current after a bypass against before | VCC = 2.625 V | 0.08992 | 0.2632 | 0.7035 | % | at most 1 | extracted core |
| input 1 dB compression point in bypass at 6.5 GHz |  | 12.46 | 13.3 | 14.08 | dBm | at least 0 | extracted core |
| S21 in bypass, lowest from 3.1 to 10.6 GHz |  | -12.96 | -11.95 | -11.76 | dB | at least -13 | extracted core |
| S21 in bypass, highest from 3.1 to 10.6 GHz |  | -10.84 | -10.28 | -10.28 | dB | at most -8 | extracted core |
| S21 flatness in bypass, plus or minus |  | 0.7131 | 0.838 | 1.244 | dB | at most 1.5 | extracted core |
| S11 in bypass, highest from 3.1 to 10.6 GHz |  | -10.08 | -7.905 | -6.377 | dB | at most -7 | extracted core |
| S22 in bypass, highest from 3.1 to 10.6 GHz |  | -8.438 | -8.409 | -7.181 | dB | at most -7 | extracted core |
| Rollett K in bypass, lowest from 0.1 to 30 GHz |  | 2.481 | 2.787 | 3.098 |  | at least 1 | extracted core |
| supply power in bypass, both rails |  | 0.002438 | 0.01199 | 0.04994 | uW | at most 500 | extracted core |
| the same mode change time against its goal | VCC = 2.625 V | 46.64 | 52.95 | 66.95 | ns | at most 60 (stretch) | extracted core |
| gain step from amplify mode to bypass at 6.5 GHz | VCC = 2.625 V | 20.99 | 22.69 | 24.68 | dB | at least 20 (stretch) | extracted core |
| the same bypass S11 against its goal |  | -10.08 | -7.905 | -6.377 | dB | at most -9 (stretch) | extracted core |
| the same bypass S22 against its goal |  | -8.438 | -8.409 | -7.181 | dB | at most -9 (stretch) | extracted core |
| the same bypass compression point against its goal |  | 12.46 | 13.3 | 14.08 | dBm | at least 8 (stretch) | extracted core |
| the same bypass power against its goal |  | 0.002438 | 0.01199 | 0.04994 | uW | at most 50 (stretch) | extracted core |
<!-- end generated: bypass characteristics -->

## Absolute maximum ratings

Beyond these ratings an HBT can exceed 1.5 V of collector-emitter voltage, the specification's limit. Only the ranges below were simulated, so no wider supply or temperature rating is given.

| Parameter | Rating | Basis |
|---|---|---|
| VCC | 2.625 V | the highest simulated supply, at which the peak Vce row is met |
| VDDL | 1.32 V | the highest simulated logic supply |
| ambient temperature, operating | -20 to 85 C | the simulated range |
| Vce of any HBT, signal included | 1.5 V | the specification's headroom limit |
| available RF power at RFIN, amplify mode | see the table below | |
| available RF power at RFIN, mode changes | -18 dBm | the amplify-mode input of the mode bench, which holds it until 110 ns after BYPASS falls; the table below holds in steady amplify mode only |
| available RF power at RFIN, bypass | +5 dBm | the highest input of the mode bench, applied from 75 ns after BYPASS rises until 14 ns before it falls; before that window, and from its end until 110 ns after BYPASS falls, the mode-change rating applies |

The maximum RF input is the highest available power from a 50 ohm source at which every HBT stays under 1.5 V of peak collector-emitter voltage at VCC = 2.625 V, after the trim search. It is measured by the max_input bench (signoff/ratings/ratings.toml) at each frequency and locked corner with a power staircase from -30 to 0 dBm, in steps of 1 dB from -14 dBm. Each step lasts long enough for the rectified current and the bias to settle and is read over its last periods, and the rating is interpolated where the largest peak Vce of any HBT reaches 1.5 V. At 6.5 GHz the rating lies below the input 1 dB compression point at every corner, so the amplifier must not be driven into compression.

In bypass the cells carry no current and their collectors sit near VSS, so the collector-emitter voltage stays low: over the bypass compression sweep up to +16 dBm at 6.5 GHz the largest Vce of any HBT is 1.17 V, at ss_cold (bypass_p1db bench, `bypass_vce_max_v`, .ci/run on a fresh clone of 3fc852a). The input devices' bases carry the signal, however, and at +16 dBm their base-emitter junctions are reverse-biased by up to 2.86 V at ff_cold (`bypass_vbe_min_v`). The PDK documents read here give no rating for that stress, so the bypass rating stays at +5 dBm, the highest input of the mode bench.

<!-- generated: maximum rf input; made by make datasheet (python3 -m leyra.datasheet), do not edit -->
Figures from `make max-input`, runs of 2026-12-22 21:13 UTC to 2026-12-22 21:34 UTC (commit 664f692), extracted core, VCC = 2.625 V, rounded down to 0.1 dB. The device in parentheses is the first HBT to reach 1.5 V. The absolute maximum RF input is -10.3 dBm.

| Frequency | tt | ss_hot | ss_cold | ff_cold | Lowest |
|---|---|---|---|---|---|
| 3.1 GHz | -8.7 dBm (cascode1) | -8.6 dBm (cascode1) | -10.3 dBm (cascode1) | -8.7 dBm (cascode1) | -10.3 dBm |
| 6.5 GHz | -6.6 dBm (cascode3) | -3.9 dBm (cascode1) | -8.5 dBm (cascode4) | -10.3 dBm (cascode4) | -10.3 dBm |
| 10.6 GHz | -5.4 dBm (cascode4) | -3.3 dBm (cascode2) | -6.4 dBm (cascode4) | -9.7 dBm (cascode4) | -9.7 dBm |
<!-- end generated: maximum rf input -->

## Recommended operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VCC | 2.375 | 2.5 | 2.625 | V |
| VDDL | 1.08 | 1.2 | 1.32 | V |
| ambient temperature | -20 | 27 | 85 | C |
| IREF | | 100 | | uA |
| CLK frequency | | 10 | | MHz |
| source and load impedance | | 50 | | ohm |
| available RF input | | | the maximum RF input rating | dBm |
| VCC rise time from 0 V, BYPASS low | 1 | | | us |

VDDL must be up before VCC rises. A faster rise of VCC, at power-up or after a dropout, must be made with BYPASS held high until VCC has reached its final value, because with BYPASS low the cell header passes VCC to the cells before VB1 is up, and an input HBT can then exceed 1.5 V.

The benches drive CLK, RST_N and TRIM_EN through 50 ohm with 100 ps edges, and IREF from a current source with 10 Mohm and 1 pF beside it. The logic outputs are loaded with 20 fF each.

## Electrical characteristics

Conditions are the four locked corners unless a row says otherwise: tt (tt, 2.5 V, 1.2 V, 27 C), ss_hot (ss, wcs passives and HBTs, 2.375 V, 1.08 V, 85 C), ss_cold (the same at -20 C) and ff_cold (ff, bcs passives and HBTs, 2.625 V, 1.32 V, -20 C). Every figure is taken after the trim search. Typ is the figure at tt, and Min and Max span the corners and any mismatch samples. Source names what was simulated: "extracted core" is the capacitance-only extraction of da_core with the other analog blocks as schematics (junction areas and estimated wire loads on every MOS), "model" is the Verilog-A model, and the noise figure is an estimate from .noise.

<!-- generated: electrical characteristics; made by make datasheet (python3 -m leyra.datasheet), do not edit -->
Figures from .ci/run on a fresh clone of 3fc852a (2026-12-22), over the corners tt, ss_hot, ss_cold, ff_cold.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|
| S21, lowest from 3.1 to 10.6 GHz |  | 8.854 | 11.04 | 12.11 | dB | at least 8 | extracted core |
| S21 flatness, plus or minus |  | 0.4207 | 0.4207 | 1.196 | dB | at most 1.5 | extracted core |
| S11, highest from 3.1 to 10.6 GHz |  | -15.53 | -15.51 | -11.27 | dB | at most -7 | extracted core |
| S22, highest from 3.1 to 10.6 GHz |  | -12.77 | -12.77 | -10.12 | dB | at most -7 | extracted core |
| Rollett K, lowest from 0.1 to 30 GHz |  | 22.86 | 30.69 | 37.72 |  | at least 1 | extracted core |
| abs(Delta), highest from 0.1 to 30 GHz |  | 0.8914 | 0.9075 | 0.9228 |  | at most 1 | extracted core |
| noise figure, highest from 3.1 to 10.6 GHz |  | 4.004 | 4.367 | 4.849 | dB | at most 5.5 | extracted core |
| input 1 dB compression point at 6.5 GHz |  | -7.871 | -6.399 | -5.273 | dBm | at least -18 | extracted core |
| peak Vce of any HBT, -18 dBm at 6.5 GHz | VCC = 2.625 V | 1.353 | 1.353 | 1.375 | V | at most 1.5 | extracted core |
| trimmed replica current error, absolute | 10 mismatch samples a corner, typ is their mean at tt | 0.06454 | 0.4661 | 1.868 | % | at most 5 | extracted core |
| supply power after trim, no signal | tt only | 33.52 | 33.52 | 33.52 | mW | at most 45 | extracted core |
| gain of the whole circuit at -30 dBm, 6.5 GHz | tt only | 11.64 | 11.64 | 11.64 | dB | at least 8 | extracted core |
| gain of the whole circuit at -30 dBm, 6.5 GHz, with mismatch | 5 mismatch samples a corner, typ is their mean at tt | 9.138 | 11.64 | 13.97 | dB | at least 8 | extracted core |
| S21 of the Verilog-A model against the transistors, 6.5 GHz |  | 0.03476 | 0.04211 | 0.04458 | dB | at most 0.5 | model |
| S21, lowest from 3.1 to 10.6 GHz |  | 8.854 | 11.04 | 12.11 | dB | at least 10 (stretch) | extracted core |
| IIP3 of the model, two tones at 6.0 and 6.1 GHz |  | 0.07213 | 1.609 | 3.098 | dBm | at least -10 (stretch) | model |
<!-- end generated: electrical characteristics -->

### Supply current with a signal

The supply current rises with the input power, because the cells rectify the signal. The figures come from the same runs as the maximum RF input, at VCC = 2.625 V.

<!-- generated: supply current with a signal; made by make datasheet (python3 -m leyra.datasheet), do not edit -->
Figures from `make max-input`, runs of 2026-12-22 21:13 UTC to 2026-12-22 21:34 UTC (commit 664f692), extracted core, VCC = 2.625 V, each current averaged over the last periods of its input step.

| Corner | Frequency | ICC -30 dBm, mA | ICC -18 dBm, mA | ICC -10 dBm, mA | ICC at the rating, mA | IDDL, nA |
|---|---|---|---|---|---|---|
| tt | 3.1 GHz | 13.48 | 13.82 | 15.72 | 16.57 | 3.72 to 3.80 |
| tt | 6.5 GHz | 13.49 | 13.81 | 15.72 | 18.24 | 3.39 to 3.80 |
| tt | 10.6 GHz | 13.50 | 13.81 | 15.64 | 19.42 | 3.14 to 3.75 |
| ss_hot | 3.1 GHz | 12.90 | 13.18 | 14.73 | 15.48 | 2.51 to 2.58 |
| ss_hot | 6.5 GHz | 12.90 | 13.12 | 14.40 | 18.62 | 2.12 to 2.57 |
| ss_hot | 10.6 GHz | 12.90 | 13.13 | 14.41 | 19.31 | 2.32 to 2.54 |
| ss_cold | 3.1 GHz | 13.34 | 13.61 | 15.16 | 15.07 | 0.32 to 0.39 |
| ss_cold | 6.5 GHz | 13.35 | 13.61 | 15.16 | 16.00 | 0.28 to 0.39 |
| ss_cold | 10.6 GHz | 13.35 | 13.60 | 15.07 | 17.35 | 0.23 to 0.35 |
| ff_cold | 3.1 GHz | 14.03 | 14.39 | 16.63 | 17.62 | 11.69 to 11.79 |
| ff_cold | 6.5 GHz | 14.04 | 14.49 | 17.31 | 17.15 | 11.58 to 11.80 |
| ff_cold | 10.6 GHz | 14.05 | 14.48 | 17.21 | 17.50 | 11.33 to 11.72 |
<!-- end generated: supply current with a signal -->

The trim logic is simulated in Icarus during the search and by tie cells once the code is held, so its own VDDL current is not part of IDDL, while the PDK's buffers on its outputs are.

### Supply sensitivity

A held code does not follow the supply. With the code held after a trim at 2.5 V, the cell currents move by -8.2 % at 2.375 V and by +8.4 % at 2.625 V, and the replica current by -7.6 % and +7.6 %. A code trimmed at 2.375 V and held at 2.625 V leaves the cells 17.3 % high at ss_hot, and a code trimmed at 2.625 V and held at 2.375 V leaves them 15.6 % low at ff_cold. The figures come from the sp bench on the extracted core (held-code currents at both supply ends), the first pair at tt, in .ci/run on a fresh clone of 3fc852a. The search must be rerun after any change of VCC.

### Held code over temperature and supply

A production trim runs once, at room temperature and the nominal supply, and the code then stays while the part warms, cools or sees another supply. `make held-code` (runs/held_code.txt, commit 8df71bf, extracted core with the other blocks as schematics) trims each corner's process at 27 C, 2.5 V and 1.2 V, then holds the code at the corner's own temperature and supplies.

| Corner held at | Code trimmed at 27 C, 2.5 V | Cell current against the trim | S21, lowest in band |
|---|---|---|---|
| ss_hot (85 C, 2.375 V) | 18 | -9.6 % | 8.62 dB |
| ss_cold (-20 C, 2.375 V) | 18 | -7.0 % | 10.18 dB |
| ff_cold (-20 C, 2.625 V) | 8 | +8.9 % | 12.30 dB |

Most of the change comes from the supply, through the unit reference's (VCC - Vsg)/R. At ss_hot the held code leaves S21 0.23 dB below the figure with a trim at the corner itself (8.85 dB), still inside the 8 dB row.

### Cell current spread with mismatch

The search trims the DAC's replica, not the cells. The PDK draws the Is of every npn13G2 with 10 % sigma whatever its size, so the four cell currents of one die spread around the trimmed value. In 40 trimmed mismatch samples of the trim bench (10 at each corner, extracted core with the trim logic, .ci/run on a fresh clone of 3fc852a) the 160 cell currents lay between -20.8 % and +15.7 % of 3 mA, with a sigma of 5.9 to 6.4 % at each corner. In the same run the lowest gain of the 20 mismatch samples of the main row was 9.14 dB, at ss_hot.

### Behavioural model

The Verilog-A model takes gm, line loss and compression from block runs at the same corner. Its agreement with the transistors and its IIP3 are rows of the table above.

The model's IIP3 is somewhat optimistic. At tt it gives 1.61 dBm at -30 dBm a tone (.ci/run on a fresh clone of 3fc852a), where a two-tone test of the transistors gives 1.34 dBm at -30 dBm and 1.50 dBm at -20 dBm a tone, with third-order products rising by 2.95 dB a dB (`make two-tone`, runs/two_tone_tt.txt, commit 0f98810, extracted core). The stretch row on IIP3 is judged on the model.

<!-- generated: model figures; made by make datasheet (python3 -m leyra.datasheet), do not edit -->
Figures from .ci/run on a fresh clone of 3fc852a (2026-12-22), model at each corner, fed from block runs at that corner.

| Figure | tt | ss_hot | ss_cold | ff_cold | Unit |
|---|---|---|---|---|---|
| S21 of the model at 6.5 GHz | 11.69 | 9.336 | 11.13 | 13.67 | dB |
| cell transconductance at 6.5 GHz, mean of the four cells | 43.74 | 37.03 | 42.77 | 50.96 | mS |
<!-- end generated: model figures -->

### Trim logic

The logic is verified by its own testbench and reset test in Icarus and by the PDK's stock OpenROAD flow.

<!-- generated: logic verification; made by make datasheet (python3 -m leyra.datasheet), do not edit -->
Figures from .ci/run on a fresh clone of 3fc852a (2026-12-22), over the corners tt, ss_hot, ss_cold, ff_cold.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|
| failed checks of the logic testbench | no process corner | 0 | 0 | 0 |  | at most 0 | RTL in Icarus |
| outputs unknown after reset | no process corner | 0 | 0 | 0 |  | at most 0 | RTL in Icarus |
| violations after detailed routing | worst of the slow and fast corners, 5% derate | 0 | 0 | 0 |  | at most 0 | OpenROAD flow |
| worst setup slack | worst of the slow and fast corners, 5% derate | 48.61 | 48.61 | 48.61 | ns | at least 0 | OpenROAD flow |
| worst hold slack | worst of the slow and fast corners, 5% derate | 0.1072 | 0.1072 | 0.1072 | ns | at least 0 | OpenROAD flow |
<!-- end generated: logic verification -->

## Typical performance

The plots are drawn by `make plots` from its own runs of the sp, noise and p1db benches at the four corners, after the trim search on the extracted core. Each title names the commit of those runs.

![S-parameters at the four corners](sparameters_corners.png)

![Noise figure at the four corners](noise_corners.png)

![Gain compression at 6.5 GHz at the four corners](compression_corners.png)

The histogram shows the replica current error of the 100 mismatch samples of `make trim-stats` at tt, before the search (reset code 13) and after it. Each sample's figures are kept in runs/trim_100_tt_samples.txt, whose heading names the run.

![Trim error histogram](trim_histogram.png)

## Layout

da_core is drawn from the PDK's PCells by layout/da_core.py and measures 443 by 90 um. The four gain cells are translated copies of one cell at a pitch of 80.825 um. The line inductors and the choke are not drawn, so every line node is a labelled port. Every RF and emitter path is drawn wide with a full via array on every level, which keeps each base feed and termination access under 1 ohm and each emitter path under 0.5 ohm at the high corner of the PDK's extraction rules (the README has the figures).

![da_core layout](da_core_layout.png)

trim_sar is placed and routed by the PDK's stock OpenROAD flow.

<!-- generated: routed logic; made by make datasheet (python3 -m leyra.datasheet), do not edit -->
![trim_sar after the stock OpenROAD flow](trim_sar_routed.png)
<!-- end generated: routed logic -->
