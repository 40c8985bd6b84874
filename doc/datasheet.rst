2.4 GHz current-reuse LNA datasheet
===================================

The lna IP is a low-noise amplifier for the 2.40 to 2.48 GHz ISM band of a Bluetooth LE and 802.15.4 receiver, in IHP SG13G2. An inductively degenerated cascode (M1, M2, sg13_lv) is stacked under a common-source second stage (M3, sg13_hv), so that both gain stages share one bias current. A constant-gm reference with its own start-up biases the stack, a static CMOS input, EN, turns the amplifier on and off, and a second one, GAIN, selects high gain or a low-gain bypass for strong inputs. A detector on the drain of M2 forces low gain by itself when a strong packet arrives in high gain. The drawn cell lna_core holds the transistors, resistors and MIM capacitors. The inductors Ls, L1 and Lout lie outside it, and the top cell lna adds them as lumped models.

Block diagram
-------------

::

    VDD ──────────────┬──────────────────────────────┐
                      Lout                           lna_bias
                      │ D3 ──Ca──┬── RFOUT           constant-gm reference (Rref),
       G3 ──────────M3           Cb                  M4 under an M2 replica, M5 replica of M3,
     C1 ─┤ CG3 to X   │ X ── C2 ─┴── VSS             dividers, the switches and pulls that lna_control drives
     │                L1 ∥ RD                        VB1 → RB1 → G1, VB2 → G2, VB3 → RB3 → G3
     └─────────────── │ D2                           lna_control
               G2 ──M2                               EN and GAIN Schmitt triggers, mode gates, hold driver
                      │ D1
    RFIN ── Cin ── G1 ─M1 ── Cex to S1
                      │ S1
                      Ls ── LS_GROUND

The input network of Lg, Cin, Cex and Ls matches the 50 ohm source and sets the current gain of M1. L1, damped by RD, loads the drain of M2, and the divider of C1 and CG3 passes its signal to the gate of M3. The source of M3 is the shared node X, held at AC ground by C2. M3 drives the tank of Lout, whose capacitive tap of Ca and Cb matches the 50 ohm load. M4 mirrors the reference current into M1, and M5, a replica of M3, sets the gate of M3 so that X stays within the rating of the sg13_lv devices below it.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - cell
     - direction
     - description
   * - RFIN
     - lna, lna_core
     - input
     - RF input, pad side of the off-chip Lg, DC blocked by Cin
   * - RFOUT
     - lna, lna_core
     - output
     - 50 ohm RF output from the tap, DC blocked by Ca
   * - EN
     - lna, lna_core
     - input
     - static enable, high turns the amplifier on
   * - GAIN
     - lna, lna_core
     - input
     - static gain select, high for high gain and low for low gain
   * - VDD, VSS
     - lna, lna_core
     - supply
     - supply and ground; VSS is the substrate
   * - LS_GROUND
     - lna
     - supply
     - return of Ls, carrying the whole stack current
   * - S1, D2, X, D3
     - lna_core
     - inout
     - terminals of Ls, L1 and Lout

Application circuit
-------------------

The source reaches RFIN through Lg off chip, and RFOUT drives a 50 ohm load directly. The other three inductors connect to the terminals of lna_core as the top cell lna places them. Every bench simulates each inductor as the project's lumped model in circuits/inductor.spice, an ideal inductance with the series resistance that gives its quality factor at 2.44 GHz. The values are those of circuits/sizes.spice, which the noise budget writes (`python3 -m budget`).

.. list-table::
   :header-rows: 1

   * - inductor
     - between
     - value in circuits/sizes.spice
     - Q at 2.44 GHz
   * - Lg
     - the source and RFIN, off chip
     - l_g = 9.41 nH
     - 40
   * - Ls
     - S1 and LS_GROUND
     - l_s = 1.85 nH
     - 10
   * - L1
     - D2 and X
     - l_1 = 15.1 nH
     - 10
   * - Lout
     - VDD and D3
     - l_out = 6.95 nH
     - 10

LS_GROUND must never be left open, since the whole stack current returns through it. It goes to the board ground through its own downbond, of no more inductance than the package rows of the table of figures give it, and must not be joined to VSS on the chip. Tied to VSS, the amplifier stays stable, but the VSS bond wire adds to Ls and S11 misses its limit at fast_hot, as the README's section on ports records from a scratch run on the schematic.

