# Design notes

Each entry is a design failure met while building the circuit, with its cause and the fix taken.

## Gain cell and lines

**Degeneration too large.** The first rppd degeneration was sized from its body alone (w = 15 um) and came out at 13.3 ohm instead of 9 ohm. Each rppd head adds about 35 ohm um / w, which is half the value of so short a resistor. The resistor was widened to 22 um, which gives 9.1 ohm with 3.2 ohm of it in the heads.

**Gain and noise short with an Nx = 4 input device.** With Nx = 4 the core gave 9.9 dB of S21 at tt, and at ss_hot 7.8 dB of S21 and 5.7 dB of noise figure, both outside the limits. The kit's model gives an Nx = 4 device about 7.1 ohm of emitter resistance and 35 ohm of base resistance, where the budget had taken 3.6 ohm of emitter resistance. The input device became Nx = 8, which halves both, and the base-line capacitors were reduced from 178 fF to 156 fF to take its larger input capacitance (53 fF). The bias npn13G2 became Nx = 2 to stay a quarter of the input device (later split into two Nx = 1 devices, below). The cascode stays at Nx = 4, since Nx = 8 would add 9 fF to each collector node.

**Gain tilt from the rsil terminations.** At ss_hot the terminations reach 67 ohm and lift the low-band gain by about 2 dB, while at ff_cold they fall to 37 ohm and lower it by about as much, because they set the low-frequency division on both lines. Terminations re-sized to 50 ohm at each corner flattened both corners in a trial run, which confirms the cause. The design keeps the rsil terminations, because the flatness stays within plus or minus 1.15 dB at every corner.

## Bias DAC and divider

**Slow DAC settling.** With a unit reference of four units (75 uA), VSENSE took 100 ns to settle at tt and 123 ns at ss_hot. A switched branch moves its current source between triode and saturation, which kicked the reference gate by about 65 mV, and that node recovered with a time constant of about 17 ns. A 2 pF capacitor from the gate to VCC made it slower (121 ns). Doubling the reference to eight units (150 uA) brought the settling to 50 to 74 ns at the four corners, inside the two clock cycles (200 ns) that the search allows.

**Reference current low.** The reference resistor was first sized for a diode source-gate voltage of 0.98 V. The diode sat at 1.04 V, so the unit current came out 4.7% low. The resistor segments were shortened until reset code 13 gave 100 uA of replica current at tt.

**Bias device took half of the cell spread.** The kit draws each npn13G2's Is with 10% sigma whatever its Nx. One Nx = 2 bias device moved every cell current by 5.3% for one sigma of its area, as much as each cell's own input device (5.3%), so the trimmed cells spread with a sigma near 7%. The bias device is now two separate Nx = 1 devices, each with eight of the 9 ohm degeneration segments, which together move the cells by 3.8% a sigma. The expected cell sigma falls from 7.5% to 6.6%, and the cells carry 3.009 mA at tt in place of 3.000 mA.

**Level-shifter margin.** With 4 um pull-downs the level shifter switched at 0.90 V of input (ss, -20 C, 2.625 V), only 0.18 V below the 1.08 V rail. Pull-downs of 8 um bring the switching point to 0.84 V.

## Drawn core

**Probes voided on the extracted core.** signoff rewrites a probe only where its path begins with the name of an extracted instance of the deck itself, so `@q.xcore.xg1.xq1.qnpn13g2[ic]` in core_sp (a device prefix comes first) and every probe under `xtop.xcore` gave "no such vector" and voided the run. The extraction is one flat subcircuit, so the probes are written in its form (`@q.xtop.xcore.xg1_xq1.qnpn13g2[ic]`, `v(xtop.xcore.xg1_mid)`).

**No via on the rppd heads.** The rppd PCell's Metal1 heads are 0.30 um tall, so a Via1 with 0.06 um of enclosure did not fit. The end-cap enclosure of 0.05 um (V1.c1) does.

**Via spacing in large arrays.** Via arrays larger than 3 by 3 need 0.29 um of spacing in the kit's extra rules (V1.b1 to V4.b1), not the 0.22 um minimum. The script spaces large arrays at 0.29 um.

**Vias across cell boundaries.** The vss rails of abutting cells put vias closer than V1.b across the boundary. Vias stop 0.2 um short of each rail end.

