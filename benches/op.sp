LNA operating point over power-up, enable edges and a -25 dBm tone
.include ../circuits/lna.spice

* The first run holds EN high from power-up and gives the operating current. The second ramps the
* supply with EN low; EN rises at 3 us, falls at 6 us and rises again at 8 us.
.param en_first=1
vdd vdd 0 pwl(0 0 100n {vdd})
ven enable 0 pwl(0 0 100n {en_first*vdd} 3u {en_first*vdd} 3.001u {vdd} 6u {vdd} 6.001u 0 8u 0 8.001u {vdd})
ren enable en 1k
* gain high unless a row sets gain_level to 0, ramped with the supply
.param gain_level=1
vgain gain_source 0 pwl(0 0 100n {gain_level*vdd})
rgain gain_source gain 1k

* -25 dBm tone for 20 ns, 80 ns before each falling edge or the end
.param emf={sqrt(0.4*pow(10,-25/10))}
venvelope envelope 0 pwl(0 0 5.9u 0 5.9002u {emf} 5.92u {emf} 5.9202u 0 10.9u 0 10.9002u {emf} 10.92u {emf} 10.9202u 0)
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

* operating current with EN high from power-up
tran 1n 3u 0 20n
let supply_a = -i(vdd)
let vdd_v = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata op_reference.dat supply_a vdd_v

* the same draw of mismatch with EN low at power-up
alterparam en_first=0
reset
.include saved.inc
save i(vdd) v(vdd) v(en) v(x) v(envelope) v(rfout)
tran 1n 11u 0 20n
let supply_a = -i(vdd)
let vdd_v = v(vdd)
let en_v = v(en)
let x_v = v(x)
let tone_v = v(envelope)
let rfout_v = v(rfout)

* widest and lowest terminal voltages of the rated devices
.include probes.inc

wrdata op.dat supply_a vdd_v en_v x_v tone_v rfout_v $rated
.endc
.end