The supply decoupling is inside lna_core. It is a MIM capacitor beside a second one in series with an rppd damping resistor, which damps the resonance of the supply bond wire and draws no DC current, and the README gives its values. The package rows of the table of figures put VDD, VSS and LS_GROUND behind the bond wires that their descriptions give, with an ideal source at the board end of the VDD wire. The board must therefore decouple VDD where the wire lands.

Operating conditions
--------------------

The supply and temperature ranges are those of the specification, "Specification: 2.4 GHz current-reuse LNA in IHP SG13G2", in its opening description of the IP. The five corners of the sign-off reach both ends of each: slow_hot and slow_cold at the lowest supply, fast_hot and fast_cold at the highest, and the typical corner tt between them. The EN levels are those at which the enable bench holds the amplifier on and off.

.. list-table::
   :header-rows: 1

   * - condition
     - range
   * - VDD
     - 2.375 to 2.625 V
   * - temperature
     - -40 to 85 C
   * - EN high
     - at least 0.7 VDD
   * - EN low
     - at most 0.3 VDD
   * - GAIN high and low
     - as EN
   * - source and load
     - 50 ohm

EN and GAIN each enter through a Schmitt trigger, and every deck drives them through 1 kohm resistors. The rows of the enable bench show that EN may also fall slowly, in either gain mode.

Gain modes and the off state
----------------------------

EN and GAIN select one of three states. In high gain the whole stack amplifies, and every row of the specification holds. In low gain G3, X and VB1 are pulled to VSS, so the stack carries no current, and one sg13_hv switch of 40 um with a 1.2 pF MIM carries the signal from RFIN into the output tank at D3, whose tap feeds RFOUT. The reference keeps running, so the amplifier returns to high gain without a restart. With EN low the reference is starved as well, and an sg13_hv NMOS of 50 um holds G1 to VB1, which stands near 0.33 V while EN is low, so that a transmitter sharing the antenna pin cannot swing the undamped input network. The hold closes within 500 ns of the EN fall, as the absolute maximum inputs below describe.

.. list-table::
   :header-rows: 1

   * - EN
     - GAIN
     - state
     - signal path
   * - high
     - high
     - high gain
     - M1, M2 and M3
   * - high
     - low
     - low gain
     - bypass from RFIN to D3
   * - low
     - either
     - off
     - none, G1 held at VSS

The table below gives the main figures of both modes, least and greatest over the five corners with the value at tt, from the whole run of `signoff run signoff/lna.toml` on the extracted core that the table of figures is generated from. The table of figures gives every row with its limit.

.. list-table::
   :header-rows: 1

   * - figure
     - high gain
     - low gain
     - unit
   * - S21 at 2.44 GHz
     - 15.04 to 15.83, 15.83 at tt
     - -4.06 to -3.68, -3.68 at tt
     - dB
   * - gain step, high-gain S21 less low-gain S21
     -
     - 18.82 to 19.64, 19.51 at tt
     - dB
   * - NF, worst point from 2.40 to 2.48 GHz
     - 1.86 to 2.84, 2.33 at tt
     - 2.45 to 3.97, 3.20 at tt
     - dB
   * - S11, worst point from 2.40 to 2.48 GHz
     - -23.80 to -13.78, -23.80 at tt
     - -13.42 to -9.06, -13.42 at tt
     - dB
   * - Rollett K, lowest point from 0.1 to 12 GHz
     - 2.65 at the worst corner
     - 1.09 at the worst corner
     -
   * - input 1 dB compression point
     - -20.54 to -18.00, -19.13 at tt, for steps of 12 ns. A held tone trips the detector at a lower level, so that the compression point for a held tone lies below these figures.
     - 2.46 to 4.64, 3.28 at tt
     - dBm
   * - DC power at tt
     - 4.77
     - 1.20
     - mW
   * - tone gain 1 us after the GAIN edge into the mode, less its settled value
     - at most 0.29 (slow_cold)
     - at most 0.003
     - dB

High gain peaks near 15.8 dB and low gain near -3.7 dB, so that the step between them stays within 20 dB at every corner. The output tank resonates near 2.58 GHz, above the band, which holds high gain within 0.75 dB over the corners and centres the low-gain match in the band. With the bond wires of the package rows, the low-gain S11 is at most -9.19 dB (slow_cold).

