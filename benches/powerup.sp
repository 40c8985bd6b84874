LNA whole circuit: slow supply ramp with EN and GAIN high, then a 2.44 GHz tone
.include ../circuits/lna.spice

* The supply ramps over ramp_us from zero with no initial condition, and EN and GAIN follow it through
* 1 kohm, so that the reference must start and the detector's latch must come up clear by themselves.
.param ramp_us=2
.param ramp={ramp_us*1e-6}
vdd vdd 0 pwl(0 0 {ramp} {vdd})
ren vdd en 1k
rgain vdd gain 1k

* -30 dBm tone for 20 ns from 5 us after the ramp
.param tone_at={ramp+5e-6}
.csparam stop={tone_at+20n}
.param emf={sqrt(0.4*pow(10,-30/10))}
venvelope envelope 0 pwl(0 0 {tone_at} 0 {tone_at+0.2n} {emf} {tone_at+20n} {emf})
btone src 0 v=v(envelope)*sin(1.5331e10*time)
rsrc src pad 50
xlg pad rfin inductor l={l_g} q=40

xlna rfin rfout en gain vdd 0 0 lna
rload rfout 0 50

* Trapezoidal integration adds no damping of its own under the tone, as in the detector benches, and with
* steps of up to 200 ns over the ramp it takes less than half the time of gear with a tight truncation error.
.option method=trap

* KLU, which .noise cannot use, solves the extracted core about three times faster than the default solver
.option klu

.control
save i(vdd) v(vdd) v(envelope) v(rfout)
tran 1n $&stop 0 200n
let supply_a = -i(vdd)
let vdd_v = v(vdd)
let tone_v = v(envelope)
let rfout_v = v(rfout)
set wr_singlescale
set wr_vecnames
wrdata powerup.dat supply_a vdd_v tone_v rfout_v
.endc
.end
