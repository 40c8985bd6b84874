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
     - At constant current, gm falls to 0.77 at slow_hot and S21 drops by 5 dB to about 12 dB, while fast_cold gains 3.5 dB and K nears 1.
     - blocking
     - A constant-gm reference with its Rref of rppd and a level-sensitive start-up sets the stack current. Its sg13_lv pair is 0.3 um long, so that the current rises enough when hot to hold the gm of M3 as well as that of M1.
     - rows s21, function, k at every corner, startup
   * - R4
     - A diode-connected M4 at a VDS of 0.69 V against 0.20 V on M1 leaves the stack current 26% low at slow_cold through DIBL.
     - serious
     - M4 sits under a three-finger replica of M2 with its gate at the replica drain, so its VDS follows that of M1 within 16 mV at every corner.
     - row p1db at the cold corners, op bench
   * - R5
     - X reaches 1.19 V at fast_hot once the body effect of M3 is counted.
     - serious
     - VB3 comes from M5, a diode-connected replica of M3 at its current density, whose source is held by a divider of VDD. X follows that divider and stays between 0.82 and 0.98 V over the corners.
     - rows shared_node, lv_terminals, shared_node_mc
   * - R6
     - At EN falling, a slow G3 feed leaves M3 on after M1 is off, and X floats above 1.2 V while EN is low.
     - serious
     - An ENB-driven sg13_hv NMOS pulls G3 below 0.2 V within 3 ns, a weak one holds X, and the reference switch opens one gate later. The op bench runs EN rising, falling, 2 us low and rising again.
     - rows shared_node, lv_terminals
   * - R7
     - A log sweep of 200 points a decade has only two points in the band and none at 2.44 GHz, so a true S11 of -8.7 dB at 2.48 GHz reads -9.6 dB.
     - serious
     - S11, S21 and NF come from a linear sweep of 2.40 to 2.48 GHz in 5 MHz steps. The log sweep serves only K and delta.
     - row s11, test of the band measurement with a peak between log points
   * - R8
     - M4 of one unit against M1 of ten gives a current spread of 5.4% and 0.6 dB of S21 per sigma.
     - serious
     - M4 is 4 unit fingers of M1 (ratio 5), and mismatch rows run at slow_hot and fast_hot.
     - rows s21_mc, shared_node_mc
   * - R9
     - A budget of only the four-term equation leaves out 0.2 to 0.45 of F - 1.
     - serious
     - The budget adds a term for every further noise source, each referred to the input through the gain in front of it.
     - row budget_nf, budget tests
   * - R10
     - The drain capacitance of M3 and the tap cap S21 at 15 to 17 dB, so a 3 dB corner spread leaves 12 to 13 dB at the worst corner.
     - serious
     - The budget sizes Lout and the tap for a 600 ohm drain load at a loaded Q of 4, and the constant-gm reference holds S21 between 15.4 and 16.2 dB over the corners.
     - row s21 at every corner
   * - A1
     - An 800 ohm load at D2 swings D2 by 0.86 V at -25 dBm, so M2 leaves saturation near -32 dBm.
     - serious
     - The budget sets Z1 from the headroom of M2 (the VDS less VDSAT of M2 over the stack current), which gives 257 ohm and about 0.2 V of D2 swing at -25 dBm. The transient compression bench measures the whole stack.
     - row p1db
   * - A2
     - A replica source on a resistor carrying the constant-gm current puts X at 0.74 V cold and 1.13 V hot.
     - serious
     - The replica source is held by a divider of VDD that is stiff against the replica current.
     - rows shared_node, shared_node_mc
   * - A3
     - The sg13_lv check ran without a signal, so D2 could pass 1.2 V during reception unseen.
     - serious
     - The op bench applies a settled -25 dBm tone at 2.44 GHz before each falling edge and at the end, and lv_vmax_v covers it.
     - row lv_terminals
   * - A4
     - A start-up kicked only by the supply ramp leaves the LNA dead after power-up with EN low, and no figure showed it.
     - serious
     - The start-up senses the reference itself whenever EN is high. The op bench measures the restart after each EN rising edge and the current while EN is low.
     - rows restart, off_current
