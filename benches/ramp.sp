LNA in high gain with a 2.44 GHz tone ramped to -10 dBm over 1 us
.include ../circuits/lna.spice

* supply, enable and gain high
vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 1k
rgain enable gain 1k

* the tone amplitude rises linearly from 2 ns to the -10 dBm level at 1002 ns and holds for 50 ns
.param emf={sqrt(0.4*pow(10,-10/10))}
venvelope envelope 0 pwl(0 0 2n 0 1002n {emf} 1052n {emf})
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

* KLU, which .noise cannot use, solves the extracted core about three times faster than the default solver
.option klu

* Trapezoidal integration takes fewer steps under the tone than gear, and adds no damping of its own.
.option method=trap

.control
* keep only the nodes that the figures read
.include saved.inc
save v(vdd) v(envelope) v(xcore.xcontrol.strong)
tran 1n 1052n
let vdd_v = v(vdd)
let tone_v = v(envelope)
let strong_v = v(xcore.xcontrol.strong)

* widest and lowest terminal voltages of the rated devices
.include probes.inc

set wr_singlescale
set wr_vecnames
wrdata ramp.dat vdd_v tone_v strong_v $rated
.endc
.end
