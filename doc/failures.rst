Design failures
===============

Each entry gives what failed, its cause and the fix. Attempts at a missed limit are recorded under the row they aim at.

Interstage tuned far above the band
-----------------------------------

The first sizing put 8 nH at L1 and 8 nH at Lout, with an ideal bias at 1.34 mA, and S21 came to 7.3 dB at 2.44 GHz at typical (scratch .sp run on the schematic blocks). The D2 node holds only about 0.25 pF (the M2 drain, C1 in series with the M3 gate and the wire), so 8 nH resonated near 3.9 GHz and the load at D2 was a small inductive reactance in the band. A sweep of L1 from 8 to 20 nH and of Lout from 6 to 14 nH found S21 of 16.0 dB at 16 nH and 10 nH, with S22 of -10 dB. The budget now resonates L1 with the whole D2 capacitance.

Operating-point bench too slow with a fixed step
------------------------------------------------

The op bench first ran its 11 us transient with a 10 ps step, which ngspice also took as the largest step, and wrote 278 MB of data in nearly 3 minutes at typical. The step is now 1 ns, and ngspice's truncation error control still takes steps of about 12 ps while the tone is on (34 points a period), which was checked on the D2 waveform.

Source resistor noise at the wrong temperature
----------------------------------------------

The noise bench first set its 50 ohm source to 290 K with an instance temp of 16.85. ngspice 45 adds the circuit temperature to that value, so the source made noise at 317 K at typical and NF read about 0.24 dB high against the budget. A lone 50 ohm resistor into a noiseless load confirmed it (0.936 nV per root hertz against 0.895 for 290 K). The bench now reads the resistor's own temperature after the operating point and sets dtemp to 16.85 C less that, which gives 0.895 nV at 27, -40 and 85 C. An expression of temper in dtemp does not serve, since ngspice then drops the resistor.

Gain too low after the budget first sized the design
----------------------------------------------------

The budget first aimed at a current gain r of 2.5 and allowed M3 a signal current no larger than the stack current at -24 dBm. Its sizes gave S21 of 14.8 dB at typical and 12.3 dB at fast_hot with an ideal bias of 1.4 mA (.sp runs of the schematic blocks), below the specification's 13 dB. A transient of the hand-sized schematic blocks showed the stage far more linear than that rule assumed (0.6 dB of compression at -19 dBm). The budget now takes r of 3 and lets M3 peak at 1.25 times the stack current at the P1dB budget, since a square-law stage stays linear until its signal current nears twice its bias. S21 rose to 16.2 dB at typical and 13.7 dB at fast_hot on the same bias, and the worst P1dB is -18.3 dBm in the sign-off run on the schematic.

Reference floating up when the enable switch opened
---------------------------------------------------

With the reference switch and the EN-low pull-downs driven by the same signal, the reference nodes floated up to 2 V for a moment at EN falling. The switch is now driven one inverter later (en2), so the pulls close before it opens.

VB1 above 1.2 V during start-up
-------------------------------

At power-up the PMOS mirror charges VB1 before VB2 is up, and with the M2 replica still off VB1 reached 1.5 to 2.3 V across the corners, over the rating of M4 and the replica. A sg13_lv diode from VB1 to the M4 drain now clamps VB1 until the replica conducts. It is off in operation and whatever it leaks flows in M4.

S21 under 13 dB at slow_hot with a short reference pair
-------------------------------------------------------

With the constant-gm pair at L 0.13 um like M1, S21 was 12.7 dB at slow_hot in an .sp run of the whole schematic, because gm of the sg13_hv M3 falls more with temperature than that of M1. At L 0.3 um the reference current rises a little more when hot, and the worst S21 became 13.5 dB with the sizes of that time (15.4 dB in the sign-off run on the schematic with the final sizes).

Cascode gate from a plain fraction of VDD
-----------------------------------------

A VB2 divider that is a plain fraction of VDD left M1 with less than 0.1 V of VDS margin at slow_cold and put the M2 replica into triode at fast_hot. The divider now ends in a sg13_lv diode, so VB2 follows the threshold of M2 and D1 sits between 0.30 and 0.38 V at every corner.

Shared node lifted by a slow EN fall
------------------------------------

With EN falling linearly from VDD to 0 over 1 us through the 1 kohm EN resistor, X reached 1.46 V at fast_hot and 1.34 V at tt, and 1.25 V at fast_hot with a 10 us fall, with the highest sg13_lv pair within 10 mV of X (enable bench on the schematic, `signoff sim signoff/lna.toml enable`). The reference switch and the start-up took raw EN and tripped near 0.62 to 0.66 of VDD, while the pulls on G3, VB3 and VB1 took ENB from an inverter that tripped near half of VDD. In between, the reference was starved and M1 lost its bias while G3 still held M3 on, so M3 charged C2. EN now enters through one sg13_hv Schmitt trigger, and every EN-derived gate is driven from it. The pulls take ENB two gates after the trigger, and the reference switch, its starve pulls and the start-up take ENS one gate later still, so G3 is at VSS within about 2 ns of the trip while G1 still holds M1 on. In the same bench X now stays at 0.97 V at fast_hot for both falls, as in operation, and the highest sg13_lv pair is 1.00 V at slow_cold.

LNA off at VIH and drawing current at VIL
-----------------------------------------

With EN held at 0.7 of VDD the LNA stayed off at fast_hot (gain -35 dB), and with EN at 0.3 of VDD it drew 17.8 uA at fast_cold and 14.3 uA at fast_hot, above the specification's 10 uA (enable bench on the schematic). Raw EN drove gates whose trip points spread from half of VDD to 0.66 of VDD, and at 0.3 of VDD the enable inverter and the raw-EN gates conducted. Behind the Schmitt trigger, the gain at 0.7 of VDD is at least 14.95 dB (slow_cold) and the current at 0.3 of VDD at most 0.48 uA (fast_hot) in the same bench at the five corners.

Schmitt trigger thresholds close to VIL and VIH
-----------------------------------------------

The first Schmitt trigger had feedback devices as strong as its input devices, and a transient sweep of the trigger alone on the schematic put its thresholds at 0.65 to 0.66 and 0.33 to 0.36 of VDD over tt, ss and ff at -40, 27 and 85 C and 2.375 and 2.625 V. That left 0.03 of VDD to VIL at ss and -40 C. The feedback devices now have a quarter (NMOS) and an eighth (PMOS) of the W/L of the input devices, and the same sweep gives 0.56 to 0.58 and 0.44 to 0.47 of VDD.

D1 and the reference common source below VSS while EN is low
-------------------------------------------------------------

While EN is low, D1 and the common source of the reference pair float between devices that are off, and the falling gates couple them below VSS. The lowest sg13_lv terminal in the enable bench on the schematic is -0.17 V at fast_cold and -0.13 V at slow_cold, and -0.19 V with ff transistors and wcs passives at -40 C. Those junctions stay well short of conduction, so the nodes are not held. A hold on D1 would load the RF node between M1 and M2, and one on the common source would undo the reference switch. The row lv_junctions keeps every sg13_lv terminal above -0.3 V at every corner.

Drawn core loading the input and the gate of M3
-----------------------------------------------

The first floorplan put the bias feed resistors at the far end of the row and the MIM units in one packed row from the left, so the G1 and G3 tracks ran about 250 um. On the extracted core G1 carried 95 fF and G3 79 fF, 18.6 fF of it between the two, and `signoff sim signoff/lna.toml` at tt gave S21 of 14.7 dB, S11 of -10.8 dB and NF of 2.32 dB (extracted), against 16.1, -25.1 and 2.11 dB on the schematic. RB1 and RB3 now stand beside M1 and M3, each MIM unit lies over its device, the bottom plates of Cin and C1 hang on RFIN and D2 instead of G1 and G3, and the source and drain Metal2 of each finger cover its opposite ends. G1 fell to 47 fF and G3 to 48 fF, and the same runs gave 16.0 dB, -17.2 dB and 2.07 dB.

Inductor values missing on the extracted core
---------------------------------------------

