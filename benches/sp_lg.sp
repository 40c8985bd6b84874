LNA in-band S-parameters with the off-chip Lg at 0.95 and 1.05 of nominal
.include ../circuits/lna.spice

* supply and enable
vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 1k
rgain enable gain 1k

* application circuit with the 5% Lg at its low end first
.param lg_scale=0.95
vport1 pad 0 dc 0 ac 1 portnum 1 z0 50
xlg pad rfin inductor l={lg_scale*l_g} q=40
xlna rfin rfout en gain vdd 0 0 lna
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
* wrs2p stops with 'No Rbase vector given' unless the port impedance is a vector of the plot
sp lin 17 2.40G 2.48G
let Rbase = 50
wrs2p band_lg_low.s2p

alterparam lg_scale=1.05
reset
sp lin 17 2.40G 2.48G
let Rbase = 50
wrs2p band_lg_high.s2p
.endc
.end
