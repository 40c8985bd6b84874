LNA whole circuit: supply ramp with EN high, self-start, then a 2.44 GHz tone
.include ../circuits/lna.spice

* supply ramps with EN tied high, so the reference must start by itself
vdd vdd 0 pwl(0 0 100n {vdd})
ren vdd en 1k

* small tone at -40 dBm from 3 us
.param emf={sqrt(0.4*pow(10,-40/10))}
venvelope envelope 0 pwl(0 0 3u 0 3.0002u {emf} 3.03u {emf})
btone src 0 v=v(envelope)*sin(1.5331e10*time)
rsrc src pad 50
xlg pad rfin inductor l={l_g} q=40
xlna rfin rfout en vdd 0 lna
rload rfout 0 50

* ngspice keeps one largest step for a whole run, and 1 ns damps the tanks and reads the tone gain low,
* so a pulse train on a spare node holds the step to 5 ps while the tone is on
vstep step 0 pulse(0 1 3u 5p 5p 5p 20p 1510)

.control
tran 1n 3.03u
let supply_a = -i(vdd)
let vdd_v = v(vdd)
let tone_v = v(envelope)
let rfout_v = v(rfout)
set wr_singlescale
set wr_vecnames
wrdata tran.dat supply_a vdd_v tone_v rfout_v
.endc
.end