With the layout key set, the sp and noise runs stopped at "Undefined parameter [l_g]". The extracted netlist takes the place of lna_core.spice, which was the only file that included sizes.spice. The top cell lna.spice now includes it as well.

Top-plate tabs apart from the plate
-----------------------------------

The first TopMetal1 tabs that bring the MIM top plates out ended at the MIM edge, 15 nm short of the PCell's own TopMetal1, and broke MIM.e and TM1.b. They now reach 1 um into the plate and stay 0.6 um inside its sides.

Op bench blind on the extracted core
------------------------------------

The op bench reads the sg13_lv terminals inside the core, such as v(xlna.xcore.xinput.d1). signoff renames such a probe to the extracted net only where the deck instantiates the extracted cell itself, and then only once LVS has matched the nets, so every op run on the extracted core stopped at "vector xlna.xcore.xinput.d1 is not available". The op and enable benches now wire lna_core and its lumped inductors themselves, and their probes such as v(xcore.xinput.d1) reach the extracted nets. The same bench gives 4.62 mW, 0.90 V on X, 1.05 V on the sg13_lv pairs and 644 ns of restart at tt on the extracted core.

Oscillation with a bond-wire supply and ground
----------------------------------------------

With VDD through 1 nH and 0.1 ohm and the core's VSS through 0.2 nH, Rollett K fell to -0.22 at 1.46 GHz at fast_cold (-0.23 at tt, -0.22 at slow_hot), and a transient with no input grew into a 0.29 V peak-to-peak oscillation at 1.46 GHz on RFOUT (sp_package and quiet benches run by `signoff sim` on the schematic). The 10 pF supply decoupling, a plain MIM with little loss, resonated with the 1.2 nH of the supply loop, and Ls returned through the same VSS bond wire as the RF current of M3 and the output tap, so the ground bounce fed the output back into the source of M1. Each half of the fix was tried alone at fast_cold. A damped decoupling with Ls still on VSS gave a lowest K of 1.27 at 2.16 GHz, and Ls on its own ground with the plain 10 pF gave 1.35 at 12 GHz. The decoupling is now 10 pF plain (two units) beside 23 pF in series with 8.7 ohm of rppd (three units), and Ls returns on its own pin of the top cell, LS_GROUND. On the schematic the lowest K with the package was then 1.20 at slow_hot, at the top of the sweep, where both ports reflect almost fully, and the quiet bench read picovolts on RFOUT at every corner. The old 82 um square decoupling MIM also exceeded the 5,625 um2 that one MIM may hold.

Quiet bench blind to a slow start of oscillation
------------------------------------------------

The first quiet bench only ramped the supply. On the oscillating schematic at fast_cold the mode was seeded at about 1 nV as the bias came up, and RFOUT reached 0.29 V peak to peak only 2.3 us into the record, so a weaker instability would have stayed below any limit within 3 us. The bench now steps the supply by 1% with a 20 ps edge at 1 us, which gives RFOUT a kick of about 4 mV peak to peak on a stable schematic and starts the same oscillation at 38 mV within 100 ns. The measurement refuses a record without such a step or with less than 1.5 us between the step and its window.

Feedback device of the Schmitt trigger on its own gate pad
----------------------------------------------------------

The first drawing of the Schmitt-trigger enable input stopped the build with "metal3 of enout at x 81.53 meets vss at x 82.05". The feedback device xenp3 has its source on VSS inside the well, and the 1 um riser of that source at the first finger stood on the gate pad at the left of the device. xenp3 and xenn3 now list their supply terminal as the drain, which rises past the right end.

Wide-metal spacing blind beside a wide neighbour
------------------------------------------------

layout/rules.py reported no neighbour within 2 um for M2.e, M4.e and M5.e on the drawn core, whose channel tracks of 0.5 um stand 0.6 um apart. The separation of the whole metal from its wide part found no neighbour that is wide itself, and the tests only put a narrow line beside a wide one. Wide lines are now also checked against each other, a test puts two wide lines side by side, and `make rules` on the drawn core gives 0.70, 0.60 and 1.20 um.

Package benches too kind to the mend
------------------------------------

A reading of the supply and ground mend against the specification found three ways in which its benches flattered it. The layout still drew the single undamped decoupling MIM, so the extracted rows judged a circuit without the damping. LS_GROUND went straight to the ideal ground, although a real pin needs a downbond. With a 1 nH wire there, S21 fell to 12.8 dB and S11 rose to -7.2 dB at fast_hot, and with 0.2 nH they were 14.6 dB and -9.3 dB (scratch copies of the sp_package bench on the schematic). The quiet bench integrated with gear, which damped a test tank of Q -300 at 2.44 GHz faster than it grew, and read only RFOUT, which the output tap couples 66 dB under X at 1 MHz. The decoupling units and the damping resistor are now drawn, the package benches take LS_GROUND to the board through 0.2 nH, the quiet bench runs the trapezoidal rule and reads X as well, and the extracted core gives a lowest K with the package of 1.21 at slow_hot.

Model noise figure read at 27 C at every corner
-----------------------------------------------

The first model decks set no temperature, so ngspice ran the model at 27 C at every corner while the source's dtemp was set for the corner. At slow_hot the source then made the noise of 232 K, and the model's NF read 1.94 dB against 2.47 dB for the transistors (`signoff sim signoff/lna.toml model --corner slow_hot` on the extracted core). The model decks now carry the corner's .temp, and tests/test_model_va.py compares the compiled model's NF with its equations at -40, 27 and 85 C.

Model noise fitted over the whole sweep
---------------------------------------

The first fit took e_n and i_n from 1.74 to 3.14 GHz, and the model's NF at 2.44 GHz lay 0.17 dB over that of the transistors (schematic, tt). The transistors' NF rises off the band faster than two white sources can follow. The noise is now fitted from 2.24 to 2.64 GHz, which gave 0.05 dB on the schematic at tt and at most 0.04 dB on the extracted core at the five corners.

Reference nodes below -0.3 V at a supply collapse
-------------------------------------------------

With VDD falling from its settled level to 0 V in 50 ns and EN tied to VDD through 1 kohm, the drain of the reference device mb reached -0.383 V at slow_cold, and its source and the common source of the pair about -0.34 V (`signoff sim signoff/lna.toml collapse --corner slow_cold` on the extracted core, -0.460 V on the schematic). Once VDD falls below about 0.8 V the reference switch opens, and nb, nr and ns float while the gates of the pair and of the cascode xcb are still falling, which couples them down. They stay there for hundreds of nanoseconds and recover when VDD returns. A MIM unit of 0.29 pF from nb to VSS now holds them. On the schematic at slow_cold, 0.38 pF on ns instead left -0.28 V, 0.15 pF on nb left -0.35 V and 0.29 pF on nb left -0.08 V. On the extracted core the lowest sg13_lv terminal over the collapse is now -0.095 V at slow_cold.

Low-gain step above 20 dB and S11 above -9 dB at the slow corners
-----------------------------------------------------------------

The rows gain_step and s11_low ask for a low-gain S21 12 to 20 dB below the high-gain S21 of the same corner and for S11 of at most -9 dB in low gain, and row s11_package_low asks the same S11 with the bond wires of the package rows. Six attempts are recorded here. The sixth, the one built, meets the step and both S11 rows at every corner.

The first bypass was a T of two series sg13_hv switches of 40 um with a shunt switch between them, from RFIN through a 2 pF block to D3. Scratch .sp runs of the schematic at tt, with the stack held off by EN low, gave a low-gain S21 of -4.6 to -5.4 dB, a step near 21 dB. The off capacitance of three switches loaded nodes that stand near 400 ohm. One series switch with its far side biased from X replaced it.

The second attempt fed the gate of that switch through an rhigh resistor, so that its capacitance floats at RF in low gain. A floating gate while off coupled RFIN to D3 through its two halves, raised the high-gain S21 by 0.5 dB and cut the lowest K from 86 to 4.7, so the gate is now held at VSS while the bypass is off. On the schematic at tt the step came to 19.95 dB with a 40 um switch and 0.29 pF to D3. On the extracted core the wires added 53 fF to RFIN, 36 fF to the switch's far side, 28 fF to its gate and 32 fF to D3, the low-gain match fell below the band, and the same sizes gave -4.5 dB of S21, -6.5 dB of S11 and a step of 20.6 dB (`signoff sim signoff/lna.toml sp_low --corner tt`).

