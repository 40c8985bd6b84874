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
     - A constant-gm reference with its Rref of rppd and a level-sensitive start-up sets the stack current. Its sg13_lv pair is 0.45 um long, short enough that the current rises when hot to hold the gm of M3 as well as that of M1. It has 2.25 times the area of the first 0.3 um pair and a K of 8, so that its offset spreads the stack current less under mismatch.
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

Review of the first cut
-----------------------

The first cut on transistors was reviewed by reviewers who had no part in it, one simulating the circuit in use and one recomputing every printed figure independently. Each case was simulated on the landed schematic. The table keeps each case with its fix as built and the row or test that covers it. Figures in the fix column of F1, F2, F5 and F6 come from `signoff sim` runs of the enable, op and tran benches on the schematic at the five corners. Those of F3 and F4 come from the same runs on the extracted core, and F7 names both.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - id
     - failing case
     - severity
     - fix as built
     - covered by
   * - F1
     - With EN falling linearly over 1 us at fast_hot, X and D2 reached 1.46 V. Raw EN drove the reference kill and the start-up (trip near 0.62 to 0.66 VDD) while the G3, VB3 and VB1 pulls took ENB from an inverter that tripped near 0.5 VDD.
     - serious
     - EN enters through one sg13_hv Schmitt trigger with trip points of 0.55 to 0.59 and 0.44 to 0.48 VDD over every transistor corner, supply and temperature. The pulls take ENB two gates after it, and the reference switch, starve pulls and start-up take ENS one gate later, so G3 is at VSS about 2 ns before the reference is starved. X stays at 0.97 V at fast_hot with both slow falls.
     - rows shared_node_fall_1us, shared_node_fall_10us, lv_terminals_fall_1us, lv_terminals_fall_10us
   * - F2
     - At EN = 0.7 VDD the LNA stayed off at fast_hot (-35 dB), and at EN = 0.3 VDD it drew 17.8 uA at fast_cold.
     - serious
     - The Schmitt trigger of F1. The gain at 0.7 VDD is at least 14.95 dB and the current at 0.3 VDD at most 0.48 uA over the five corners.
     - rows enable_vih, off_current_vil
   * - F3
     - With VDD through 1 nH and 0.1 ohm and the core's VSS through 0.2 nH, K fell to -0.22 at 1.46 GHz at fast_cold, tt and slow_hot, and RFOUT oscillated at 0.29 V peak to peak with no input at fast_cold. The lossless 10 pF decoupling rang with the supply loop, and Ls returned through the VSS that carries M3's RF current.
     - serious
     - The decoupling is two plain MIM units of 5 pF beside three of 7.8 pF in series with 8.7 ohm of rppd. Ls returns on its own pin, LS_GROUND, which the package benches take to the board through a 0.2 nH downbond. The quiet bench kicks the biased amplifier with a 1% supply step, integrates with the trapezoidal rule, since gear damps a weak mode faster than it grows, and reads X as well as RFOUT, since RFOUT is blind to a bias-loop oscillation under 10 MHz. A reading of the change by a reviewer who had no part in it found the layout still undamped, the LS_GROUND return ideal and the two blind spots of the quiet bench, and each was mended before the rows were taken.
     - rows k_package, delta_package, quiet, quiet_shared_node
   * - F4
     - A start-up kicked only by the supply ramp passed every op and tran row, because the restart figure settled to the record's own mean.
     - serious
     - The op bench first powers up with EN high and takes the operating current, then runs its EN sequence with the same mismatch draw. The restart figure waits for the supply current to hold within 2% of that operating current, and the tone gain is measured after each EN rising edge. The slip is planted, in the schematic and the layout alike, as the fault startup_ramp_only, which reads a restart of 2,899 ns and a gain of -33 dB at tt on the extracted core.
     - rows restart, restart_gain, fault startup_ramp_only
   * - F5
     - A P1dB window taking in each step's settling and a tran gain window from the tone onset passed every measure test. The off-current window took in the EN edge. Gear steps of about 12 ps read the tone gain 0.2 to 0.3 dB low.
     - moderate
     - Each tone amplitude is refused unless the two halves of its window agree within 0.05 dB, and known-answer tests with a settling transient hold the P1dB, tran and op gains. The off-current window ends 20 ns before the EN edge, and off_current_ua no longer reads negative. It stays in as_printed, since a few nA against a 10 uA limit looks to signoff like a missing unit prefix. The tran bench runs at trtol of 1 and reads 16.08 dB at tt against 16.1 dB from the sp bench. The op and enable benches keep the default, since their tone gains only show that the amplifier is on, and read about 0.1 dB low.
     - measure tests
   * - F6
     - The noise budget did not print the closed-form four-term noise factor at its own sizes. While EN is low, D1 and the reference's common source float to -0.12 V and -0.2 V at slow_cold.
     - minor
     - The budget prints the four terms of equation (2) beside its network terms and how far the two differ, with a test against a case worked by hand. D1 and the common source are not held, since a hold would load the RF node or undo the reference switch. The lowest sg13_lv terminal over the enable bench is -0.17 V at fast_cold.
     - test_budget_closed_form, row lv_junctions
   * - F7
     - The corners pair slow transistors with slow passives and fast with fast, so a block could fail where the ranges cross (slow and cold, fast and hot at low supply, passives against transistors) and no run would show it.
     - moderate
     - Each block's shortest benches (op, enable, sp, noise) ran once at six crossings on the extracted core and on the schematic, outside CI. Every row was met. The closest approach is S11 of -9.65 dB at ss transistors with bcs passives at 85 C on the schematic, -21.1 dB on the extracted core. The figures are in doc/crossings.rst.
     - `make crossings`

