Design review
=============

The plan was reviewed once before any design work, by reviewers who had no part in it and were given only the
requirements and the plan. Each finding below was shown with a failing case worked by hand from the PDK's model
parameters. A second reading of the plan later added S1. The table gives the fix taken into the design and the
test or run that now covers each finding.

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
     - The fault entry of that slip, not built yet: pending row ``fault_degeneration``.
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
     - Not built yet. Once da_core is drawn, the build must extract it from the fresh layout and the sp bench must
       instantiate that netlist after trim, fail when it is missing, and print its source beside each figure.
     - The pending row ``core_layout`` holds this rule until the layout exists.