The third attempt pulls VB1 to VSS in low gain, so that M1 carries no channel and the input network loads RFIN less, keeps the reference running, and sweeps the switch and the block on the extracted core. A 20 um switch and a 1.2 pF block gave a low-gain S21 of -4.0 dB, a step of 19.8 dB and S11 of -12.6 dB at tt, but S11 of -8.5 dB at slow_hot (a 12 um switch gave -8.9 dB with a step of 20.0 dB, a 30 um one -7.8 dB). A shunt MIM at the switch's far side made both worse. In the whole run on the extracted core this bypass, with its switch at the D3 end of a 140 um RFIN track, gave S11 of -6.69 dB at slow_cold and -6.75 dB at slow_hot, where the input through Lg reads 29 + j26 ohm at 2.44 GHz.

The fourth attempt aimed at a match of lower Q, the series resonance of Lg with a capacitance of 1/(w^2 Lg) on the way to RFOUT, with 50 ohm on both sides. It missed. In scratch copies of the sp_low deck on the extracted core of the third attempt, with the bypass devices taken out and 20 ohm in series with 0.461 pF put from RFIN to RFOUT, S11 was -1.43 dB and S21 -16.1 dB at tt (-1.50 and -13.1 dB at slow_cold, -1.44 and -15.9 dB at fast_hot). With D3 held at AC ground by 3 pF, so that the tank no longer loads RFOUT, and the series capacitor from 0.2 to 3 pF, S11 stayed between -1.2 and -1.5 dB at tt. The input network alone presents 3.9 - j137.8 ohm at RFIN in low gain at tt (3.6 - j129.8 at slow_cold, 4.6 - j146.0 at fast_hot, from a three-port .sp of the same netlist), so it already resonates the +j141 ohm of Lg, and it cannot be lifted off RFIN in low gain without a switch in the high-gain signal path. With that capacitance at RFIN, the bypass must present about 437 + j200 ohm at tt, 360 + j247 ohm at slow_hot and 501 + j122 ohm at fast_hot, an inductive load near 450 ohm. Only the output tank at D3 offers one, and no network of switches and capacitors into RFOUT, where the load and the tap stand near 16 ohm, can.

The fifth attempt keeps the landing at D3 and moves the switch beside the RFIN plate of Cin, with its gate feed at hand, so that RFIN runs 15 um instead of 140 um and the run to D3 hangs on the switch's far side. In high gain that run sits behind the open switch, and the extracted RFIN carries 37.4 fF of wiring against 53.2 fF before, beside the 11 fF that the off switch and its couplings add. The table gives the low-gain rows before and after on the extracted core (`signoff sim signoff/lna.toml sp_low --corner CORNER --samples 0` and the same for sp_package, whose low-gain sweep was run on both layouts).

.. list-table::
   :header-rows: 1

   * - corner
     - S11 in low gain, before and after (dB)
     - S11 in low gain with the package, before and after (dB)
     - low-gain S21, before and after (dB)
     - gain step, before and after (dB)
   * - tt
     - -9.50, -10.51
     - -9.92, -10.97
     - -4.33, -4.22
     - 19.51, 19.57
   * - slow_hot
     - -6.75, -7.39
     - -6.99, -7.64
     - -5.01, -4.87
     - 19.52, 19.53
   * - slow_cold
     - -6.69, -7.27
     - -6.97, -7.56
     - -4.60, -4.46
     - 18.61, 18.66
   * - fast_hot
     - -14.71, -16.92
     - -15.50, -17.96
     - -4.34, -4.28
     - 19.88, 19.95
   * - fast_cold
     - -15.35, -17.70
     - -16.17, -18.69
     - -3.99, -3.93
     - 19.14, 19.27

The capacitance on the low-gain node sets the limit. In scratch copies of the sp_low deck, with the bypass devices and their wires taken out of the extracted netlist and an ideal 1 ohm and 10 pF put from RFIN to D3, S11 is -12.1 dB at slow_cold, -18.1 dB at tt and -10.3 dB at fast_hot, so the input network and the tank alone leave the match centred on the band. In low gain, RFIN, the switch's far side and D3 form one node, and every femtofarad on it moves the match down. Taking 20 fF off RFIN or D3 in a scratch copy moved S11 at slow_cold by about 1.5 dB. The drawn switch brings its junctions and its floating gate, which carries 22.9 fF of wiring, and its far side carries 44.5 fF of wiring and the plate of Cbp along the 170 um to D3. A narrower switch gives little back. 10 um gave -7.79 dB at slow_cold with 0.5 to 0.6 dB less S21, and 30 um gave -6.75 dB. A 2 pF Cbp, or Cbp with its plates the other way round, changed S11 by at most 0.25 dB. Above about 1.2 pF the match depends little on Cbp, so it stays a DC block and does not follow l_g.

The loss sets a floor under the step. The same ideal bypass gives a low-gain S21 of -3.1 dB at tt, and -1.7 dB with Lout lossless, so Lout at Q 10, beside the 980 ohm into which the tap raises the load, takes 1.4 dB, and Lg and the input network take most of the rest. The drawn bypass gives -4.22 dB at tt, 1.1 dB under the ideal one, through the switch's resistance of about 80 ohm and the capacitance above. The step therefore stays within 20 dB only while the high-gain S21 stays under 15.8 dB at tt with the drawn bypass, and under 16.9 dB with the ideal one.

A trim at D3, a MIM that a switch grounds in high gain and releases in low gain, would leave the low-gain tank less capacitance than the high-gain one. In scratch copies of the sp_low deck on the extracted core with an ideal switch and Lout scaled to hold the high-gain resonance, 40, 60 and 80 fF gave S11 of -9.2, -10.5 and -12.1 dB at slow_cold and -17.2, -14.7 and -12.9 dB at fast_hot. Drawn with a switch of 20 um, the trim's S11 at slow_cold no longer moved with its size from 30 to 150 fF, since the switch's own capacitance in series with the trim stays in place in low gain, and a switch of 2 um put about 1 kohm in series with the trim in high gain. It is not built.

The sixth attempt, the one built, takes the match from the output tank. The L-match of Lg and the capacitance of the low-gain node raises 50 ohm to about 450 ohm, so the low-gain S11 falls only to about -12 dB at its centre while D3 stands near 300 ohm, and to -17 to -20 dB with D3 near 450 ohm. The budget now sets the drain load at 450 ohm with a loaded Q of 4, and tunes the output tank at 2.575 GHz, above the band. In low gain that tank is inductive in the band, which lifts the low-gain match from 2.24 GHz at slow_cold and 2.32 GHz at tt into the band, and in high gain it flattens the gain over the corners (see the entry "High gain below the figures of the core before the modes"). The bypass switch is 40 um, about 45 ohm, which gains about 0.3 dB of low-gain S21 for about 11 fF more at RFIN. In `signoff sim signoff/lna.toml sp_low` on the extracted core, S11 in low gain is -9.29 dB at slow_cold, -9.36 dB at slow_hot, -13.77 dB at tt, -11.89 dB at fast_hot and -11.06 dB at fast_cold, and the step 18.86 to 19.68 dB. The whole run gives the final figures.

D2 above 1.2 V at -20 dBm in high gain
--------------------------------------

With EN and GAIN high and -20 dBm at 2.44 GHz, the drain of M2 reached 1.249 V against the grounded bulk at fast_hot (`signoff sim signoff/lna.toml strong --corner fast_hot` on the extracted core). D2 sits at X, which stood at 0.89 V there, and swings by 0.36 V. The M5 source divider now takes 13 segments for r1 instead of 11, which puts X at 0.28 of VDD before the lift of M5, 0.82 V at tt and 0.75 V at slow_cold. The same run gives 1.172 V. M2 keeps a VDS of at least 0.4 V at slow_cold.

D2 above 1.2 V while a -10 dBm packet arrives in high gain
---------------------------------------------------------

