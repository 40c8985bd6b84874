Design review
=============

The plan was reviewed before any design work by reviewers who saw only the specification, the plan and the locked limits, and worked concrete cases by hand. A second reading of the plan added cases A1 to A4. Each finding below states the failing case, its severity, the fix as built and the row or test that covers it. Rows are those of signoff/lna.toml and its included limits. Figures in the fix column are from the schematic. X and S21 come from the whole `signoff run signoff/lna.toml`, and the VDS of M4 and the fall of G3 from transients of the bias block in the whole core, made while the block was designed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - id
     - failing case
     - severity
     - fix as built
     - covered by
   * - R1
     - With gm3 Z1 near 1 the first stage has too little gain, so M3 and the D2 load add 0.4 to 0.6 to F - 1 and NF reaches 3.8 to 4.3 dB at slow_hot.
     - blocking
     - Cex sets the M1 current gain r to 3. L1 tunes the D2 node and RD damps it to about 250 ohm, and the C1, CG3 divider feeds M3 with k of 0.70. The budget prints every term at the corner in force.
     - rows nf, budget_nf
   * - R2
     - An undamped L1 at Q 10 gives Z1 of 1 to 2.5 kohm, S21 near 35 dB, P1dB near -40 dBm and a likely K below 1.
     - blocking
     - RD (rppd) damps L1, and the interstage gain is set by Z1 and the divider rather than by the tank Q.
     - rows p1db, k, delta
   * - R3
     - Against the signed-off core before the modes, high-gain S21 fell from 16.06 to 14.95 dB and NF rose from 2.07 to 2.53 dB at tt, and 15.47 to 14.03 dB and 2.54 to 3.10 dB at the worst corner, with about 0.4 dB of S21 not attributed.
     - serious
     - Deleting elements from the extracted netlist attributed the rest to the wire capacitance at RFIN and G1, and the noise budget prices the hold's 45 fF at G1 at 0.21 dB of NF once the input is matched again. The hold now returns G1 to VB1, held near 0.33 V while EN is low, so that a hold of half the width keeps the off-state rows, and the budget sets the M3 gain for -25.5 dBm with C1 at six times the M3 gate and RB1 at about 42 kohm. X stands 40 mV lower for the D2 swing at -20 dBm. Through `signoff sim` on the extracted core, S21 is 17.72 dB and NF 2.19 dB at tt, NF 2.68 dB at slow_hot, and S21 at least 15.94 dB over the 20 mismatch seeds at slow_hot. doc/failures.rst gives the attribution and the attempts.
     - rows s21_high_tt, nf_high_tt, s21_high, nf_high and s21_high_mc