The receiver should step to low gain once it has measured a packet above -30 dBm. In high gain the drain of M2 passes the 1.2 V rating of the sg13_lv devices near -19 dBm at fast_hot, and the detector of the next section then forces low gain by itself, which the receiver must clear by taking GAIN low. The mode change rows of the table of figures give the tone gain 1 us after each GAIN edge under a -20 dBm tone, against the settled gain of the new mode, and the terminal voltages during both edges.

The absolute maximum input is the largest available power at 2.44 GHz at which every row on the device ratings holds at the five corners.

.. list-table::
   :header-rows: 1

   * - state
     - absolute maximum input
     - rows
   * - high gain
     - -20 dBm at any time, -10 dBm from 100 ns after it arrives
     - lv_terminals_strong_high, lv_terminals_ramp, detector_lv_pairs, detector_lv_junctions, detector_hv_terminals
   * - low gain
     - -10 dBm, also across the EN edges, and over an EN fall with the detector tripped
     - lv_terminals_strong_low, hv_terminals_strong_low, off_edges_low_junctions, off_edges_tripped_lv_pairs, off_edges_tripped_lv_junctions, off_edges_tripped_hv_terminals
   * - off
     - +6 dBm from 500 ns after the EN fall
     - off_input_lv_pairs, off_input_lv_junctions, off_edge_lv_pairs, off_edge_lv_junctions, off_edge_hv_terminals

The hold closes some time after the EN fall, so the off state's maximum applies from 500 ns after the fall, and until then the input must stay within the maximum of the state that EN left. In high gain the hold waits for the G3 pull to charge a slow ramp, so that M1 turns off well after M3, and then closes within a few ns, 269 to 436 ns after the EN fall. In low gain M1 is off already and the ramp stands at VDD, so the hold closes soon after the fall, which the bench does not time, while the bypass stays closed until it has. At an EN rise the bypass closes first and the hold opens 64 to 115 ns after the edge, so a -10 dBm input in low gain may stay at RFIN across both EN edges. The off_edges bench gives these figures on the extracted core at the five corners (`signoff sim signoff/lna.toml off_edges --corner CORNER --samples 0`). It puts +6 dBm at RFIN from 500 ns after an EN fall in high gain, and -10 dBm from 10 ns before each EN edge until the hold has settled in low gain.

With EN low, the input impedance at RFIN, on the chip side of Lg, is that of Cin in series with the hold and the 4 pF MIM of VB1. The off_impedance bench gives it at the band edges and centre (`signoff sim signoff/lna.toml off_impedance --corner CORNER --samples 0` on the extracted core at each corner).

.. list-table::
   :header-rows: 1

   * - corner
     - 2.40 GHz (ohm)
     - 2.44 GHz (ohm)
     - 2.48 GHz (ohm)
   * - tt
     - 29.0 - j41.2
     - 28.9 - j40.8
     - 28.8 - j40.3
   * - slow_hot
     - 38.4 - j46.6
     - 38.1 - j46.3
     - 37.8 - j46.0
   * - slow_cold
     - 27.7 - j38.0
     - 27.6 - j37.7
     - 27.4 - j37.3
   * - fast_hot
     - 29.5 - j44.5
     - 29.4 - j44.0
     - 29.3 - j43.5
   * - fast_cold
     - 20.1 - j40.1
     - 20.1 - j39.6
     - 20.1 - j39.0

Strong-signal detector
----------------------

A Bluetooth LE packet of up to -10 dBm may arrive while the amplifier is in high gain, before the receiver's gain control acts, and it would take the drain of M2 past the 1.2 V rating of the sg13_lv devices. A detector on D2 then forces low gain by itself. A 50 fF MIM couples D2 to the gate of a source follower, which a 200 kohm feed biases from a divider, so that its source, peak, holds the top of the D2 swing on a small MIM. A second follower from a tap about 95 mV higher, at tt in a scratch operating point of the schematic, gives level, and a PMOS comparator raises cmp once peak passes level. Cmp takes the gain buffer low at once, as a fall of GAIN would, and sets a latch that holds low gain whatever the input does after. Taking GAIN low clears the latch, and high gain returns at the GAIN rise.