With -10 dBm in high gain, D2 reaches 1.52 V against the bulk at fast_hot on the schematic, with the lower X of the entry above, and M3 sees 3.33 V from drain to source (`signoff sim signoff/lna.toml strong --corner fast_hot --schematic --at gain_level=1 --at tone_dbm=-10`). The row lv_terminals_ramp asks that a -10 dBm packet arriving on a 1 us ramp be brought within 1.2 V from 100 ns after the ramp starts. A clamp at D2 would have to sink about 1.3 mA at 1.2 V. An sg13_lv PMOS from D2 to X, its well on D2, only reaches its threshold near that level, so it would need a width whose capacitance retunes D2, and NMOS clamps to X lose 0.2 V of threshold to the body effect at a source near 0.8 V. The remaining way is a detector on D2 that forces low gain within 100 ns and holds it until GAIN is taken low. Lowering X, the first attempt, took the -20 dBm case within the rating and left this one over it. The detector is now built, and the entries below give its own failures.

Model input fit refused at the fast corners
-------------------------------------------

After the bypass switch was added at RFIN, the model bench stopped at fast_hot with "the input impedance is not a series R, L and C (r 47.7 ohm, reactance terms -4.835 and 147.4 ohm)", and at fast_cold with -2.836 and 146.4 ohm (`signoff sim signoff/lna.toml model --corner fast_hot --samples 0` and the same at fast_cold, extracted core). At the fast corners the reactance at RFIN now rises with frequency a little more slowly than that of a series C alone, so the linear fit gave l_in below 0. Where it does so, the fit now holds l_in at 0 and fits c_in alone, and s21_error_db is 0.04 dB at fast_hot and 0.03 dB at fast_cold in the same runs.

Low-gain bypass lost under an if in the model
---------------------------------------------

The first low-gain model put the bypass capacitor and the thermal noise under `if (gain == 0)` in model/lna.va. OpenVAF compiled it, but RFOUT stayed at 0 V in low gain, and the model bench at tt stopped with "a gain of zero has no value in dB" (`signoff sim signoff/lna.toml model --corner tt --samples 0`, extracted core). A scratch deck of the compiled model with the same capacitor outside the if gave the expected gain. The model now weighs each contribution by the mode instead, and tests/test_model_va.py checks the compiled model in low gain against the bypass network written out element by element.

Low-gain fit split frequency by frequency
-----------------------------------------

A first low-gain fit split the transistors' two-port into the input branch, the bypass and the tank at each frequency, with a search over c_b as in the high-gain output fit. On the tt run of the extracted core, in a scratch script, it gave a bypass with inductive reactance and a negative c_bypass, and an S21 up to 3.4 dB off the transistors in the band. The fit now takes every element at once by Levenberg-Marquardt from the drawn network, which gave s21_low_error_db of -0.26 dB at tt.

Low-gain input resistance driven to 0
-------------------------------------

At fast_hot the low-gain fit drove r_in to 7e-20 ohm, and the model's S11 in low gain read +2.98 dB, while at fast_cold it reached 0 and ngspice refused the card (`signoff sim signoff/lna.toml model --corner fast_hot --samples 0` and the same at fast_cold, extracted core). The off stack leaves RFIN nearly a pure capacitance there, and the model divides by r_in. r_in now stays 0.1 ohm above 0, which moves S21 by less than 0.01 dB, and s21_low_error_db is -0.34 dB at fast_hot and -0.36 dB at fast_cold.

Input swung by a tone while the amplifier is off
------------------------------------------------

With EN low and +6 dBm available at RFIN through 50 ohm and Lg, the highest sg13_lv pair reached 3.67 V and the lowest sg13_lv terminal -3.16 V at fast_hot (off_input bench on the schematic, `signoff sim signoff/lna.toml off_input --corner fast_hot --schematic`). With M1 off nothing damped the input, and Lg resonated with Cin, Cex and the gate of M1 at high Q. An sg13_hv NMOS of 100 um now holds G1 at VSS while EN is low. A hold of 80 um left the lowest terminal at -0.25 V at slow_hot in the same bench, too close to -0.3 V, so the hold has 100 um.

Input hold closing within 50 ns of EN falling
---------------------------------------------

The first gate stage of the hold had a pull-up of 0.5 um by 10 um. In a scratch rerun of the op deck at fast_hot on the schematic, its gate passed 0.67 V 50 ns after EN fell, and G1 was empty by then. M1 then turns off almost as soon as M3, and the margin that the G3 pull gives at EN falling is lost. The pull-up is now 80 um long, and in the same run the hold's gate stays under 0.37 V for 300 ns, so G1 falls through RB1 as it did before the hold.

S11 over -9 dB at slow_cold with the hold on G1
-----------------------------------------------

With the hold drawn and the earlier sizes, S11 reached -8.42 dB at slow_cold and -9.01 dB at slow_hot (sp bench on the extracted core). The hold's drain adds about 45 fF to G1, which the budget did not know. The budget now counts it in its estimate of the G1 wire load, and `make sizes` moved Lg from 10.1 to 9.52 nH and Ls from 1.48 to 1.81 nH. With the off-state loads of the bypass switch at RFIN and D3 counted as well, the budget of both modes set Lg to 9.22 nH and Ls to 1.98 nH. The smaller hold and the later changes of the entry "High gain below the figures of the core before the modes" brought them to the 9.41 nH and 1.85 nH of circuits/sizes.spice.

Whole run past its time on the extracted core
---------------------------------------------

A fresh-clone CI run of the gain modes took 105.8 minutes on 8 cores, where CI stops at 120 and the plan aims at 30, and the specification section alone spent about 530 CPU minutes. Three causes stood behind it. ngspice solved every transient with its default sparse solver, whose factorisation took as long as the device evaluation of the extracted core's 170 MOS fingers (`rusage all` on a scratch rerun of the p1db deck at tt, 1601 equations). The benches with long records (op, enable, collapse, tran, off_input) limited every step to 1 or 2 ns, and op and enable held their tones for 50 and 100 ns. The quiet bench spent a third of its 3 us at 20 ps steps on the supply ramp and the bias settling before the kick. The transient benches now set `.option klu`, which cut the p1db deck at tt from 421 to 138 s with the same figure, and the other benches let the truncation error control take steps of up to 20 ns between edges. The op tones last 20 ns and the enable tone 30 ns. The quiet bench starts from the operating point, checks that the supply current is steady and above 0.5 mA before the step, and kicks at 50 ns. On the extracted core at tt the op bench went from 373 to 52 CPU seconds, enable from 286 to 42, quiet from 705 to 196 and strong from 588 to 208, with every figure within its printed noise (`signoff sim signoff/lna.toml BENCH --corner tt --samples 0` before and after). Gear at 8 ps instead of 4 ps in the p1db bench moved the compression point by 0.11 dB, so the p1db benches now integrate with trapezoidal steps of 10 ps, which add no damping and read -16.82 dBm against -16.84 dBm at tt, in 40% of the time. The transistor tone deck of the model bench takes KLU as well.

Schmitt-trigger inner nodes past the rails at fast EN and GAIN edges
--------------------------------------------------------------------

With 1 ns edges on EN and GAIN through their 1 kohm resistors at fast_hot, the inner nodes of both Schmitt triggers left the rails for about a nanosecond, and their feedback devices saw more than the 3.3 V that the kit's process specification allows between gate, drain and source. A scratch deck on the extracted core took GAIN and EN down and up in both gain modes and read the widest pair of every sg13_hv device of the logic (`signoff sim` at fast_hot). The NMOS feedback device of the GAIN trigger reached 3.45 V from drain to source and that of the EN trigger 3.41 V, and the PMOS feedback devices 3.39 and 3.37 V, with the NMOS inner nodes at -0.82 V and the PMOS ones 0.77 V above VDD. Only the trigger's own gates loaded each pin, so a pin edge reached the long input devices at full speed, and the charge that they pass as they turn off went into inner nodes that only the weak feedback devices hold.

