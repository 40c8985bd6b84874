Crossings
=========

The five corners of the sign-off pair slow transistors with slow passives at low supply and fast with fast at high supply. The specification's ranges also allow the crossings below, and each block's shortest benches were run once at each of them, outside CI: op for the bias and enable path, enable for the Schmitt trigger, sp and noise for the RF path. The configuration crossings/lna.toml includes signoff/lna.toml and adds the six corners, and `make crossings` runs every bench at every crossing with `signoff sim crossings/lna.toml BENCH --corner CORNER --samples 0`, two runs at a time.

.. list-table::
   :header-rows: 1

   * - crossing
     - transistors
     - passives
     - VDD
     - temperature
   * - cross_slow_cold
     - ss
     - typical
     - 2.375 V
     - -40 C
   * - cross_fast_hot_low
     - ff
     - typical
     - 2.375 V
     - 85 C
   * - cross_slow_bcs_cold
     - ss
     - bcs
     - 2.375 V
     - -40 C
   * - cross_slow_bcs_hot
     - ss
     - bcs
     - 2.375 V
     - 85 C
   * - cross_fast_wcs_cold
     - ff
     - wcs
     - 2.625 V
     - -40 C
   * - cross_fast_wcs_hot
     - ff
     - wcs
     - 2.625 V
     - 85 C

Results
-------

Every row of the benches run was met at every crossing. DC power is limited at typical only and is given for reference. The table gives the figures of `make crossings` on the extracted core, with the layout key of signoff/lna.toml in force.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - ss cold
     - ff hot low
     - ss bcs cold
     - ss bcs hot
     - ff wcs cold
     - ff wcs hot
   * - S21 at 2.44 GHz (dB)
     - at least 13
     - 15.9
     - 16.0
     - 15.8
     - 15.4
     - 15.7
     - 15.9
   * - S11, worst in band (dB)
     - at most -9
     - -16.9
     - -17.3
     - -23.1
     - -21.1
     - -11.5
     - -12.6
   * - NF, worst in band (dB)
     - at most 3.5
     - 1.73
     - 2.37
     - 1.62
     - 2.30
     - 1.91
     - 2.50
   * - Rollett K, lowest
     - above 1
     - 77.2
     - 60.9
     - 80.3
     - 68.1
     - 69.0
     - 59.4
   * - Rollett abs(delta), highest
     - below 1
     - 0.9971
     - 0.9963
     - 0.9964
     - 0.9954
     - 0.9975
     - 0.9969
   * - X, highest (op) (V)
     - at most 1.2
     - 0.82
     - 0.89
     - 0.83
     - 0.85
     - 0.91
     - 0.96
   * - sg13_lv pair, highest (op) (V)
     - at most 1.2
     - 1.01
     - 1.03
     - 1.02
     - 1.08
     - 1.04
     - 1.11
   * - X, EN falling over 1 us (V)
     - at most 1.2
     - 0.82
     - 0.88
     - 0.82
     - 0.85
     - 0.90
     - 0.96
   * - X, EN falling over 10 us (V)
     - at most 1.2
     - 0.82
     - 0.88
     - 0.82
     - 0.85
     - 0.90
     - 0.96
   * - sg13_lv pair, EN falling over 10 us (V)
     - at most 1.2
     - 1.01
     - 0.87
     - 1.01
     - 1.09
     - 0.98
     - 0.93
   * - sg13_lv terminal, lowest (V)
     - at least -0.3
     - -0.12
     - -0.03
     - -0.14
     - -0.06
     - -0.08
     - -0.03
   * - restart after EN rising (ns)
     - at most 2000
     - 760
     - 584
     - 566
     - 492
     - 874
     - 708
   * - tone gain after EN rising (dB)
     - at least 13
     - 15.7
     - 15.8
     - 15.6
     - 15.2
     - 15.5
     - 15.7
   * - tone gain at EN = 0.7 VDD (dB)
     - at least 13
     - 15.9
     - 15.9
     - 15.8
     - 15.4
     - 15.6
     - 15.8
   * - supply current at EN = 0.3 VDD (uA)
     - at most 10
     - 0.03
     - 0.29
     - 0.03
     - 0.13
     - 0.31
     - 0.48
   * - DC power (limit at typical only) (mW)
     - none here
     - 3.62
     - 5.09
     - 4.21
     - 5.95
     - 3.54
     - 5.03

The same benches on the schematic (`make crossings CROSSING_FLAGS=--schematic`) also met every row. Their closest approach is S11 of -9.65 dB at cross_slow_bcs_hot, where bcs passives and slow transistors detune the input match. The extracted core reads -21.1 dB at the same crossing. The highest sg13_lv pair on the schematic is 1.11 V at cross_fast_wcs_hot, as on the extracted core. No block stopped working at a crossing, so no row was added and nothing was listed as pending.