The latch keeps its state while EN is low, so that an EN fall while it is set is a fall in low gain. A settle node holds cmp low and the latch clear while EN is low and while the reference is out of regulation, and then while the detector settles. A start detector finds the reference in regulation once the gate line of its PMOS mirror stands above the threshold of an NMOS, which happens at 1.68 V (fast_hot) to 1.84 V (slow_cold) of VDD. Settle lets go 0.54 us (fast_hot) to 1.32 us (slow_cold) after an EN rise, 0.59 to 1.37 us after the start of a 100 ns supply ramp with EN high, and at 1.68 to 1.85 V of VDD on a 200 us ramp. During that time a strong packet finds the detector blind. These times and levels come from scratch runs of the schematic through `signoff sim` at the five corners. The detector draws about 30 uA from VDD at tt, 23 uA of it in the comparator's tail, from the device currents of a scratch operating point of the schematic run through `signoff sim`, and the start detector about 3 uA more, 2.5 uA of it in its 1 Mohm pull-up of rhigh, from the drop across the pull-up in a scratch run of the schematic at tt.

The table gives the detector's figures at each corner from the whole run of `signoff run signoff/lna.toml` that `bash .ci/run` made in a fresh clone, on the extracted core. The threshold is the available power at which the latch sets on a tone ramped from zero to -10 dBm over 1 us, so it includes the detector's delay on a slow rise. A tone held for a few hundred ns trips the detector below that threshold, though not at -25 dBm held for 500 ns. The margin is the distance of peak under level over the last 20 ns of 500 ns of -25 dBm. The time to low gain runs from a step of the tone from -25 to -10 dBm until the low-gain signal rises, and the return is the tone gain at -30 dBm 1 us after GAIN rises again, less the small-signal S21.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_hot
     - slow_cold
     - fast_hot
     - fast_cold
   * - threshold on the 1 us ramp (dBm)
     - -19.5
     - -19.6
     - -19.5
     - -19.3
     - -19.1
   * - peak under level after 500 ns of -25 dBm (mV)
     - 26
     - 24
     - 20
     - 38
     - 32
   * - tone gain at -25 dBm less S21 (dB)
     - 0.19
     - 0.28
     - 0.42
     - 0.04
     - 0.19
   * - time to low gain after a step to -10 dBm (ns)
     - 24
     - 27
     - 26
     - 22
     - 21
   * - widest sg13_lv pair from 100 ns after the step (V)
     - 1.041
     - 1.016
     - 1.077
     - 0.995
     - 1.059
   * - widest sg13_lv pair on the ramp (V)
     - 1.106
     - 1.090
     - 1.048
     - 1.189
     - 1.111
   * - tone gain 1 us after the GAIN rise less S21 (dB)
     - 0.02
     - 0.14
     - 0.38
     - 0.09
     - 0.03
   * - level of the p1db step in which it trips (dBm)
     - -17
     - -17
     - -16
     - -17
     - -16

Low gain holds through the 348 ns with no tone that the detector bench leaves after the -10 dBm packet, at every corner, until GAIN falls. An EN fall while the detector is tripped, with -10 dBm still at RFIN, leaves every sg13_lv pair within 1.079 V (slow_cold) and every sg13_lv terminal above -0.146 V (fast_cold). Every sg13_hv device stays within 3.16 V (fast_cold) over that run of the off_edges bench, and the latch is clear from 100 ns after the next EN rise.

Under mismatch at slow_cold, where the margin is least, 500 ns of -25 dBm leaves peak 8 to 29 mV under level at its end over 20 fixed seeds in the same whole run on the extracted core, and no seed trips. The comparator's own offset adds to the spread of that margin, and on the schematic, where it is drawn as well, the 20 seeds of the draw of `signoff sim --seed 2` hold the tone with peak 6 to 25 mV under level. The p1db bench raises the tone in steps of 1 dB of 12 ns each, too short for the detector near its threshold, so it trips there in the -17 or -16 dBm step. At tt, slow_hot, slow_cold and fast_cold the gain has fallen 1 dB before that, and the bench gives the compression point. At fast_hot the detector trips first, in the -17 dBm step, with the gain still within 1 dB, and the bench gives -18 dBm, the level of the last step before the trip, which lies under the compression point. The table of figures gives that value for fast_hot. The Verilog-A model does not trip. It is unchanged while the detector is idle, and it gives high gain at any input level while GAIN is high.