Review of the drawn core
------------------------

The signed-off core was reviewed by one reviewer who had no part in it, simulating the extracted core with decks of its own. The table keeps each case with its fix as built and the row that covers it. The figures in the fix column come from the whole run of `signoff run signoff/lna.toml` on the extracted core, which the README's results give.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - id
     - failing case
     - severity
     - fix as built
     - covered by
   * - G1
     - With EN low and 0 dBm at RFIN at fast_hot, G1 swung from -1.57 to +1.51 V and M1 saw 1.82 V from gate to source (3.67 V at +6 dBm), since nothing damped the input with M1 off.
     - serious
     - An sg13_hv NMOS holds G1 while EN is low, 100 um to VSS at first and now 50 um to VB1 (R3). Its gate closes through a ramp behind the G3 pull and a Schmitt trigger, some hundred ns after M3 is off (R1), and opens within about 100 ns of EN rising. Its drain is counted in the G1 load of the noise budget, which keeps the match. The off_impedance bench gives the off-state input impedance at RFIN for the datasheet.
     - rows off_input_lv_pairs, off_input_lv_junctions, shared_node_fall_1us, shared_node_fall_10us, fault off_hold_polarity
   * - G2
     - With VDD collapsing to 0 V in 50 ns and EN held high, the reference node nb reached -0.342 V at slow_cold.
     - minor
     - A MIM unit of 0.29 pF holds nb, and through the pair also nr and ns.
     - rows collapse_lv_junctions, collapse_lv_terminals
   * - G3
     - With EN high and -20 dBm at fast_hot, D2 reached 1.262 V against the grounded bulk, and 1.558 V at -10 dBm, with M3 at 3.31 V from drain to source.
     - serious
     - X now sits at 0.28 of VDD before the lift of M5, which keeps D2 under 1.2 V at -20 dBm. The low-gain mode takes inputs above -20 dBm. The detector of M3 below forces low gain while a strong packet arrives in high gain.
     - rows lv_terminals_strong_high, lv_terminals_ramp, lv_terminals_strong_low, hv_terminals_strong_low

Reading of the planned modes
----------------------------

