Verilog-A model
===============

model/lna.va is a behavioural two-port of the whole LNA between RFIN and RFOUT, for system simulation of the receiver. It is continuous-time only, and OpenVAF compiles it to build/model/lna.osdi (`make build/model/lna.osdi`), which the sign-off loads into every ngspice run through `[spice] osdi`. Its parameters are fitted at each corner by the `model` bench from the extracted core, so a model card holds for one corner.

Equations
---------

The input is a series branch from RFIN to ground, Z_in = r_in + j w l_in + 1 / (j w c_in). The control voltage v is the voltage across c_in, as Vgs is across Cgs in the transistors. A transconductor drives i = v - k3 v^3 into a unit resistor that resonates at f1 with quality q1, so that for a small signal its voltage is v / (1 + j q1 (f / f1 - f1 / f)). That voltage times gm is the current into the output tank, g_tank, c_tank and l_tank in parallel, which reaches RFOUT through c_a in series and c_b to ground, as the tap does in the circuit. A white noise voltage e_n lies in series with the input and a white noise current i_n flows into RFOUT.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
   * - r_in, l_in, c_in
     - input impedance at RFIN, without Lg
   * - gm, f1, q1
     - transconductance into the tank at the peak of the interstage response, and that response's centre and quality
   * - k3
     - cubic term of the transconductor in 1/V^2, positive when the gain compresses
   * - g_tank, c_tank, l_tank
     - output tank
   * - c_a, c_b
     - tap from the tank to RFOUT
   * - e_n, i_n
     - input noise voltage and output noise current densities
   * - gain
     - gain mode, 1 for high gain and 0 for low gain
   * - r_bypass, c_bypass
     - series bypass from RFIN to the tank, in low gain only

The model is unilateral, so it has no S12, and its K is not defined. Its parameters do not follow temperature or supply within a corner. The cubic term describes the compression up to about the P1dB point and is not meant beyond it.

Fit
---

The `model` bench of signoff/lna.toml runs `python3 -m model` once at each corner, on the netlist that the sign-off gives for lna_core (the extracted core). It simulates the whole circuit in the application circuit of the other benches, a 50 ohm source through Lg of Q 40 into RFIN and a 50 ohm load on RFOUT, in .noise, two AC runs and a transient.

1. .noise from 1.74 to 3.14 GHz, with the source at 290 K and a noiseless load, as the noise bench does. The LNA's own output noise is the total less the shares of the source and of Lg's loss.
2. An AC run from the source, which gives the current into RFIN, its voltage and RFOUT.
3. An AC run of 1 A into RFOUT with the source at zero, which gives the admittance into RFOUT.
4. A tone at 2.44 GHz stepped through -40, -24 and -20 dBm of available power, 8 ns a step, whose output amplitude is read over the last 40% of each step.

The fit then takes each part in turn. r_in is the mean resistance at RFIN, and l_in and c_in come from a linear fit of the reactance. Where that fit makes l_in negative, as it does at the fast corners since the bypass switch was added, l_in is held at 0 and c_in is fitted alone. The tap's c_a is held at its drawn value, since the admittance at one pin fixes only four of the five output elements, and c_b is searched for the tank behind the tap that fits a parallel RLC best. The transconductance into the tank follows from the measured RFIN current, c_in and the fitted output network. Its magnitude fits gm / |1 + j q1 (f / f1 - f1 / f)|, which is linear in 1, f^2 and 1 / f^2 when inverted and squared. e_n and i_n come from a least-squares fit of the LNA's own output noise from 2.24 to 2.64 GHz, since two white sources cannot follow the transistors' NF over the whole sweep. k3 solves the gain ratios of the tone steps, each r = (1 - 0.75 k3 a^2) / (1 - 0.75 k3 a0^2) for the control amplitude a of the model's own input network.

The bench then simulates the compiled model in the same application circuit, AC and .noise over the same sweep, and two tones of -30 dBm each at 2.44 and 2.441 GHz for 1 us after 20 ns of settling. It prints the transistors' and the model's S21, S11 and NF at 2.44 GHz, s21_error_db (the model less the transistors), iip3_dbm and every fitted parameter, and it writes the card to lna_model.card in its run folder. The low-gain fit and its figures follow in the section on low gain. It writes no cache, so every run fits afresh. It exits non-zero when a simulation, a result file or a fit fails. tests/test_model_fit.py fits a synthetic amplifier back and checks the readers on missing and garbled files, and tests/test_model_va.py compiles the model and checks its AC, noise, compression and two-tone answers against the equations above.