Each trigger now takes its pin through an RC of 65 kohm of rhigh and 97 fF of MIM to VSS, about 6 ns, inside the trigger's own subcircuit, so that the EN and GAIN instances both have it. The extracted wiring adds about 70 fF to the filtered node. In the same deck no device of the triggers sees more than 2.80 V and no sg13_hv device of the control block more than 2.88 V, and the inner nodes stay between -0.16 V and 0.14 V above VDD. A transient sweep of the trigger alone on the schematic, over tt, ss, ff, sf and fs at -40, 27 and 85 C and 2.375 and 2.625 V, puts its thresholds at 0.45 to 0.57 of VDD, the same within 0.001 of VDD as without the RC. The RC delays the restart after an EN rise by 11 ns in the op bench at tt on the schematic, and by 25 ns on the extracted core, 718 ns against 693 ns before, where the wiring of the filtered node lengthens it.

Low-gain gate signal pushed past the rails by its neighbour track
-----------------------------------------------------------------

The same deck put 3.12 V across the lowb inverter of the bypass gates, whose output reached 0.50 V below VSS and 0.39 V above VDD (extracted core, fast_hot). The lowb track ran beside the low track along the channel to the bypass, with 51 fF between the two against 26 fF from lowb to VSS, so the small lowb inverter could not hold its output while low swung the other way. The lowb track now lies between the inner node of the GAIN trigger and gainbuf, which moves with lowb. The coupling to low fell to 2.6 fF, and the inverter sees at most 2.69 V in the same deck.

Start-up pull-down past its rating at an EN fall
------------------------------------------------

Once the rows read every sg13_hv device from the probe list, row hv_terminals_enable failed at fast_cold with 3.37 V, and 3.38 V in low gain (whole run on the extracted core). The long pull-down of the start-up sense node t was two devices of 10 um in series, whose middle node floated once ens fell and both turned off. The falling gates coupled it to -0.82 V, while t rose to VDD, so the upper device saw 3.37 V from drain to source and the middle node's junction was forward-biased. The pull-down is now one device of 20 um, which leaves no floating node, and the widest sg13_hv pair of the op bench at fast_cold falls to 2.90 V (xgsw) in a scratch rerun of its deck.

High gain slow to return after a GAIN rise at slow_cold
-------------------------------------------------------

In the same whole run, the gain_edges bench at slow_cold gave no figure, since the tone amplitude 1 us after the GAIN rise still moved 0.061 dB between the halves of its 30 ns window, against 0.05 dB. G3 recharges through RB3 once the low-gain pull lets it go, and with 800 kohm its time constant is about 0.9 us at slow_cold, so the gain was about 0.49 dB short of high gain 1 us after the rise, against the row's 0.5 dB. The run before the trigger's RC read 0.38 dB with a drift of 0.046 dB, and a scratch rerun of the deck with the RC shorted read the same, so the 6 ns of the RC and the extracted wiring of the control block took the last of the margin. RB3 is now nine segments, about 510 kohm, still more than three times the time constant of the G1 feed. In a scratch rerun of the slow_cold deck with RB3 scaled to nine fourteenths, the drift fell to 0.021 dB and the gain rose 0.29 dB, and the op deck at fast_hot and slow_cold read the same highest X, 0.906 and 0.748 V, as before, so M3 still turns on after the lower stack at an EN rise.

S21 under mismatch below 13 dB at slow_hot
------------------------------------------

After the start-up and G3 feed changes, row s21_mc failed in the whole run with 12.81 dB at slow_hot, seed 10, where the 20 seeds spread from 12.81 to 15.41 dB. Every change of the netlist hands the seeds' draws to other devices, and this one found a stack current 17% under nominal (1.56 against 1.86 mA from VDD in an operating point of the same deck). The constant-gm pair of 2 um by 0.3 um carries an offset over the 93 mV that Rref drops, about 5% of current for each sigma, the largest share of the spread. Scaling the pair alone in scratch reruns of the extracted deck showed the trade. At 4 um by 0.6 um the spread halved, but the longer channel takes less current when cold and S21 fell to 13.29 dB at slow_cold. At 3 um by 0.45 um, with Rref shortened from 12.14 to 11.4 um to restore the current, seed 10 rose to 13.74 dB while slow_cold stayed at 14.00 dB. The pair became 3 um by 0.45 um with K of 4 and Rref about 3.0 kohm, and K became 8 later, as the entry "Detector tripped by a held -25 dBm tone under mismatch" records. `signoff sim signoff/lna.toml sp --corner slow_hot` on the redrawn core gives s21_mc from 14.07 to 14.98 dB over the 20 seeds, and S21 14.51 dB at slow_hot, and the gain edge at slow_cold reads 0.20 dB. DC power at tt rises about 3% and the widest sg13_lv pair at -20 dBm in high gain at fast_hot from 1.153 to 1.170 V.

Planted fault builds deleting each other's PCell files
------------------------------------------------------

In one fresh-clone run the planted fault startup_ramp_only gave no catch, since its `make gds` stopped with "No such file or directory" on via_stack_code_pre.py in the temporary folder while off_hold_polarity built its own copy at the same time. The kit's PCell library writes each preprocessed module to a fixed name in the temporary folder and deletes it after loading, so two builds at once delete each other's files. layout/lna_core.py now gives the library a temporary folder of its own for each build, and four builds started together all finished and drew the same layout.

High gain below the figures of the core before the modes
--------------------------------------------------------

The signed-off core before the modes gave S21 of 16.06 dB and NF of 2.07 dB at tt (extracted). With the bypass and the input hold, the whole run at the last landing gave 15.18 and 2.49 dB at tt, S21 of 14.00 dB at slow_cold and NF of 3.00 dB at slow_hot. Deleting elements from the extracted netlist of that run at tt, with nothing tuned again (sp and noise decks rerun by hand), moved S21 and NF as follows.

.. list-table::
   :header-rows: 1

   * - deleted
     - S21 (dB)
     - NF (dB)
   * - nothing
     - 15.18
     - 2.49
   * - the 20 fingers of the input hold
     - 15.29
     - 2.36
   * - the bypass switch
     - 15.23
     - 2.44
   * - the wire capacitance of RFIN, about 46 fF to nodes held at RF ground
     - 14.86
     - 2.35
   * - the wire capacitance of G1, about 48 fF to nodes held at RF ground
     - 15.46
     - 2.29
   * - the wire capacitance of D3
     - 15.31
     - 2.48

Every capacitance at G1 or RFIN costs both figures once the input is matched again, since with Lg it raises the source resistance that M1 sees and so needs a larger Ls. In the noise budget at tt, the hold's 45 fF at G1 costs 0.75 dB of S21 and 0.21 dB of NF, and the switch's 37 fF at RFIN and D3 another 0.35 and 0.08 dB. The extracted netlist with the hold deleted and the input matched again (Lg 9.76 nH, Ls 1.63 nH) read NF of 2.18 dB at tt and 2.69 dB at slow_hot. The hold's on-resistance and drain capacitance come together. In a scratch deck at slow_hot, 100 um of sg13_hv_nmos give 23 ohm and 42 fF, and 60 um of sg13_lv_nmos, with the 0.7 V gate that its rating would allow, 45 ohm and 35 fF. A weaker hold to VSS lets G1 below -0.3 V with +6 dBm at RFIN, where row off_input_lv_junctions read -0.25 V at slow_hot.

Three attempts came first, each on the extracted core through `signoff sim`.

1. The budget took the M3 gain at -25 dBm in place of -24 dBm, since the core compressed at -17.8 dBm at worst, and C1 at five times the M3 gate so that the divider ratio could rise from 0.70 to 0.79. S21 rose to 16.66 dB at tt and 15.26 dB at slow_cold, and NF fell to 2.38 dB at tt and 2.91 dB at slow_hot.
2. RB1 of about 60 kohm in place of 30 kohm moved NF by 0.02 dB at tt and 0.04 dB at slow_hot. G1 charges through RB1 from VSS at an EN rise, and the start-up and restart at slow_cold took 2085 and 2200 ns against 2000 ns.
3. A current gain of 3.25 in place of 3 (Cex 210 fF, Lg 9.82 nH, Ls 1.92 nH) gave NF of 2.33 dB at tt and 2.83 dB at slow_hot, but S21 at slow_cold fell to 15.01 dB, the widest sg13_lv pair at -20 dBm in high gain reached 1.199 V at fast_hot, and S11 with Lg at 1.05 of nominal -9.46 dB at slow_cold.

