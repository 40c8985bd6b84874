LNA detector in high gain under a -25 dBm tone held for 500 ns, for mismatch
.include ../circuits/lna.spice

* supply, enable and gain high, GAIN through its own source
vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 1k
vgain gain_source 0 {vdd}
rgain gain_source gain 1k

* The tone rises at 2 ns and holds for 500 ns, since a comparator left with a few mV of overdrive by
* mismatch takes hundreds of ns to move cmp.
.param emf={sqrt(0.4*pow(10,-25/10))}
venvelope envelope 0 pwl(0 0 2n 0 2.2n {emf} 502n {emf})
btone src 0 v=v(envelope)*sin(1.5331e10*time)
rsrc src pad 50
xlg pad rfin inductor l={l_g} q=40

* The core and its lumped inductors are wired here rather than through lna, since signoff maps inner
* probes such as xcore.xcontrol.strong onto the extracted netlist only in a cell that the deck instantiates.
xcore rfin rfout en gain vdd 0 s1 d2 x d3 lna_core
xls s1 0 inductor l={l_s} q=10
xl1 d2 x inductor l={l_1} q=10
xlout vdd d3 inductor l={l_out} q=10
rload rfout 0 50

* KLU, which .noise cannot use, solves the extracted core about three times faster than the default solver
.option klu

* Trapezoidal integration takes fewer steps under the tone than gear, and adds no damping of its own, which
* under gear reads the tone gain low.
.option method=trap

.control
save v(vdd) v(gain) v(envelope) v(xcore.xcontrol.strong) v(xcore.peak) v(xcore.level)
tran 1n 502n 0 20n
let vdd_v = v(vdd)
let gain_v = v(gain)
let tone_v = v(envelope)
let strong_v = v(xcore.xcontrol.strong)
let peak_v = v(xcore.peak)
let level_v = v(xcore.level)
set wr_singlescale
set wr_vecnames
wrdata detector_mc.dat vdd_v gain_v tone_v strong_v peak_v level_v
.endc
.end