**Match and stability after extraction.** On the extracted core S11 rose by about 1 dB and Rollett K fell from 163 to 35 at tt (26 at ff_cold), with abs(Delta) unchanged. The DC blocks' bottom plates put about 33 fF on rfin and rfout, the line ends pb0 and pc5 carry 7 to 11 fF more than the estimate, and the wiring couples c1 to pb0 by 0.6 fF and each bk to ck by 0.35 fF. Every row holds, so the layout was kept. The line nodes carry 7.5 to 8 fF of wiring against the estimate's 3 to 7 fF, so the section capacitance moved by under 0.5 fF and the line capacitors were not resized.

**Wiring resistance that no bench saw.** The extraction holds capacitance only, and the first drawing reached each termination through two 2 um stacks with one TopVia1 each and 0.26 um Metal1 straps (about 12 ohm) and each input device's base through one TopVia1 and a 0.24 um strap (about 6.6 ohm). With those added to the extraction, the flatness at ss_hot reached 1.87 dB. Every RF and emitter path is now a short strap as wide as its pads with a full via array on every level: a 7 um stack and a 4 um Metal1 bar under each input device's base strip, a 2.3 um via pad on each degeneration head under a 14.8 um Metal2 lead, 8 um stacks at both heads of each termination, and wide TopMetal1 links to the capacitors. layout/da_core.py prints each path's series resistance from the PDK's Magic extraction rules, and tests/test_wiring.py holds the base feeds and terminations under 1 ohm and the emitters under 0.5 ohm at the high corner of those rules (0.90, 0.76 and 0.17 ohm). `make wiring-record` put those high-corner resistances into the extraction and ran the sp bench at ss_hot (runs/wiring_ss_hot.txt, commit 0f7650a, with the bypass switch and header in the circuit): S21 fell from 8.85 to 8.76 dB, the flatness rose from 1.20 to 1.23 dB, and S11 and S22 rose by 0.14 and 0.12 dB, to -11.13 and -10.04 dB.

**Line capacitors after the wider wiring.** The wider stacks and bars raised the drawn wiring on each base line node from 8 to 21 fF and on each collector node from 7.5 to 12.6 fF, which took S21 at ss_hot from 9.25 to 9.09 dB and S11 from -11.1 to -10.7 dB. The base line capacitors were reduced from 156 to 143 fF (9.71 um) and Cd from 195 to 190 fF (11.2 um), which holds each section at 212 fF and brought S21 back to 9.24 dB and S11 to -11.2 dB at ss_hot.

**Half-size line capacitor stopped the build.** With the wider base stacks, each base line capacitor still stood on the lower rail, and the planted half-size capacitor's plate then overlapped its base stack by only 0.075 um, so the layout script refused the link and the fault's build failed, which signoff counts as no catch. Each line capacitor now stands level with its base stack, with a Metal5 strap from its bottom plate to the rail, so the link is as wide as the smaller of the two in every case.

**Metal5 notch under the cascode bypass.** Raising the upper rail for the moved line capacitors left a gap of a few tens of nanometres between the cascode bypass's bottom plate and the rail (M5.b and M5.f). The bottom plate is now joined to the upper rail by Metal5.

## Comparator and trim logic

**Decision favoured the last one.** The SR latch's NAND inputs loaded the latch nodes with a capacitance that depends on the latch state, so the comparator favoured its previous decision and decided +1 mV wrongly at tt. Two equal inverters now stand on each side between the latch nodes and the NAND latch.

**Kickback moved the reference.** With only wire load on the inputs, VREF (behind 16 kohm and a few fF) fell 0.29 V at the clock edge while the resistor DAC node of the loop bench fell 0.05 V, and the loop ended at code 15 instead of 22. A 1 pF cmim on each input holds the kickback to about 12 mV of common mode, equal on both sides.

**Latch offset.** The first Monte Carlo gave an offset sigma near 4 mV, about 3 mV of it from the 2 um by 0.3 um latch NMOS. These became 4 um by 1 um, and the sigma fell to 3.2 mV (40 samples at tt).

**Output glitch after each edge.** With the larger latch NMOS, both latch nodes dipped to 0.45 to 0.5 V before they separated, which crossed the trip point of the following inverters, so set and reset both pulsed and the output glitched for about 0.5 ns. A wider latch PMOS removed the dip but raised the offset sigma to 7.8 mV. The fix is a current-limited tail (0.5 um by 2 um), a first inverter skewed to trip at 0.46 to 0.56 V, and the latch PMOS back at 2 um by 0.3 um. The decision now takes 3 to 6.5 ns, which is of no concern at 10 MHz.

**Unknown clock edges in the cosimulation.** An adc_bridge input between in_low and in_high becomes unknown, and Icarus counts 0 to x to 1 on the clock as two rising edges. The bridges use one threshold at half of VDDL.