A fourth attempt took back half of the hold and met both NF rows, but not the gain step. The hold returns G1 to VB1 rather than to VSS, and while EN is low a PMOS of 0.5 um by 20 um feeds about 1 uA into M4 and its clamp, which hold VB1 near 0.33 V with its 4 pF MIM as the RF ground. The pull of VB1 to VSS acts in low gain only. G1 can then swing 0.6 V either way, and a hold of 50 um, half the old one, keeps the off_input rows at 1.024 V and -0.241 V at slow_hot. That took about 20 fF off G1, and with the input matched again (Lg 9.46 nH, Ls 1.80 nH) NF fell by 0.11 dB at tt and slow_hot. The higher S21 lifted the widest sg13_lv pair at -20 dBm in high gain to 1.191 V at fast_hot, at the drain of M2, so X stands one divider segment lower, about 40 mV, which brought it to 1.159 V with the same NF and S21. With the divider ratio into M3 at 0.84 (the M3 gain at -25.5 dBm, C1 at six times the M3 gate) and RB1 at about 42 kohm, NF read 2.19 dB at tt and 2.68 dB at slow_hot, and S21 17.72 dB at tt and 16.37 to 18.25 dB over the corners (`signoff sim` on the extracted core). The low-gain bypass then gave a step of 20.7 to 22.6 dB, against 20 dB.

The step ties the high gain to the low gain. The low-gain S21 stays near -3.7 dB, most of it lost in Lout at Q 10 (see the entry "Low-gain step above 20 dB and S11 above -9 dB at the slow corners"), so high gain may not pass about 16.3 dB at any corner, while rows s21_high and s21_high_tt ask at least 15.0 dB at every corner and 15.8 dB at tt. The high gain spread 1.9 to 2.2 dB from slow_cold to fast_hot, since the constant-gm reference draws half again the current at fast_hot. An output tank resonant above the band narrows that spread, because the slow corners, whose larger capacitance lowers the resonance and whose gain is lowest, then sit nearer its peak. With the tank at 2.58 to 2.64 GHz the spread fell to 0.5 to 0.8 dB. Lowering the gain after M3, by the tap or the tank, costs no NF, but the low-gain match runs through the same tank and needs about 450 ohm at D3. A switched resistor at D3 that lowers the load in high gain only cost 0.05 dB of NF and moved the low-gain match below the band, and a switched trim capacitor at D3 cost high-gain S21 through the resistance of its switch, while the switch's own capacitance left most of the trim in place in low gain. Neither is built.

So the gain after M3 came down with the M3 gain itself. The whole run at a divider ratio of 0.84 showed the stack compressing under the -20 dBm tone of the GAIN edges at slow_cold, where the P1dB is about -20 dBm, so that the high-gain tone drifted 0.055 to 0.081 dB within its 30 ns window, and RB1 at 42 kohm left the gain after a GAIN rise unsettled within 1 us. The design as built keeps the hold to VB1 and the lower X, returns RB1 to 30 kohm, sets the M3 gain for -25.05 dBm with C1 at five times the M3 gate (divider ratio 0.80), tunes the output tank at 2.575 GHz for 450 ohm at a loaded Q of 4, and widens the bypass switch to 40 um. In `signoff sim` on the extracted core, S21 is 15.88 dB at tt and 15.14 to 15.74 dB over the corners, the step 18.86 to 19.68 dB, and NF 2.30 dB at tt and 2.80 dB at slow_hot. Rows nf_high_tt and nf_high stand in signoff/pending with those figures. The whole run gives the final figures of every row.

Input hold closing microseconds after an EN fall
------------------------------------------------

A review deck on the extracted core at slow_hot let EN fall in high gain and sent +6 dBm at 2.44 GHz 1 us later. M1 saw 2.22 V from drain to gate and G1 fell to -0.886 V, since the hold's gate had risen only to 0.79 V, and with the tone 500 ns after the fall the pair reached 2.96 V. The one pull-up of 0.5 um by 80 um charged the hold's gate with a fraction of a microampere, and more slowly still once the hold's channel formed. In low gain with -10 dBm present, the bypass opened within a few ns of the EN fall, hundreds of ns before the hold closed, and at an EN rise the hold opened before the bypass closed, so G1 swung undamped to -0.389 and -0.331 V at fast_hot. The gate stage now takes stop, the signal that pulls G3, through a ramp of rppd and MIM into a Schmitt trigger, so that the hold closes within a few ns at a delay set by the ramp. In low gain the ramp already stands at VDD, and the hold closes as soon as EN has fallen. The hold's NOR takes EN about 20 ns late at its rise, and the low-gain gate keeps the bypass closed while the hold is open and EN low, so at either edge the input is never left undamped. The off_edges bench gives the figures at the five corners, and the datasheet allows +6 dBm from 500 ns after the EN fall.

Hold delay spread over the corners with an rhigh ramp
-----------------------------------------------------

The first ramp was six segments of rhigh, about 390 kohm, into 0.92 pF. In scratch decks of the extracted core with the stage added by hand, the hold closed 262 ns after the G3 pull at fast_hot and 625 ns after it at slow_cold, a spread of 2.4 times. The kit's rhigh spans 1020 to 1700 ohm a square over its corners and falls by 2300 ppm/K, while the corners pair slow transistors with high resistance. The ramp is now 150 kohm of rppd, which spans 234 to 286 ohm a square and moves by 170 ppm/K, into the MIM, whose spread of 0.9 to 1.1 follows the same corners. The delay spreads about 1.6 times, 228 to 366 ns after the G3 pull over the five corners.

Hold trigger slowed by the wires of its output
----------------------------------------------

With the ramp drawn, the hold closed 517 ns after the EN fall at slow_hot, about 90 ns later than in the scratch decks (off_edges bench on the extracted core). The trigger's output ran 250 um from its devices in the PMOS row to those in the NMOS row and to the gate stage, and carried about 60 fF, 20 fF of it to the release track beside it. The feedback of the trigger is weak, and with the ramp rising by only about 3 mV a ns at its threshold the output took about 100 ns to fall. A scratch rerun of that deck with the output's wiring removed and two inverters after the trigger closed the hold 440 ns after the fall. The trigger now stands at the inner ends of the PMOS and NMOS lists, either side of its input filter and the ramp, with two small inverters beside it, so that its output stays short. The ramp's MIM was then trimmed from 1.8 to 1.35 pF, and the hold closes 422 ns after the fall at slow_hot and 228 ns after the G3 pull at fast_cold.

Detector threshold too near -20 dBm
-----------------------------------

The first divider of the detector put level about 0.104 V above the rest value of peak, and on the schematic a -20 dBm tone in high gain did not trip it at every corner, while the ramp row needs the trip to come near -20 dBm so that D2 stays within 1.2 V. The step resistor between the two taps is now 6 um of rhigh, which sets the step near 0.08 V, and -25 dBm leaves peak 20 to 43 mV under level on the schematic while -20 dBm trips at every corner.

Detector latch set by the operating point
-----------------------------------------

Both states of the latch solve the DC equations. Gmin stepping landed the latch set at some corners, and on the schematic in 7 of 40 mismatch samples of the sp bench and 3 of 20 of detector_mc at slow_cold, so that those runs began in low gain with no tone. A nodeset of the latch nodes, skipping the first Newton iteration and source stepping alone did not help on the extracted core: the nodeset is dropped once the first iteration fails, and source stepping fails at slow_cold and tt, after which ngspice's transient fallback landed it set as well. Two pulls of 100 kohm of rhigh now hold strong to VSS and strongb to VDD, so that a source-stepped supply finds the latch clear, and the operating point of every bench is found by source stepping or, where that fails, by a transient of 3 us from a 100 ns supply ramp, which is a power-up and so clears the latch as the entry below describes.

Detector latch set at power-up and at each EN rise
--------------------------------------------------