One reader checked the planned gain and power modes against the landed circuit by hand arithmetic, before any design work on them. The low-power mode and the bias overhead (M1) are later work and have no fix yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - id
     - failing case
     - severity
     - fix as built
     - covered by
   * - M1
     - The bias outside the stack is 23% of the supply current at tt, and a 1/n mirror branch alone cannot go under 1/(n+1).
     - serious
     - Not built. The bias overhead belongs to the low-power work.
     - none yet
   * - M2
     - The match fixes the current gain of M1, so a step behind M1 leaves M1 swinging 4 to 6 mA at -10 dBm, and a 16 dB step ahead of M3 gives NF near 10 dB.
     - blocking
     - Low gain bypasses the stack. One sg13_hv switch with a floating gate joins RFIN through a 1.2 pF MIM to D3, which the tap raises near the impedance that Lg and the input network present at RFIN, while G3 and X are pulled to VSS and VB1 to VSS. The reference keeps running, so high gain returns without a restart.
     - rows gain_step, s11_low, s11_package_low, k_low, delta_low, nf_low, p1db_low, lv_terminals_strong_low, hv_terminals_strong_low
   * - M3
     - A strong packet arrives in high gain before the receiver's gain control acts, so D2 reaches 1.558 V at -10 dBm.
     - serious
     - A detector on D2 forces low gain by itself. Its comparator takes the gain buffer low at once and sets a latch that holds low gain until GAIN falls, and a GAIN cycle returns high gain. The latch keeps its state while EN is low, and a settle node holds the comparator low and clears the latch while EN is low or the reference is out of regulation, and for 0.54 to 1.32 us after an EN rise in scratch runs of the schematic. The datasheet gives its threshold at each corner, the time to low gain and the return from the whole run.
     - rows lv_terminals_ramp, detector_ramp_trip, detector_no_trip, detector_gain_25, detector_low_time, detector_hold, detector_lv_pairs, detector_lv_junctions, detector_hv_terminals, detector_return, detector_mc, detector_short, off_edges_tripped_lv_pairs, off_edges_tripped_lv_junctions, off_edges_tripped_hv_terminals and off_edges_clear_after_rise, and fault detector_inputs_swapped
   * - M4
     - A G1 hold of 35 ohm on ENB empties G1 in under 1 ns at EN falling and turns M1 off before M3, so X and D2 rise.
     - serious
     - The hold's gate rises through a long weak pull-up from ENS, after the G3 pull.
     - rows shared_node_fall_1us, shared_node_fall_10us, lv_terminals_fall_1us, lv_terminals_fall_10us
   * - M5
     - The enable rows keep 13 dB tone-gain limits, which low gain fails by design.
     - moderate
     - The enable rows run again in low gain, with the floor of the low-gain S21, 13 dB less the largest step of 20 dB, as their gain limit.
     - rows restart_low, restart_gain_low, off_current_low, shared_node_low, lv_terminals_low, the slow-fall rows with the suffix _low, enable_vih_low, off_current_vil_low

Review of the gain modes
------------------------

