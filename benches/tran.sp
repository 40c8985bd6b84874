LNA whole circuit: supply ramp with EN high, self-start, then a 2.44 GHz tone
.include ../circuits/lna.spice

* supply ramps with EN tied high, so the reference must start by itself
vdd vdd 0 pwl(0 0 100n {vdd})
ren vdd en 1k
rgain vdd gain 1k

* small tone at -40 dBm from 3 us
.param emf={sqrt(0.4*pow(10,-40/10))}
venvelope envelope 0 pwl(0 0 3u 0 3.0002u {emf} 3.03u {emf})
btone src 0 v=v(envelope)*sin(1.5331e10*time)
rsrc src pad 50
xlg pad rfin inductor l={l_g} q=40
xlna rfin rfout en gain vdd 0 0 lna
rload rfout 0 50

* Gear steps of about 12 ps damp the tanks and read the tone gain 0.2 to 0.3 dB low, so the truncation
* error is held seven times tighter than by default, which halves the step while a tone is on.
.option trtol=1

* KLU, which .noise cannot use, solves the extracted core about three times faster than the default solver
.option klu

.control
tran 1n 3.03u 0 20n
let supply_a = -i(vdd)
let vdd_v = v(vdd)
let tone_v = v(envelope)
let rfout_v = v(rfout)
set wr_singlescale
set wr_vecnames
wrdata tran.dat supply_a vdd_v tone_v rfout_v
.endc
.end
