Design review
=============

The plan was reviewed once before any design work, by reviewers who had no part in it and were given only the
requirements and the plan. Each finding R1 to R8 was shown with a failing case worked by hand from the PDK's model
parameters. A second reading of the plan later added S1. The first circuit was then reviewed on its schematic at
the four corners and at the crossings of the ranges (V1 to V6, and V7 to V10 seen there for the model, logic and
datasheet work), and the plan for the drawn core before it was drawn
(W1 to W5). The landed core, model and logic were reviewed next (L1 to L4), and then the plan for the bypass mode
before it was designed (B1 to B5). The table gives the fix taken into the design and the test or run that now
covers each finding.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 25 25

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - The bias npn13G2 had no emitter resistor while each cell drops about 28 mV on its degeneration, so the
       mirror set each cell to 1.39 mA instead of 2.5 mA and S21 fell to 8.0 dB at tt. The trim senses the DAC's
       replica and can't see this.
     - serious
     - The bias npn13G2 carries four times the cell's degeneration in the same rppd.
     - The sp bench prints each cell's collector current after trim (``cell1_ic_ma`` to ``cell4_ic_ma``) at
       every corner; rows ``s21_min`` and ``main_tt``.
   * - R2
     - The m-derived end sections had a series inductance of mL/2 only, leaving out the half inductor to the first
       cell node. S11 and S22 reached -9.1 dB at 10.6 GHz at tt and -7.6 dB at ss_hot before extraction.
     - serious
     - End inductor Le = (1 + m) L/2 = 0.42 nH; arm of m C/2 = 64 fF in series with 0.28 nH.
     - Rows ``s11_max`` and ``s22_max`` at every corner (sp bench).
   * - R3
     - The search keeps the largest code below target, so quantisation is 0 to -1 LSB, and the bench's 1 Mohm
       beside IREF took another 0.7%. At 3 sigma the error reached -4.9% at tt and -5.8% with a high unit current,
       and the old range (24 + code) reached only 27% low.
     - serious
     - Threshold half an LSB above target (Rref to Rsense 81 to 80 unit segments), I_unit (27 + code) with reset
       code 13, bench source with 10 Mohm.
     - Row ``trim_error`` (10 samples at each corner, trim bench); ``make trim-stats`` (100 samples at tt, kept in
       runs/).
   * - R4
     - An rsil degeneration moves +14% at its wcs corner and +3100 ppm/K. At ss_hot Re reached 19.2 ohm, S21 7.6 to
       8.2 dB and NF 5.56 dB.
     - serious
     - Degeneration in rppd (about 9 ohm with its head resistance), 3.0 mA a cell, budget recomputed with the
       corners.
     - Rows ``s21_min``, ``flatness`` and ``nf_max`` at ss_hot.
   * - R5
     - The headroom window used a hot Vbe of 0.71 V, a 0.13 V collector swing and 10 uA of cascode base current.
       With k = 0.824 the cascode peaked at 1.47 to 1.52 V at ff_cold.
     - serious
     - k = 0.85, inside the recomputed window of 0.813 to 0.883, and 40 uA of base current in the divider's budget.
     - Row ``vce_max`` at 2.625 V at every corner (vce bench).
   * - R6
     - The planted fault "degeneration cut to a third" can't be caught by ``ip1db``, which stays at -14.6 to
       -16.5 dBm with the current held.
     - serious
     - Plant the opposite slip, a degeneration three times too large, aimed at ``s21_min``.
     - The fault ``degeneration_tripled`` in signoff/leyra.toml (tests/faults/degeneration_tripled.patch, rebuilt
       by ``make layout``), which must fail ``s21_min`` in ``signoff run``.
   * - R7
     - ngspice's reset re-reads the deck, so a mismatch draw after alterparam and reset could differ from the one
       that the search trimmed.
     - none as fixed
     - The trim bench reads its figures inside the search transient with no reset, and the benches that reset
       after the search run without mismatch.
     - Reading benches/trim.sp with benches/trim_search.sp: no reset between the search and its figures.
   * - R8
     - The block diagram joined b1 to the cell at c4, which would add the cell currents out of phase.
     - minor
     - Gk joins bk and ck, RFOUT leaves after c4 and Rtc sits at the c1 end (cells/da_core.sp).
     - Row ``s21_min``.
   * - S1
     - The rows ``s21_min``, ``flatness``, ``s11_max`` and ``s22_max`` require the extracted core, but the sp bench
       judges the schematic, and the core's own extracted bench has only an S21 row. 40 fF more on each collector
       node (19% of a section) could fail flatness or S22 while every row stays green.
     - serious
     - da_core is drawn by layout/da_core.py, and signoff/leyra.toml gives it its layout key, so every bench of
       the whole circuit simulates its capacitance-only extraction. ``make signoff`` redraws the GDS first, and a
       missing GDS fails every bench. signoff's note lists the blocks still simulated from their schematics, and
       da_core is not among them.
     - Rows ``s21_min``, ``flatness``, ``s11_max`` and ``s22_max`` in ``signoff run`` of signoff/leyra.toml; row
       ``core_s21_min`` with drc, lvs and pex in signoff/core.toml.
   * - V1
     - The two 10 pF termination bypasses of da_core were 81.6 um cmim squares (6659 um2). MIM.g allows 5625 um2
       a device and the PCell stops at 8 pF, so the core could not pass DRC as netlisted.
     - serious
     - Each bypass is two 5 pF instances (xcvb1a and xcvb1b, xctca and xctcb).
     - drc of da_core in signoff/core.toml.
   * - V2
     - The p1db staircase ended at -4 dBm. At ff with bcs HBTs and wcs passives, 85 C and 2.625 V the gain had
       fallen only 0.995 dB there, so ``ip1db`` went unmeasured.
     - serious
     - The staircase runs to +4 dBm, with 3.5 ns steps above -9 dBm read over their last 12 periods, so that
       the bias network has settled. Every corner run falls 2.4 dB or more by the last step.
     - Row ``ip1db`` at the four corners; the p1db bench at the five crossings (runs/crossings_p1db.txt);
       tests/test_figures.py (a lagging step, steps too short, a sweep short of compression).
   * - V3
     - After trim with mismatch the cell currents spread by -14 to +16% (sigma 7%), because the PDK draws each
       npn13G2's Is with 10% sigma whatever its Nx. The bias device and each cell's input device took equal
       shares. The documents claimed 3.00 mA a cell.
     - moderate
     - The bias device is two separate Nx = 1 devices, each with eight degeneration segments, which cuts its
       share from 5.3% to 3.8% a sigma (cell sigma 7.5% to 6.6%). The spread is printed and stated in the README.
     - The search transient prints ``cell_spread_pct`` and each cell's deviation, in the trim bench with 10
       mismatch samples at each corner; row ``main`` with 5 mismatch samples at each corner.
   * - V4
     - With the code held, moving VCC from 2.5 V to 2.375 and 2.625 V moved the replica by -7.5/+7.6% and the
       cells by about 8%, because the unit reference is (VCC - Vsg)/R.
     - moderate
     - Kept. The trim must be rerun after a supply change, as the README and datasheet say. A
       supply-independent reference is later work.
     - The sp bench, after its S-parameters, prints the held-code replica and cell currents at 2.375 and
       2.625 V and their change from the corner's own supply, at every corner.
   * - V5
     - bias_dc stood the cells in with Nx = 4 devices, a 13.3 um Rtb and no comparator load, so it printed
       1.95 mA a cell against 2.99 mA and settled 12 ns early.
     - minor
     - The DAC is loaded by the real da_core with its line inductors and choke, the real cascode_divider and
       the real strongarm.
     - bias_dc at tt (3.009 mA a cell at code 13, run on the schematic core) and at the five crossings on the
       extracted core (runs/crossings_bias_dc.txt).
   * - V6
     - The comment beside xstop claimed it kept the pin capacitance off the comparator (88 ps against a 3 to
       6.5 ns decision), the design notes gave 300 ns of settling time where SETTLE = 3 gives 200 ns, and
       core_sp bypassed VCAS with 5 pF where the divider has 3 pF.
     - minor
     - Each corrected.
     - Reading cells/bias_dac.sp, doc/design_notes.md and benches/core_sp.sp.
   * - V7
     - The comparator stayed clocked at 10 MHz beside the amplifier after the search had ended.
     - minor
     - trim_sar gates the comparator clock (``cmp_clk``) with a latch that is transparent while CLK is low and
       an AND gate. It runs only during a search, and the held-code view ties it low.
     - The ``logic`` bench, whose monitor checks on every CLK edge that ``cmp_clk`` runs only inside a search
       and that each sampled decision comes from a later comparator edge than the first; the after-trim benches
       at every corner in ``signoff run``.
   * - V8
     - A comparator output that is unknown during the search ended it with CODE unknown and DONE high.
     - minor
     - Only a clean 1 keeps a trial bit. An unknown or floating decision clears it, so the code stays known,
       errs toward less current, and DONE rises on time.
     - The ``logic`` bench's cases with the comparator unknown or floating for a whole search and for the MSB
       only, and its monitor that no output is ever unknown; rows ``logic_bench`` and ``logic_reset``.
   * - V9
     - A search whose target lies outside the DAC's range ended at code 0 or 31 with nothing to tell it.
     - minor
     - The output ``range_end``, as in W5.
     - As W5.
   * - V10
     - The highest RF input at which every HBT stays under 1.5 V at 2.625 V lies well below the amplifier's own
       compression point and was stated nowhere.
     - moderate
     - Measured and given as an absolute maximum rating in doc/datasheet.md.
     - ``make max-input``: a staircase of input power at 3.1, 6.5 and 10.6 GHz at each locked corner at
       2.625 V, recorded in runs/max_input.txt.
   * - W1
     - The extraction of da_core is one flat subcircuit, and signoff rewrites a probe only where its path starts at
       the extracted instance, so the probes ``@q.xtop.xcore.xg1.xq1...`` and ``v(xtop.xcore.xg1.mid)`` would
       void every after-trim bench.
     - serious
     - Probes into the core are written in the extracted form (``@q.xtop.xcore.xg1_xq1.qnpn13g2[ic]``,
       ``v(xtop.xcore.xg1_mid)``), checked against build/extracted/da_core.spice.
     - Every row of signoff/leyra.toml measured on the extracted core in ``signoff run``.
   * - W2
     - Once drawn, the benches simulate the extraction and no longer read gain_cell.sp, so a degeneration fault
       patched there would leave ``s21_min`` untouched, and one patched in the layout script alone would not
       move the model.
     - serious
     - layout/da_core.py takes every size from cells/gain_cell.sp and cells/da_core.sp. The fault patches
       gain_cell.sp and its entry rebuilds with ``make layout``.
     - The fault ``degeneration_tripled``, which must fail ``s21_min`` in ``signoff run``; the model bench's S21
       and IIP3 at tt with and without the patch, recorded in doc/design_notes.md.
   * - W3
     - A layout fault patched into the script is not seen without a rebuild, and a matching check inside
       ``make layout`` would fail that build, which signoff counts as no catch.
     - serious
     - The matching check runs from ``make matching`` and tests/test_matching.py, never inside ``make layout``.
       The layout fault rebuilds with ``make layout``.
     - The fault ``line_cap_half`` in signoff/core.toml, caught by lvs; tests/test_matching.py, which alters
       copies of the drawn GDS and must see the check fail.
   * - W4
     - A fault reruns its row at every corner and every sample on a share of the cores, so a slip aimed at
       ``trim_error`` or ``main`` would take 6 to 15 minutes of CI.
     - serious if aimed there
     - The circuit faults are aimed at rows without samples: ``s21_min`` (sp bench) and ``vce_max`` (vce
       bench).
     - The time of the whole CI: 12 min 41 s on 8 cores for the fresh clone of c011ded, faults included
       (86 s for the three faults of signoff/leyra.toml).
   * - W5
     - The search never compares at code 0 and there is no code 32, so ending at 0 or 31 is not by itself a
       target out of range (a unit current 1.45 times nominal ends at code 0 with -2.1% error).
     - minor
     - trim_sar has the output ``range_end``, documented as what it is: the search ended at code 0 or 31, and
       the target may lie inside that end LSB or beyond it. No comparison at code 0 was added, because the top
       end could still not be decided without a code 32, and the pin would then mean different things at its
       two ends.
     - The ``logic`` bench (tests/logic/trim_sar_tb.sv): targets below code 0, at 1.45 times nominal, above
       code 31 and at codes 31, 30 and 1, with ``range_end`` checked at both ends and nowhere else; row
       ``logic_bench``.
   * - P1
     - The planned circuit fault "cascode-base bypass left off one cell" fails no row: a trial left Rollett K at
       64, because the divider's own bypass still holds the cascode bases.
     - minor
     - Replaced by another slip a designer could make: the cascode divider tapped two segments too close to
       VCC (k = 0.95), which lifts the input devices to 1.61 V at tt and 1.56 V at ss_cold at 2.625 V. One
       segment (k = 0.90) reached only 1.48 to 1.49 V once the cell header's drop lowered the stack.
     - The fault ``divider_tap_high`` in signoff/leyra.toml, which must fail ``vce_max`` in ``signoff run``.
   * - L1
     - The extraction holds capacitance only, and the drawn wiring added series resistance that no bench saw:
       each termination's access was about 12.4 ohm (two stacks with one TopVia1 each and 0.26 um Metal1
       straps) and each base feed 6.6 ohm. With those added, flatness at ss_hot was 1.87 dB, S11 and S22
       -8.2 dB.
     - serious
     - Every RF and emitter path is drawn as a short strap as wide as its pads with a full via array on every
       level. layout/da_core.py prints each path's series resistance from its geometry and the PDK's Magic
       extraction rules: 0.90 ohm for each base feed, 0.76 ohm for each termination's access and 0.17 ohm for
       each emitter path at the high corner of those rules. The line capacitors were re-sized for the larger
       wiring (143 fF and 190 fF).
     - tests/test_wiring.py holds the base feeds and terminations under 1 ohm and the emitters under 0.5 ohm at
       both corners of the rules; ``make wiring-record`` (runs/wiring_ss_hot.txt, commit 0f7650a) put the
       high-corner resistances into the extraction at ss_hot: S21 8.76 dB, flatness 1.23 dB, S11 -11.13 dB,
       S22 -10.04 dB.
   * - L2
     - A fresh clone's .ci/run with an empty HOME failed in 12 s, because tests/test_plots.py needs matplotlib,
       which only ``make plots`` installed.
     - serious
     - .ci/run installs matplotlib with the other packages that the tests use.
     - .ci/run on a fresh clone with an empty HOME.
   * - L3
     - A code trimmed at 27 C and 2.5 V and held moved the cell current by -12% at ss_hot (2.375 V) and +11% at
       ff_cold (2.625 V); S21 at ss_hot fell from 9.25 to 9.01 dB.
     - moderate
     - Kept, and stated in the datasheet with the figures of a recorded run. A supply-independent unit
       reference is later work.
     - ``make held-code`` (runs/held_code.txt): a trim at 27 C and 2.5 V on each corner's process, the code
       then held at the corner's own temperature and supply.
   * - L4
     - The model's IIP3 was 0.24 dB more optimistic than a transistor two-tone at tt (1.50 against 1.26 dBm at
       -30 dBm a tone). The row is a stretch row on the model.
     - minor
     - Stated beside the figure in the datasheet.
     - ``make two-tone`` (runs/two_tone_tt.txt), the transistors' two-tone bench at -30 and -20 dBm a tone;
       the model bench's ``transistors_iip3_m20_dbm`` beside ``model_iip3_m20_dbm`` at every corner.
   * - B1
     - Cutting VB1 while the collector line and VCAS are still up leaves each cascode charging its middle node
       to 1.67 V (27 C) or 1.8 V (85 C) at 2.625 V. Out of bypass, the header lifting the line while VCAS is low
       puts 1.6 to 2 V on the cascode.
     - serious
     - The divider hangs from the header's output, and its bypass returns to that output, so VCAS follows the
       ramp. Into bypass the header ramps down with the cells biased, and the bias is cut and the T closed only
       after the sensed header output has fallen (cell_header). Out of bypass the bias comes up first, and the
       header's pull-down is released 19 to 24 ns later.
     - Row ``mode_vce_max`` at 2.625 V at every corner (mode bench); the crossings run of the mode bench.
   * - B2
     - Slew limits on VB1 or on the header's gate do not set the current, so the choke's 12.7 mA steps and rings
       the collector line by about 0.4 V, with a 0.3 V pulse on RFOUT.
     - serious
     - The header's drain is ramped by a 4 pF Miller capacitor with a drive from kit resistors, which carries a
       nearly fixed current on the plateau.
     - Rows ``mode_vce_max`` and ``mode_time``; the mode bench prints the step that each change puts on RFOUT
       (``rfout_step_in_mv``, ``rfout_step_out_mv``).
   * - B3
     - BYPASS one or two clocks before the LSB read: the reference is cut at once, the LSB is kept wrongly and
       DONE rises before the synchroniser reports BYPASS, a trim error of 5.6 to 6.7%.
     - serious
     - trim_sar holds the LSB decision for three edges before it commits it with DONE, and BYPASS abandons the
       search during that wait, with CODE, DONE and RANGE_END returned to their values before the search.
     - The ``logic`` bench: BYPASS at each bit, and across the last-bit window with a replica that collapses
       20 ns after BYPASS; row ``logic_bench``; the planted fault ``lsb_wait_ignores_bypass``, which must fail it.
   * - B4
     - With the terminations at 37 ohm (ff_cold) and a T whose on resistance falls to 12 ohm, bypass S22 is
       -6.8 dB near 10 GHz.
     - minor
     - The T has 22 ohm at ff_cold and 32 ohm at ss_hot (70 um devices and an 8 ohm rppd). The plan's split
       (150 um and 20 ohm) was tried and was worse on every figure. Bypass S11 at ff_cold remains at -6.4 dB
       against -7 dB, out of reach with any series path while the base termination is 37 ohm.
     - Rows ``bypass_s22_max`` and ``bypass_s11_max`` at every corner (bypass_sp), ``s22_max`` (sp);
       ``make bypass-trials`` (runs/bypass_trials/).
   * - B5
     - A DC block on the Pb5 side recharges through Rtb from the bias pair after each exit from bypass, and the
       cells come back within 1% only after 180 ns.
     - minor
     - The DC block is on the RFOUT side, the T's channels sit at Pb5's level, and the open output arm is
       biased from the T's grounded middle.
     - Row ``mode_bias_return``, read 100 to 110 ns after BYPASS falls.
   * - U1
     - A fast VCC rise with BYPASS low, or a strong input at a BYPASS edge, takes an HBT past 1.5 V.
     - serious
     - The datasheet states the power-up order and the bypass rating's window.
     - No bench reads Vce there.
   * - U2
     - Out of bypass each cascode's Vce overshoots its settled value, so the steady amplify rating leaves no
       margin for the exit.
     - serious
     - The datasheet rates RFIN at -18 dBm until 110 ns after BYPASS falls.
     - Row ``mode_vce_max`` (mode bench, -18 dBm).
