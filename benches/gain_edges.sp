LNA gain changes under a -20 dBm tone: GAIN falls at 60 ns and rises at 1160 ns
.include ../circuits/lna.spice

* supply and enable, with GAIN from its own source
.param gain_start=1
vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 1k
vgain gain_source 0 pwl(0 {gain_start*vdd} 60n {gain_start*vdd} 61n 0 1160n 0 1161n {vdd})
rgain gain_source gain 1k

* The tone is on from 40 ns before each edge to 150 ns after it, and again from 990 to 1035 ns after it,
* since a tone through the whole record would take the run many times longer. The first 30 ns of the first
* burst before the fall give the high-gain value; a second run that starts in low gain gives that of low gain.
.param emf={sqrt(0.4*pow(10,-20/10))}
venvelope envelope 0 pwl(0 0 10n 0 10.2n {emf} 210n {emf} 210.2n 0
+ 1050n 0 1050.2n {emf} 1095n {emf} 1095.2n 0
+ 1120n 0 1120.2n {emf} 1310n {emf} 1310.2n 0
+ 2150n 0 2150.2n {emf} 2195n {emf} 2195.2n 0)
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
save v(vdd) v(gain) v(envelope) v(rfout) v(xcore.xcontrol.strong)

* The truncation error control takes steps of about 12 ps while the tone is on and far longer ones between
* the bursts, which a fixed largest step would not allow.
tran 1n 2195.2n 0 20n
let vdd_v = v(vdd)
let gain_v = v(gain)
let tone_v = v(envelope)
let rfout_v = v(rfout)
let strong_v = v(xcore.xcontrol.strong)

* widest and lowest terminal voltages of the rated devices
.include probes.inc

set wr_singlescale
set wr_vecnames
wrdata gain_edges.dat vdd_v gain_v tone_v rfout_v strong_v $rated

* low-gain value from a run that starts in low gain
alterparam gain_start=0
reset
save v(gain) v(envelope) v(rfout)
tran 1n 60n
let gain_v = v(gain)
let tone_v = v(envelope)
let rfout_v = v(rfout)
wrdata gain_low.dat gain_v tone_v rfout_v
.endc
.end
