Design failures
===============

Each entry gives what failed, its cause and the fix. Attempts at a missed limit are recorded under the row they aim at.

Interstage tuned far above the band
-----------------------------------

The first sizing put 8 nH at L1 and 8 nH at Lout, with an ideal bias at 1.34 mA, and S21 came to 7.3 dB at 2.44 GHz at typical (scratch .sp run on the schematic blocks). The D2 node holds only about 0.25 pF (the M2 drain, C1 in series with the M3 gate and the wire), so 8 nH resonated near 3.9 GHz and the load at D2 was a small inductive reactance in the band. A sweep of L1 from 8 to 20 nH and of Lout from 6 to 14 nH found S21 of 16.0 dB at 16 nH and 10 nH, with S22 of -10 dB. The budget now resonates L1 with the whole D2 capacitance.

Compression bench too slow with a fixed step
--------------------------------------------

The op bench first ran its 11 us transient with a 10 ps step, which ngspice also took as the largest step, and wrote 278 MB of data in nearly 3 minutes at typical. The step is now 1 ns, and ngspice's truncation error control still takes steps of about 12 ps while the tone is on (34 points a period), which was checked on the D2 waveform.
