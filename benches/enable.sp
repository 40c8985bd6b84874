LNA enable input: EN held at VIH and VIL, and falling over 1 us and 10 us
.include ../circuits/lna.spice

* supply ramps with EN at 0.7 of vdd; EN drops to 0.3 of vdd at 2.5 us, rises at 3.5 us,
* falls over 1 us from 5.5 us, rises at 7 us and falls over 10 us from 9 us
vdd vdd 0 pwl(0 0 100n {vdd})
ven enable 0 pwl(0 0 100n {0.7*vdd} 2.5u {0.7*vdd} 2.501u {0.3*vdd} 3.5u {0.3*vdd} 3.501u {vdd}
+ 5.5u {vdd} 6.5u 0 7u 0 7.001u {vdd} 9u {vdd} 19u 0)
ren enable en 1k
* gain high unless a row sets gain_level to 0, ramped with the supply
.param gain_level=1
vgain gain_source 0 pwl(0 0 100n {gain_level*vdd})
rgain gain_source gain 1k

* -40 dBm tone for 30 ns, ending 50 ns before EN leaves 0.7 of vdd
.param emf={sqrt(0.4*pow(10,-40/10))}
venvelope envelope 0 pwl(0 0 2.42u 0 2.4202u {emf} 2.45u {emf} 2.4502u 0)
btone src 0 v=v(envelope)*sin(1.5331e10*time)
rsrc src pad 50
xlg pad rfin inductor l={l_g} q=40

* The core and its lumped inductors are wired here rather than through lna, since signoff maps inner
* probes such as xcore.xinput.d1 onto the extracted netlist only in a cell that the deck instantiates.
xcore rfin rfout en gain vdd 0 s1 d2 x d3 lna_core
xls s1 0 inductor l={l_s} q=10
xl1 d2 x inductor l={l_1} q=10
xlout vdd d3 inductor l={l_out} q=10
rload rfout 0 50

* The tone gain here only shows that the amplifier is on, so the default truncation error is kept. Its gear
* steps damp the tanks and read the gain about 0.1 dB low, on the safe side of the row, at half the run time.

* KLU, which .noise cannot use, solves the extracted core about three times faster than the default solver
.option klu

.control
* keep only the nodes that the figures read
.include saved.inc
save i(vdd) v(vdd) v(en) v(x) v(envelope) v(rfout)

tran 2n 20u 0 20n
let supply_a = -i(vdd)
let vdd_v = v(vdd)
let en_v = v(en)
let x_v = v(x)
let tone_v = v(envelope)
let rfout_v = v(rfout)

* widest and lowest terminal voltages of the rated devices
.include probes.inc

set wr_singlescale
set wr_vecnames
wrdata enable.dat supply_a vdd_v en_v x_v tone_v rfout_v $rated
.endc
.end
