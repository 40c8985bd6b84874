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

Oscillation with a bond-wire supply and ground
----------------------------------------------

With VDD through 1 nH and 0.1 ohm and the core's VSS through 0.2 nH, Rollett K fell to -0.22 at 1.46 GHz at fast_cold (-0.23 at tt, -0.22 at slow_hot), and a transient with no input grew into a 0.29 V peak-to-peak oscillation at 1.46 GHz on RFOUT (sp_package and quiet benches run by `signoff sim` on the schematic). The 10 pF supply decoupling, a plain MIM with little loss, resonated with the 1.2 nH of the supply loop, and Ls returned through the same VSS bond wire as the RF current of M3 and the output tap, so the ground bounce fed the output back into the source of M1. Each half of the fix was tried alone at fast_cold. A damped decoupling with Ls still on VSS gave a lowest K of 1.27 at 2.16 GHz, and Ls on its own ground with the plain 10 pF gave 1.35 at 12 GHz. The decoupling is now 10 pF plain (two units) beside 23 pF in series with 8.7 ohm of rppd (three units), and Ls returns on its own pin of the top cell, LS_GROUND. The lowest K with the package is 1.20 at slow_hot, at the top of the sweep, where both ports reflect almost fully, and the quiet bench reads picovolts on RFOUT at every corner. The old 82 um square decoupling MIM also exceeded the 5,625 um2 that one MIM may hold.

Quiet bench blind to a slow start of oscillation
------------------------------------------------

The first quiet bench only ramped the supply. On the oscillating schematic at fast_cold the mode was seeded at about 1 nV as the bias came up, and RFOUT reached 0.29 V peak to peak only 2.3 us into the record, so a weaker instability would have stayed below any limit within 3 us. The bench now steps the supply by 1% with a 20 ps edge at 1 us, which gives RFOUT a kick of about 4 mV peak to peak on a stable schematic and starts the same oscillation at 38 mV within 100 ns. The measurement refuses a record without such a step or with less than 1.5 us between the step and its window.