The landing with the low-gain bypass and the input hold was reviewed by one reviewer who had no part in it, simulating the extracted core with decks of its own. The high gain lost to the modes (R3) is taken back in S21, and its NF rows stand pending. The figures in the fix column of R1 come from `signoff sim signoff/lna.toml off_edges --corner CORNER --samples 0` on the extracted core at the five corners. Those of R2 come from a scratch deck on the extracted core at fast_hot, run through `signoff sim`, that takes GAIN and EN down and up with 1 ns edges through their 1 kohm resistors in both gain modes and reads the widest pair of every sg13_hv device of the logic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - id
     - failing case
     - severity
     - fix as built
     - covered by
   * - R1
     - At slow_hot in high gain, a +6 dBm tone at 2.44 GHz that arrives 1 us after an EN fall puts 2.22 V between drain and gate of M1 and takes G1 to -0.886 V, and 2.96 V when it arrives after 500 ns. The one weak long pull-up of the hold's gate needs microseconds, and nothing tells the user when the off-state maximum holds. In low gain with -10 dBm present, the bypass opens at an EN fall long before the hold closes and closes at an EN rise after the hold has opened, which takes G1 to -0.389 and -0.331 V at fast_hot.
     - serious
     - Stop, which pulls G3, charges a ramp of 150 kohm of rppd and 1.35 pF, and a Schmitt trigger, two inverters and a NOR close the hold within a few ns once the ramp passes about 0.57 of VDD. In high gain the hold closes 231 to 372 ns after the G3 pull and 269 to 436 ns after the EN fall, and the datasheet allows +6 dBm from 500 ns after the fall. In low gain the ramp already stands at VDD, so the hold closes soon after the fall, and the bypass stays closed until it has. The NOR takes EN about 20 ns late at its rise, so the hold opens 64 to 115 ns after an EN rise, once the bypass has closed. In the whole run, with the hold of R3, +6 dBm from 500 ns after the fall leaves the widest sg13_lv pair at most 1.055 V and the lowest terminal at -0.221 V (slow_hot), and with -10 dBm in low gain the lowest terminal is -0.232 V (tt).
     - rows off_edge_lv_pairs, off_edge_lv_junctions, off_edge_hv_terminals and off_edges_low_junctions of the off_edges bench, and fault off_hold_polarity
   * - R2
     - With 1 ns edges on EN or GAIN at fast_hot, the inner nodes of the Schmitt triggers leave the rails by about 0.8 V for about 1.3 ns, and the feedback devices see 3.37 to 3.45 V between terminals against 3.3 V.
     - moderate
     - Each trigger takes its pin through 65 kohm of rhigh and 97 fF of MIM, about 6 ns, inside the one trigger subcircuit of the control block. The widest pair in the triggers fell from 3.447 to 2.796 V and in the whole control block to 2.876 V, and the inner nodes stay within 0.16 V of the rails. The lowb track, which its neighbour pushed 0.5 V past the rails, was moved as well. In the whole run of `signoff run signoff/lna.toml` every sg13_hv device stays within 2.91 V over the EN edges and 2.80 V over the GAIN edges, and the probing of every sg13_hv device found the start-up pull-down at 3.37 V, which is now one device (doc/failures.rst).
     - rows hv_terminals_enable, hv_terminals_enable_low and hv_terminals_gain_edges, which read every sg13_hv device, logic included, from benches/probes.inc
   * - R3
     - Against the signed-off core before the modes, high-gain S21 fell from 16.06 to 14.95 dB and NF rose from 2.07 to 2.53 dB at tt, and 15.47 to 14.03 dB and 2.54 to 3.10 dB at the worst corner, with about 0.4 dB of S21 not attributed.
     - serious
     - Deleting elements from the extracted netlist attributed the rest to the wire capacitance at RFIN and G1, and the noise budget prices the hold's 45 fF at G1 at 0.21 dB of NF once the input is matched again. The hold now returns G1 to VB1, held near 0.33 V while EN is low, so that a hold of half the width keeps the off-state rows, and the budget sets the M3 gain for -25.05 dBm with C1 at five times the M3 gate. The output tank resonates at 2.575 GHz, which flattens high gain over the corners, since the gain step of at most 20 dB caps high gain near 16 dB at every corner. S21 is met at every corner and under mismatch. NF reached 2.19 dB at tt and 2.68 dB at slow_hot with more M3 gain, which took the step over 20 dB, so it stays over its rows (doc/failures.rst).
     - rows s21_high_tt, nf_high_tt, s21_high, nf_high and s21_high_mc, the two NF rows pending

Faults found after landing
--------------------------

Each row is a fault that a run outside the sign-off found in the landed design, with its fix as built and the rows that now cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - id
     - failing case
     - severity
     - fix as built
     - covered by
   * - P1
     - With EN and GAIN tied high, a 2 us supply ramp latched low gain at fast_hot, and a 200 us ramp did so under mismatch.
     - serious
     - A start detector holds the clear until the reference is in regulation.
     - rows powerup_gain, powerup_gain_mc
   * - P2
     - A -25 dBm tone held 500 ns at slow_cold tripped one of 20 schematic mismatch samples.
     - minor
     - Comparator, sinks and tap matched better, with the constant-gm pair at K of 8 to narrow the S21 spread.
     - row detector_mc, now 500 ns