**Held-code comparator left balanced.** Once the comparator clock is gated, the held-code view ties it low, and the operating point then leaves the strongarm's SR latch at 0.59 V, where it draws 29 uA from VDDL (power read 33.62 mW at tt). A `.nodeset` was lost in ngspice's dynamic gmin stepping. benches/harness.sp sets `.ic v(xtop.cmp)=0` in held mode only, which gives 3.3 nW on VDDL and 33.585 mW in all.

**Reset inside the clock-gate latch.** The first gated clock cleared its latch on reset. Synthesis folded the reset into the latch's D and enable, so the reset release, which the bench places at a falling CLK edge, reached the latch just after it opened, and OpenSTA reported the path as borrowing time with a setup slack of exactly 0 at the slow corner, which hid every other path. The latch now has no reset, and the reset holds cmp_clk low at the AND gate instead. Worst setup slack then came to 48.67 ns at the slow corner.

**Gated clock timed as data.** With cmp_clk constrained as an ordinary output, the flow padded the clock path to meet a hold check on it (slack 0.0001 ns at the fast corner). cmp_clk is now a generated clock in the SDC, and the comparator's decision on cmp is timed from it.

**Search stopped at ff_cold once the comparator clock came from the logic.** With the gated clock, the first whole CI lost one of ten ff_cold mismatch samples of the trim and main rows to "Timestep too small" (trouble with node vddl#branch), and 30 samples lost five, always at a CLK edge where a trial decision changes the code. The comparator clock now leaves the cosimulation at the same instant as the code bits, where it used to come from the bench 1 ns earlier, so every dac_bridge output and the kit buffers behind it switched together with 100 ps ramps. A series source resistance on VDDL, a decoupling capacitor at the comparator, or both, still lost two to five of 30. Ramps of 200 ps on the bridge outputs lost none of 100 samples at ff_cold.

**Unknown tests in Icarus.** `$isunknown` of a concatenation returned 1 for some known values in Icarus 13, so the testbench's unknown-output monitor failed on every cycle. The monitor builds the vector in a variable first, and the reset test compares each bit with 0 and 1. A reset declared as `logic rst_n = 1'b0` also gave no negedge at time 0, so the asynchronous reset acted only at the first clock edge. The testbench drives reset low at 1 ns.

**Bypass in the last-bit window.** The analog path cuts the DAC's reference before the synchroniser reports BYPASS, so an LSB decision taken in that window can be wrong. The LSB decision is held for three more clock edges before it is committed with DONE, and BYPASS abandons the search during that wait too. In RTL simulation there is no metastability, so a wait of one edge already passes every testbench case. The testbench can't tell a one-edge wait from the three-edge one, which covers a metastable first stage and a cut of up to 100 ns by reasoning alone.

**Testbench race on BYPASS.** The first sweep of BYPASS across the last-bit window put its edges exactly on clock edges, so the outcome depended on the simulator's event order. The edges now sit 2.5 ns off the clock edges.

**Restart saved the trial code.** Saving the earlier outputs at every start, rather than only from idle, passed the first testbench, because no case raised BYPASS in a search that had been restarted by TRIM_EN. That case was added, and it catches the slip.

**Decision monitor after the longer wait.** The monitor that checks each sampled comparator decision looked at the decision held at the edge that raises DONE. The LSB is now taken three edges earlier, so the monitor keeps three edges of history.

## Bypass switch

**Resistance in the devices rather than the rppd.** The first switch put 20 ohm of the T's 25 ohm in an rppd with 150 um series devices, so that the on resistance, which was expected to halve from ss_hot to ff_cold, would matter little. The kit's sg13_lv_nmos moves only by 1.63 times (501 to 816 ohm um), while the wide devices put 61 fF on Pb5 and 85 fF on RFOUT. Amplify S21 at ss_hot fell to 8.62 dB and bypass S21 at ff_cold to -13.6 dB. The series devices are now 70 um (8.5 ohm each at tt) with an 8 ohm rppd, which also lets R rise hot together with the rsil terminations.

**Open arm tied to Pb5.** Biasing the switch's output arm from Pb5, to reverse-bias it in amplify mode, dropped amplify K from 33 to 12 at tt through the resistive back path, and it would recharge the 3 pF DC block from VB1 through Rtb with a time constant near 290 ns after each exit from bypass (the mechanism of B5). The arm is biased from the T's grounded middle.

**A 1 pF DC block.** A smaller block, tried to flatten the bypass gain, cost 0.3 dB at 10.6 GHz (15 ohm of reactance). The block is 3 pF.

**Bypass S11 at ff_cold.** Bypass S11 is -6.4 dB at ff_cold. With ideal resistors in place of the switch, a 15, 25 and 35 ohm path gives S11 of -6.15, -6.65 and -7.07 dB with S21 of -11.56, -12.91 and -14.07 dB, because the base termination is 37 ohm there and the switch path only lowers Pb5 further. Three trials of the switch, recorded by `make bypass-trials` (runs/bypass_trials/), confirm it: the plan's split (-6.33 dB, S21 -13.54 dB), an rsil series resistor that follows the terminations (-6.32 dB, S21 -12.74 dB) and a 21 ohm rppd (-6.91 dB, S21 -14.39 dB). The row stays pending as out of reach with its best figure. At the crossing of slow devices with fast passives (-20 C, 1.08 V) bypass S21 falls to -13.73 dB as well, and a 5 ohm rppd or a 6 ohm rsil in place of the 8 ohm rppd lifts it only to -13.40 dB while bypass S22 at ff_cold falls to -6.92 dB, outside its row, so that crossing is listed rather than mended.

**A bypass that never engages passes the rows.** With the cells left on, every bypass row of S-parameters passes except compression. The row bypass_s21_max (at most -8 dB) fails the plain amplifier and is met in bypass with about 2 dB of margin.

**Compression sweep stopped at +18 dBm.** With the relaxed tolerance after the search, the bypass compression sweep stopped at ss_hot in its +18 dBm step with a time step too small in a cascode, whose junctions conduct hard there. The sweep ends at +16 dBm, 3 to 4 dB past compression at every corner.

## Cell header and mode sequence

**Cut switch moved the trim.** A 5 ohm NMOS at the foot of the 9.7 kohm unit reference shifted the unit current by 0.05%, and the ss_hot trim moved from code 21 to 22 (cells +1.8%). The cut now opens the reference's diode connection instead, which carries no DC current, so the trim is unchanged.

**VCAS lagged the ramp.** With the divider hung from vcell and its bypass to VSS, VCAS lagged vcell by 0.8 kohm times 7 pF, and with -18 dBm applied a cascode reached 1.57 V coming out of bypass at tt. The divider's bypass (10 pF) now returns to vcell, so VCAS follows the ramp (1.386 V at tt, 1.439 V at ff_cold). VCAS must never lead vcell, because the cascode then takes the whole stack.

**Reference slower than planned.** The unit reference gate takes 35 to 45 ns to come back from VCC, a slew through 9.7 kohm and then a tail set by the reference's transconductance, where the plan had 12 ns. With the header ramping at once, the cells switched on in one step with vcell already high. The header's pull-down is now released 19 to 24 ns after BYPASS falls.

**Slow entry at ss_hot.** `through` rose 87 ns after BYPASS at ss_hot, from the gate's climb to the plateau, a slow tail while the saturated cells stop sinking the Miller current, and the sense delay. Halving the pull-up resistor (a fast ramp into bypass is safe, because VCAS then lags upward and lowers the cascode's Vce), a 10 um vcell pull-down and a shorter sense delay brought it to 43 ns.

**Mode bench time.** The mode transient took 11 minutes at reltol 1e-4. It sets reltol 1e-3 after the trim search, which moved the peak Vce by 1 mV and the output tone by 0.15 dB, and it now takes about 3 minutes a corner.

**Time step too small at a breakpoint.** The ff_cold mode run stopped at 110 ns, on a breakpoint of the flat supply PWL kept after the trim. Once a code is held the supplies are plain DC sources.

**Divider fault no longer caught.** Behind the header's drop the planted divider tap one segment high left the peak Vce at 1.43 to 1.49 V, inside the row. The fault now taps two segments high (k = 0.95).

**Model off by the switch.** With the open switch in the netlist the model's S21 at 6.5 GHz stood 0.27 dB above the transistors at tt. The model bench now measures the open switch alone at its operating point (32 fF at Pb5 and 62 fF at RFOUT at tt) and adds it to the model's shunts at Pb5 and RFOUT, which brings the error back to 0.04 dB.

## Model

**Two-tone level.** At -10 dBm a tone the model's IIP3 read about 1 dB lower than at -20 dBm (0.44 against 1.40 dBm at tt), while the IM3 slope was still exactly 3, because the model's nonlinearity is a pure cubic and only the fundamental had compressed. The slope check can't see this on a pure cubic. The test now runs at -30 and -20 dBm a tone and takes the intercept at -30 dBm.

**Degeneration fault in the model.** The model takes its gm from the drawn cell, so tests/faults/degeneration_tripled.patch moves its figures with the transistors'. At tt (`signoff sim signoff/leyra.toml model --corner tt` on a copy of the project with the patch applied and rebuilt by `make rtl layout model`, against the same run without it), the model's S21 at 6.5 GHz fell from 11.955 to 5.750 dB (transistors 11.917 to 5.718 dB), its gm from 43.76 to 20.95 mS, and its IIP3 rose from 1.50 to 2.44 dBm. The cells carried 1.72 mA instead of 3.01 mA, since the search held code 13 while the tripled degeneration starved the mirror.

## Benches

**Trim code read as a redirect.** The first after-trim benches built the code with `>` inside a `.control` let, which ngspice took as an output redirect ("ambiguous output redirect"). The comparisons use `gt` and `lt`.

**Power-up repeated after the search.** The p1db bench first showed 78 dB of loss, because its second transient ran the supply ramp again and measured a circuit that was still powering up. The supply ramps now start at their final values once a code is held.

**Analysis vectors held back.** A `save` list written for the search transient also limited what the following sp analysis kept, so the S-parameter vectors were missing. Every after-trim bench clears it with `delete all` after `reset`.

**P1dB sweep ended at compression.** At ff with bcs HBTs and wcs passives, 85 C and 2.625 V, the 1 dB point lies at -4.0 dBm, exactly where the staircase ended, so ip1db went unmeasured. The sweep now runs to +4 dBm, where every corner has fallen 2.4 dB or more.

**Staircase read before the bias settled.** The rectified cell current moves VCAS (3 pF and the four 1 pF cascode bypasses behind 0.8 kohm, about 6 ns) and the HBT temperature. Reading from 1.5 ns into a 3 ns step gave about 0.1 dB too little gain after a 4 dB step. Steps of 3.5 ns above -9 dBm, read over their last 12 periods, come within 0.02 dB of a tone held for 30 ns.

**Time step too small in single mismatch samples.** One of ten mismatch samples of the trim bench at ss_hot stopped at 2.15 us, and one of a hundred at tt stopped at 1.1 us, each on a clock edge in the middle of the search, with "Timestep too small" (after a singular-matrix warning on the internal nodes of the rppd models). A larger transient iteration limit alone mended the first and not the second. A shunt of 1 Tohm from every node to ground (`rshunt=1e12`), a smaller gmin or the trapezoidal method mended both. The benches use `itl4=100 rshunt=1e12`, which changes no device.

**Maximum-input staircase read before the choke settled.** With 4 ns steps the peak Vce at -8 dBm and 6.5 GHz read 7 mV above a tone held for 40 ns, which put the maximum-input rating about 0.3 dB low at tt. Each step of rectified cell current rings on the choke with a period near 5 ns, and VCAS follows with a time constant of about 6 ns. Steps of 7 ns from -14 dBm come within 0.1 mV of the held tone.

**Tool notes inside printed figures.** ngspice's notes on stderr landed in the middle of a printed voltage (`bias_c3 = 2.3309Note: ...`), so a model run at ss_hot failed to parse. The model bench writes stderr to a file of its own and scans both files for errors.

**Inline comments in a deck reader.** A reader that strips ngspice's inline comments must cut only at `$` followed by white space. Cutting at a bare `$` removed `$&trim_code` from `alterparam`, and the held code came out empty.

**Held code refused on the sp bench.** Once the harness chose its supplies with `.if (trim_hold < 0)`, no line of the sp deck used `{trim_hold}`, and signoff refused `--at trim_hold=...` for it. The held-code record has a bench of its own (benches/held_code.sp), which trims at 27 C and 2.5 V and then moves the temperature and supplies through `.csparam` values.

**Out-of-reach records.** The first out_of_reach entries of bypass_s11_max were sentences, and signoff looked each up as a file. Each trial now writes its own record in runs/bypass_trials/.

**Records made side by side.** Two record targets started together rebuilt build/gds/da_core.gds while a run of the other was reading it, which ended in an unexpected end of file. Records that run beside other work are made from a clone of the project.

**CI past 20 minutes.** With the bypass benches the whole CI took 21 min 23 s, because the mode and bypass compression transients, about 3.5 minutes each, were the last runs to start. Shorter transients (the mode change from 290 to 245 ns, the compression sweep from 22 to 12 steps) and the project's rows ordered longest bench first brought it to 19 min 11 s.
