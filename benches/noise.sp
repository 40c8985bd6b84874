LNA noise figure from .noise
.include ../circuits/lna.spice

* supply, enable and gain, high gain unless a row sets gain_level to 0
.param gain_level=1
vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 1k
vgain gain_source 0 {gain_level*vdd}
rgain gain_source gain 1k

* noiseless load; the source resistor is set to 290 K below
vsrc src 0 dc 0 ac 1
rsrc src pad 50
xlg pad rfin inductor l={l_g} q=40
xlna rfin rfout en gain vdd 0 0 lna
rload rfout 0 50 noisy=0

.control
* ngspice 45 takes an instance temp of a resistor as that value plus the circuit temperature in C,
* so the source is brought to 290 K by dtemp from its own reported temperature
op
let source_dtemp = 16.85 - @rsrc[temp]
alter @rsrc[dtemp] = source_dtemp
noise v(rfout) vsrc lin 17 2.40G 2.48G
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum
.endc
.end
