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

Input swung by a tone while the amplifier is off
------------------------------------------------

With EN low and +6 dBm available at RFIN through 50 ohm and Lg, the highest sg13_lv pair reached 3.67 V and the lowest sg13_lv terminal -3.16 V at fast_hot (off_input bench on the schematic, `signoff sim signoff/lna.toml off_input --corner fast_hot --schematic`). With M1 off nothing damped the input, and Lg resonated with Cin, Cex and the gate of M1 at high Q. An sg13_hv NMOS of 100 um now holds G1 at VSS while EN is low. A hold of 80 um left the lowest terminal at -0.25 V at slow_hot in the same bench, too close to -0.3 V, so the hold has 100 um.

Input hold closing within 50 ns of EN falling
---------------------------------------------

The first gate stage of the hold had a pull-up of 0.5 um by 10 um. In a scratch rerun of the op deck at fast_hot on the schematic, its gate passed 0.67 V 50 ns after EN fell, and G1 was empty by then. M1 then turns off almost as soon as M3, and the margin that the G3 pull gives at EN falling is lost. The pull-up is now 80 um long, and in the same run the hold's gate stays under 0.37 V for 300 ns, so G1 falls through RB1 as it did before the hold.

S11 over -9 dB at slow_cold with the hold on G1
-----------------------------------------------

With the hold drawn and the earlier sizes, S11 reached -8.42 dB at slow_cold and -9.01 dB at slow_hot (sp bench on the extracted core). The hold's drain adds about 45 fF to G1, which the budget did not know. The budget now counts it in its estimate of the G1 wire load, and `make sizes` moved Lg from 10.1 to 9.52 nH and Ls from 1.48 to 1.81 nH.