On the extracted core at slow_cold, a 100 ns supply ramp with EN high left peak at 0.856 V and level at 0.551 V at its end, since the start of the stack steps D2 and the coupling MIM carries the step to the follower's gate. Cmp stayed high until about 450 ns and set the latch, which held low gain until the next GAIN pulse. While EN is low the detector's sinks are off and peak stays where it was, 0.855 V against 0.508 V for level, so an EN rise set the latch too. Settle now holds cmp low while EN is low and after power-up and each EN rise, and clears the latch once EN is high, until 500 kohm of rhigh have let its 1 pF MIM fall. On the schematic settle lets go 448 ns (fast_hot) to 1116 ns (slow_cold) after an EN rise and 487 to 1144 ns after power-up, while peak stays above level for 14 to 83 ns, and neither cmp nor the latch rises. A packet that arrives within that time after an EN rise finds the detector blind, as the datasheet says.

Tone gain read low under gear integration
-----------------------------------------

The detector bench read the tone gain at -25 dBm 0.505 dB under the small-signal S21 at slow_hot, against 0.5 dB, and the gain 1 us after the GAIN pulse 0.404 dB under it (`signoff sim signoff/lna.toml detector --corner slow_hot --samples 0`, extracted core). Gear integration damps the tanks at the steps of about 12 ps that the tone takes. Under trapezoidal integration, which adds no damping of its own, the same run read 0.305 and 0.171 dB in 384 s in place of 646 s. The detector, ramp and gain_edges benches now run with it.

Detector trip late on the ramp at fast_hot
------------------------------------------

With the detector built, the whole run gave 1.242 V on the ramp row at fast_hot, where the pairs pass 1.2 V near -18.8 dBm and the latch set at -17.6 dBm (`signoff run signoff/lna.toml`, extracted core). The -25 dBm tone left peak 23 to 40 mV under level, least at slow_cold and most at fast_hot, and 15 to 35 mV at slow_cold under mismatch, so a lower threshold would have cost the margin where it is smallest. The delay came from the comparator. On a slow rise the input of the pair grows by a fraction of a mV a ns, and with 6 uA of tail the pair's current took of the order of 80 ns to move cmp across its wiring, about 2 dB of the ramp. The tail is now 24 uA, and the same row read 1.181 V with the trip at -19.5 dBm at fast_hot (`signoff sim signoff/lna.toml ramp --corner fast_hot --samples 0`).

Terminal below -0.3 V at an EN fall with the detector tripped
-------------------------------------------------------------

The hold first cleared the latch while EN was low. At an EN fall with the detector tripped by -10 dBm, the ramp stood at VDD as in low gain, so the hold closed at once and cleared the latch, and the mode gates then left low gain with EN low and the tone still at RFIN. The lowest sg13_lv terminal reached -0.304 V at fast_cold in the whole run, where an EN fall in low gain gave -0.135 V. The latch now keeps its state while EN is low, so an EN fall while it is set is a fall in low gain, and settle clears it after the next EN rise. Its 100 kohm pulls open while EN is low, so that a latch set then draws no current.

Off current over 10 uA with the settle rhigh to VSS
---------------------------------------------------

Settle's 500 kohm first ran to VSS, and while EN was low its PMOS held settle at VDD, so the rhigh drew about 5 uA. The whole run read 10.32 uA at fast_hot with EN at 0.3 VDD against 10 uA, and in low gain the op bench refused its own record, since the running current was no longer 100 times the off current. The rhigh now ends on ENB, which stands at VDD while EN is low, so it draws nothing then and still lets settle fall after an EN rise.

High-gain S21 under 15 dB at slow_cold with the detector at D2
--------------------------------------------------------------

The detector's 50 fF coupling MIM, in series with the follower's gate and wiring, hangs on D2, which L1 tunes. With L1 sized without it, S21 fell from 15.14 to 14.89 dB at slow_cold and from 15.88 to 15.82 dB at tt in the whole run. The noise budget now counts the detector as a load of 30 fF at D2, which takes L1 from 16.9 to 15.1 nH, and the sp bench read 15.04 dB at slow_cold and 15.90 dB at tt (`signoff sim signoff/lna.toml sp --corner CORNER --samples 0`). A load of 20 fF gave 15.00 and 15.89 dB. The entry below moved the input match, and the whole run of the design as built gives 15.04 dB at slow_cold and 15.84 dB at tt, 0.10 and 0.04 dB under the core before the detector, with NF 0.03 dB over it at tt and slow_hot. The detector and its divider also draw about 75 uW, which raises the DC power at tt from 4.69 to 4.77 mW.

Low-gain S11 over -9 dB at slow_cold with the detector drawn
------------------------------------------------------------

The whole runs with the detector drawn gave a low-gain S11 of -8.82 dB at slow_cold against -9 dB, and -8.99 dB with the package, against -9.29 and -9.36 dB before. The extracted wiring of the drawn core had grown by about 1 fF at RFIN, 3 fF at G1, 3 fF at D3 and 2 fF at the switch's far side, on the one low-gain node whose every femtofarad moves the match down (see the entry "Low-gain step above 20 dB and S11 above -9 dB at the slow corners"). The noise budget now takes the wire loads at RFIN and D3 as 31 and 28 fF in place of 30 and 25 fF, which trims Ca, Cb, Lg and Ls, and the whole run gives -9.06 dB at slow_cold, and -9.19 dB with the package. Counting 3 fF more at G1 as well gave -9.13 dB but took high-gain S21 at tt to 15.805 dB, against the row's 15.8 dB.

Hold opening later at the slow corners
--------------------------------------

In the whole run with the detector drawn, the hold opened about 115 ns after an EN rise in low gain at slow_cold, against 104 ns before, and the -10 dBm burst of the off_edges bench, which then had 8 ns to spare, ended before the hold had settled. The bench refused its record at slow_cold and slow_hot. The burst now runs 40 ns longer.

Whole run over 200 CPU minutes with the detector
------------------------------------------------

The first whole run with the detector took 38.8 minutes on 8 cores and 238 CPU minutes (`signoff run signoff/lna.toml`, time(1)), against 30 minutes and 200 CPU minutes, where the fresh clone before the detector had taken 22.8 minutes and 142. The detector's own runs came to about 75 CPU minutes: the ramp bench now runs at all five corners, and the detector bench, the 21 runs of detector_mc and the third run of off_edges are new. The operating point by a transient power-up, which source stepping hands over to in most benches, took the small-signal benches and the model bench from 5.9 to 29.4 minutes. Trapezoidal integration in the ramp, detector and gain_edges benches, in place of gear, cut those runs by about 40% with their figures within a few hundredths of a dB and a few mV (see the entry "Tone gain read low under gear integration"), a power-up of 2 us in 20 ns steps in place of 3 us in 10 ns steps changed the operating points little, and the detector bench lost a burst of -30 dBm that no figure read. The fresh clone of the design as built ran `bash .ci/run` green in 34.7 minutes and 216 CPU minutes, which misses both aims. The remaining cost is that of the rows themselves at every corner, and of the transient operating point, which no other solver gives with the latch clear. On a machine of 2 cores the run would take about 110 minutes, near the 120 at which CI stops, which was not measured.

Detector latch set at power-up on a slow supply ramp
----------------------------------------------------

With EN and GAIN tied to VDD through 1 kohm, a supply ramp slower than the 100 ns of the benches could bring the amplifier up latched in low gain. The powerup bench ramps the supply from 0 V over 2 us and over 200 us and reads a -30 dBm tone 5 us after the ramp. On the design before the fix it read -3.91 dB at fast_hot on the 2 us ramp against 13 dB, and 23 of its 40 mismatch runs at fast_hot came up in low gain, every seed on the 2 us ramp and 3 of 20 on the 200 us ramp (`signoff sim signoff/lna.toml powerup`, extracted core). Settle was lifted after power-up only by its MIM from VDD, in proportion to the ramp rate. On a 2 us ramp it stood near 0.6 V when the comparator began to move near 1 V of VDD, too low for the clear devices, and on a 200 us ramp it had long fallen, so that the state of the followers at low supply decided the latch.