Results at the corners
----------------------

From the model bench of a whole `signoff run signoff/lna.toml` in a fresh clone (`bash .ci/run`), on the extracted core at each corner. `signoff sim signoff/lna.toml model --corner CORNER --samples 0`, as `make iip3` runs it, gives the same figures for one corner. Row model_s21 holds the model's S21 within 1 dB of the transistors at every corner. The rows model_gain and model_nf hold the model's S21 and NF to the specification's limits for the transistors. The sections on the full-band S-parameters, the two-tone IIP3 and the planted fault below give runs made before the GAIN input was added, which were not repeated.

.. list-table::
   :header-rows: 1

   * - figure at 2.44 GHz
     - tt
     - slow_hot
     - slow_cold
     - fast_hot
     - fast_cold
   * - S21, transistors (dB)
     - 15.83
     - 15.52
     - 15.04
     - 15.68
     - 15.34
   * - S21, model (dB)
     - 15.82
     - 15.24
     - 14.79
     - 16.03
     - 15.66
   * - s21_error_db
     - -0.01
     - -0.28
     - -0.25
     - 0.34
     - 0.31
   * - NF, transistors (dB)
     - 2.27
     - 2.75
     - 2.14
     - 2.38
     - 1.82
   * - NF, model (dB)
     - 2.20
     - 2.79
     - 2.17
     - 2.15
     - 1.64
   * - IIP3, model, two tones of -30 dBm (dBm)
     - -9.16
     - -9.15
     - -10.34
     - -7.93
     - -9.83
   * - gm (mS)
     - 22.5
     - 18.9
     - 17.9
     - 27.2
     - 25.9
   * - k3 (1/V^2)
     - 13.36
     - 13.97
     - 17.73
     - 9.85
     - 14.68

Low gain
--------

A card with gain=0 describes the low-gain mode, in which the stack is off and the bypass switch and its MIM join RFIN to D3. The transconductor is off, and a series r_bypass and c_bypass joins RFIN to the tank node. The input branch keeps r_in and c_in with l_in at 0, and the tank and tap take values of their own. The network is passive and linear, so it has no cubic term, and r_in, r_bypass and g_tank make their thermal noise at the circuit's temperature in place of e_n and i_n. Its admittance parameters are those of a T of the bypass, the tank and c_a, with the input branch across RFIN and c_b across RFOUT.

The `model` bench runs the small-signal deck a second time with GAIN tied to VSS through 1 kohm, and its reverse run then also records the voltage and current at RFIN. The forward and reverse runs together give Y11, Y12 and Y22 of the transistors, and the bench stops when Y12 and Y21 differ by more than 1%, which would mean that the stack is on. A Levenberg-Marquardt fit takes the logarithms of r_in, c_in, r_bypass, c_bypass, g_tank, c_tank, l_tank and c_b to the three admittances, each relative to |Y12|. It starts from 1.2 pF of bypass behind 90 ohm, the switch of 20 um that came before the one of 40 um, and Lout in the tank, and holds c_a at its drawn value as the high-gain fit does. It fails when its misfit exceeds 5% of |Y12|. r_in stays 0.1 ohm above 0, since the fit drives it to 0 at the fast corners, where the off stack leaves RFIN nearly a pure capacitance.

The bench writes the card to lna_model_low.card, simulates it in the same application circuit, and prints s21_low_db, s21_low_model_db and s21_low_error_db (the model less the transistors), S11 and NF in low gain, and the low-gain parameters. Row model_s21_low holds s21_low_error_db within 1 dB at every corner. The low-gain runs and fit add 2 to 4 s to the bench at each corner. tests/test_model_fit.py fits a synthetic bypass network back and refuses a network that is not reciprocal or not the bypass, and tests/test_model_va.py checks the compiled model's S21, S11, admittances and NF in low gain against that network.

From the same whole run, on the extracted core:

.. list-table::
   :header-rows: 1

   * - figure at 2.44 GHz, low gain
     - tt
     - slow_hot
     - slow_cold
     - fast_hot
     - fast_cold
   * - S21, transistors (dB)
     - -3.68
     - -4.06
     - -3.77
     - -3.95
     - -3.71
   * - S21, model (dB)
     - -4.06
     - -4.59
     - -4.41
     - -4.41
     - -4.21
   * - s21_low_error_db
     - -0.38
     - -0.53
     - -0.64
     - -0.45
     - -0.50
   * - S11, transistors (dB)
     - -15.92
     - -11.30
     - -11.21
     - -14.28
     - -13.35
   * - S11, model (dB)
     - -13.90
     - -9.34
     - -9.25
     - -13.67
     - -12.83
   * - NF, transistors (dB)
     - 3.16
     - 3.91
     - 2.60
     - 3.61
     - 2.41
   * - NF, model (dB)
     - 3.41
     - 4.31
     - 2.99
     - 4.03
     - 2.79
   * - r_bypass (ohm)
     - 45.3
     - 67.6
     - 42.2
     - 46.3
     - 30.3
   * - c_bypass (fF)
     - 1277
     - 1301
     - 1305
     - 1217
     - 1191
   * - l_tank (nH)
     - 6.68
     - 7.60
     - 7.61
     - 5.88
     - 5.89

The model's S21 lies 0.38 to 0.64 dB under that of the transistors at every corner, and its NF 0.26 to 0.43 dB over it.

Full-band S-parameters
----------------------

`make sparams` fits the model at each corner as above, runs the transistors' sp bench beside it, and writes the model's Touchstone file from 0.1 to 12.1 GHz to build/model/CORNER.s2p with `python3 -m model.wide sparams`. It prints both S21 at a few frequencies. At tt, on the extracted core:

.. list-table::
   :header-rows: 1

   * - frequency (GHz)
     - 0.5
     - 1
     - 2
     - 2.44
     - 3
     - 5
     - 10
   * - S21, model (dB)
     - -36.8
     - -16.5
     - 10.58
     - 16.01
     - 10.19
     - -13.1
     - -40.1
   * - S21, transistors (dB)
     - -33.3
     - -15.2
     - 10.62
     - 16.06
     - 10.03
     - -11.1
     - -32.1

From 2 to 3 GHz the model stays within 0.2 dB of the transistors at every corner. Outside that span it is not held, and it falls below the transistors by up to 3.9 dB at 0.5 GHz and by 6.6 to 8.8 dB at 10 GHz over the corners, where the transistors' coupling through the bias, the tap and the parasitics is not in the model.

Two-tone IIP3
-------------

`make iip3` runs two tones 1 MHz apart at 2.44 GHz through the model fitted at each corner, at -40, -30 and -20 dBm a tone, with `python3 -m model.wide iip3`. IIP3 is the tone level plus half the distance from the tones to the third-order products at the output.

.. list-table::
   :header-rows: 1

   * - tone level
     - tt
     - slow_hot
     - slow_cold
     - fast_hot
     - fast_cold
   * - -40 dBm
     - -7.77
     - -8.01
     - -8.82
     - -7.36
     - -8.36
   * - -30 dBm
     - -7.85
     - -8.09
     - -8.91
     - -7.43
     - -8.45
   * - -20 dBm
     - -8.68
     - -8.97
     - -10.04
     - -8.19
     - -9.47

At -20 dBm a tone the two tones together come near the compression point, so the products grow faster than three times the tone and the reading falls. The stretch row iip3_stretch (at least -10 dBm at tt) reads the -30 dBm level from the model bench. The model's IIP3 is that of a pure cubic fitted below P1dB, about 9.6 dB over the model's own P1dB, and two-tone runs of the transistors were not made.

Planted fault
-------------

tests/faults/swapped_tank_inductors.patch exchanges the values of L1 and Lout in the top cell. The fit still succeeds, and the model follows the transistors to a lower gain, which row model_gain catches. From `signoff sim signoff/lna.toml model --corner tt --samples 0` on the extracted core, in a copy of the project without and with the patch:

.. list-table::
   :header-rows: 1

   * - figure at 2.44 GHz, tt
     - without the fault
     - with the fault
   * - S21, model (dB)
     - 16.02
     - 9.95
   * - s21_error_db
     - -0.05
     - -0.12
   * - NF, model (dB)
     - 2.04
     - 2.48