Figures
-------

The table below is generated by `make figures` from a whole run of `signoff run signoff/lna.toml` on the extracted core, typical being tt at 2.5 V and 27 C. The least and greatest values are taken over the corners that the row names, and a mismatch row gives them over its seeds. The source column says whether a figure comes from the extracted layout, the Verilog-A model, the Python noise budget or the drawing itself.

.. include:: figures.rst

The area of lna_core is the bounding box of the drawn core. It is reported without a limit, as a stretch row of the table.

Enable and start-up
-------------------

After the supply ramps with EN high, the reference starts by itself. The tran bench ramps the supply in 100 ns, and the start-up row of the table of figures gives the time from the end of the ramp until the supply current has settled. The whole circuit then amplifies a tone, as the row on the tone gain of the whole circuit shows, so the detector's latch is clear after power-up.

The powerup bench ramps the supply from 0 V over 2 us and over 200 us with EN and GAIN tied to VDD through 1 kohm, and reads the gain of a -30 dBm tone at 2.44 GHz 5 us after the ramp, at the five corners and over 20 mismatch seeds at fast_hot. Its rows hold that gain to 13 dB, which a latch set at power-up would take to about -4 dB, so the amplifier comes up in high gain however slowly the supply rises.

The op bench ramps the supply with EN low, raises EN, drops it for a while and raises it again. The restart row gives the time after each rising edge of EN until the supply current has settled at the operating current, which the same bench measures with EN high from power-up. The row on the tone gain after each EN rising edge shows that the amplifier works in every EN-high phase.

The op and enable benches run again with GAIN low, and the rows with the suffix _low hold the same limits there, with the tone gain held to -7 dB, the specification's 13 dB of high gain less the largest step of 20 dB.

With EN low, M3 is turned off first and the reference is then switched off. The off-current row gives the supply current in each EN-low phase of the op bench, read just before the next edge. The enable bench holds EN at the levels of the operating conditions and lets it fall slowly, and its rows give the tone gain at the high level, the supply current at the low level, and the highest voltages that a slow fall raises on the shared node and across the sg13_lv devices.

Curves
------

Every curve below comes from the extracted core at the five corners. `make plots` runs `signoff sim signoff/lna.toml BENCH --corner CORNER --samples 0` for each bench and corner, and doc/plots.py reads the files of those runs with the readers of measure/.

.. figure:: sparameters.png

   S21 and S11 against frequency, with the band shaded. Drawn by `make plots` from the sp bench on the extracted core.

.. figure:: noise_figure.png

   NF against frequency across the band, with a 50 ohm source at 290 K. Drawn by `make plots` from the noise bench on the extracted core.

.. figure:: compression.png

   Transducer gain against available input power at 2.44 GHz, one point for each level of the tone up to the first level 1 dB down or the last level before the detector trips, and the input 1 dB compression point of each corner as a circle. At fast_hot the detector trips first, and the circle marks the last level read. These points hold for the bench's steps of 12 ns. A tone held for a few hundred ns trips the detector at a lower level, so that the compression point for a held tone lies below the circles. Drawn by `make plots` from the p1db bench on the extracted core.

.. figure:: layout.png

   The drawn core, lna_core. Drawn by `make layout-plot` (layout/plot.py) from the GDS that `make gds` writes.

Verilog-A model
---------------

model/lna.va is a behavioural model of lna between RFIN and RFOUT, with its input impedance, gain, a cubic compression term and white noise sources at the input and output. OpenVAF compiles it (`make build/model/lna.osdi`). The model bench, `python3 -m model`, simulates the extracted core at each corner, fits the model's parameters there and compares the fitted model with the transistors, and the model rows of the table hold the results. The two-tone IIP3 comes from the model alone, as the specification asks. The model does not trip. It has no detector, so it stands for the amplifier while the detector is idle, and it gives high gain at any input level while GAIN is high. doc/model.rst describes the parameters and the fit.

Logic
-----

The IP has no clocked logic, since EN is a static level, so no logic bench, flow or logic fault applies.