A start detector now holds settle at VDD until the reference is in regulation, which an NMOS on vp finds at 1.68 to 1.84 V of VDD over the corners on the schematic. Its first pull-ups were PMOS devices, from vp and then from VSS or ENB with a keeper, and on the schematic they left starting at 0.2 to 0.4 V between 0.5 and 0.9 V of VDD, where they are in weak inversion (sf process with typical passives at 2.375 V and 85 C, and fast_hot). With an NMOS on vc in series with the one on vp, vp still at VDD as the reference started pulled starting low for about 50 ns at fast_hot, and cmp rose to 0.77 V and the latch to 0.5 V before the clear took hold. The pull-up is now 1 Mohm of rhigh, and the series NMOS takes a copy of the reference current, which flows only once vp has fallen. In the whole run of the design as built the powerup rows read 14.88 to 15.84 dB over the corners and both ramps, and 15.15 to 16.44 dB over the 40 mismatch runs (`signoff run signoff/lna.toml` in a fresh clone, extracted core). The start detector draws about 3 uA, which raises the DC power at tt from 4.77 to 4.78 mW, and the other figures of high gain are those of the design before it.

Hold settling after the low-gain burst with the start detector in the control block
-----------------------------------------------------------------------------------

The first drawing of the start detector put its 1 Mohm pull-up in the control block's resistor row and its devices among those of the control block, which lengthened every net between the control block's PMOS and NMOS by about 35 um. After an EN fall in low gain at slow_hot the hold then settled 77 ns after the fall, where the off_edges bench needs it settled 10 ns before its -10 dBm burst ends, 84.5 ns after the fall, and the whole run refused that record (`signoff run signoff/lna.toml`, extracted core). The start detector now stands at the left end of the row, where its nets share track levels with those of the control block, and the hold settles 73.5 ns after the fall at slow_hot, as it did before the start detector was drawn (`signoff sim signoff/lna.toml off_edges --corner slow_hot --samples 0`).

Whole run over 400 CPU minutes with the start detector
------------------------------------------------------

The fresh clone of the design with the start detector ran `bash .ci/run` green in 75.6 minutes and 454 CPU minutes on 8 cores, against 34.7 minutes and 216 CPU minutes for the design before it, and the specification section took 3432 s against 1590 s. For the first 12 minutes of that run `make plots` took two of the cores. The powerup bench adds 16.4 CPU minutes over its 50 runs. The transient benches took 1.7 to 2.2 times their summed time of the last landing, and the small-signal benches, whose operating point is mostly found as a transient power-up, 2 to 8 times. In scratch runs made on the extracted core at tt while the faults of that run went on, the operating point of the sp bench took 43.8 s with the start detector and 31.7 s on the design before it, and the whole sp run 56 and 39 s, so the start detector makes the transient power-up about 40% slower, which was not traced further. The sp run of the design before it took 39 s there, where the summed times of the last landing give about 8 s a run, so the machine's speed or the solver's path to the operating point also differed between the two runs. The cost is left open in the pending list.

Detector tripped by a held -25 dBm tone under mismatch
------------------------------------------------------

A -25 dBm tone held for 500 ns at slow_cold can trip the detector under mismatch. On the schematic, one of the 20 seeds of the draw of `--seed 2` trips 273 ns after the tone starts, with peak 8.9 mV under level 40 to 60 ns into it (`signoff sim signoff/lna.toml detector_mc --corner slow_cold --schematic --seed 2`). The detector_mc bench held the tone for 60 ns, and a comparator left with a few mV of overdrive takes hundreds of ns to move cmp, so such a sample read a positive margin and no trip. The bench now holds the tone for 500 ns, and each of its 21 runs takes about 3.4 minutes in place of 49 s (the whole runs of `bash .ci/run` before and after). On the project's 20 fixed seeds the design holds it without a trip, peak 9.6 to 33.8 mV under level at its end (`signoff sim signoff/lna.toml detector_mc --corner slow_cold`, extracted core).

The comparator decides on level less peak plus its own offset. Scratch runs of the schematic at slow_cold over 40 seeds, each an operating point and then a current ramped slowly into peak until the latch set, gave level less peak at the trip a sigma of 7.4 mV and the idle level less peak one of 4.6 mV, so that the distance between them spread with a sigma of 8.3 mV. The comparator's mirror of 2 um2 a side carries most of its offset, since its gm is near that of the pair at slow_cold.

A first attempt made the mirror 3u/6u a side, the pair 8u/2u, the follower sinks and their bias diode 4u/4u and xrd 1 um wide, and kept the followers at 4 um2, since a larger gate takes a share of the D2 swing from the coupling MIM. The same scratch runs gave sigmas of 2.7, 3.9 and 4.9 mV. The larger pair brought the comparator's trip about 4 mV closer to level. xrd at 13.83 um gave that back at slow_cold, but the threshold on the 1 us ramp at fast_hot came 0.4 dB later, at -19.0 dBm, and the widest sg13_lv pair on the ramp reached 1.201 V against 1.2 (`signoff sim signoff/lna.toml ramp --corner fast_hot`, extracted core). With xrd at 12.9 um the ramp read -19.30 dBm and 1.1905 V at fast_hot and -19.48 dBm at slow_cold, the 20 fixed seeds held the 500 ns tone with peak 9.8 to 27.9 mV under level, the draw of `--seed 2` held it on the schematic, and the detector, strong and collapse benches read as before at the five corners, as did the noise bench at tt and slow_hot with xrd at 13.83 um. The whole run of that design in a fresh clone (`bash .ci/run`) then failed row s21_high_mc with 14.33 dB at slow_hot, seed 3, two of its 20 seeds under 14.5 dB, where the design before it reads 14.65 dB at worst. Every other row of that run's specification section held, the two pending NF rows apart, and the run was stopped during its planted faults, five of six of which had passed. The extraction lists the devices in another order once the layout changes, so every seed's draw falls on other devices, and the new draw finds the spread of the stack current that the entry "S21 under mismatch below 13 dB at slow_hot" traces to the constant-gm pair. The attempt was left out, and the detector's matching waits on a smaller spread of the high-gain S21 under mismatch.

The second attempt keeps those detector sizes, xrd at 12.9 um, and makes the constant-gm pair's K 8 in place of 4, with xmb of eight 3 um fingers and Rref 15.56 um long, which holds the stack current at tt. Scratch runs of the schematic at slow_hot, each an operating point and S21 at 2.44 GHz, over 40 seeds gave the stack current a sigma of 5.3% against 6.4% and S21 one of 0.31 dB against 0.37 dB. The same runs with the kit's mismatch switched off (mm_ok) in all but a few devices put about 0.23 dB of the 0.37 dB in the pair, 0.17 dB in M4 against M1 and 0.09 dB in the PMOS mirror. A pair 0.6 um long at K of 8 narrowed it to 0.28 dB but took less current when cold, and S21 fell 0.08 dB at slow_cold, where row s21_high holds a few hundredths of a dB. At K of 16 the operating point at slow_hot settled with the reference at zero current. On the extracted core, `signoff sim signoff/lna.toml sp --corner slow_hot --seed N` over the draws of seeds 1, 2 and 3 gave 60 values with a sigma of 0.36 dB and a least of 14.68 dB, where the core before gave 0.43 dB and 14.65 dB over the draws of seeds 2 and 3 and the fixed seeds. In `signoff sim` runs of the sp, ramp and detector_mc benches at the corners that their rows name, on the extracted core, the fixed seeds of row s21_high_mc read 14.67 to 16.12 dB, the 1 us ramp -19.27 dBm and 1.189 V at fast_hot and -19.49 dBm at slow_cold, and detector_mc holds the 500 ns tone with peak 8.3 to 28.9 mV under level. On the schematic the draw of `--seed 2` holds it with 6.1 to 24.9 mV. The whole run of this design in a fresh clone (`bash .ci/run`) met every row of the specification section but the two pending NF rows, which read 2.33 dB at tt and 2.84 dB at slow_hot against 2.33 and 2.83 dB before. There high-gain S21 reads 15.04 to 15.83 dB over the corners against 15.04 to 15.84 dB, and DC power at tt 4.77 mW against 4.78 mW.
