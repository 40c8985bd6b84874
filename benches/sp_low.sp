LNA S-parameters in low gain, beside the high-gain S21 of the same corner
.include ../circuits/lna.spice

* supply, enable and a gain input that starts high
.param gain_level=1
vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 1k
vgain gain_source 0 {gain_level*vdd}
rgain gain_source gain 1k

* application circuit
vport1 pad 0 dc 0 ac 1 portnum 1 z0 50
xlg pad rfin inductor l={l_g} q=40
xlna rfin rfout en gain vdd 0 0 lna
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
* wrs2p stops with 'No Rbase vector given' unless the port impedance is a vector of the plot
sp lin 17 2.40G 2.48G
let Rbase = 50
wrs2p band_high.s2p

alterparam gain_level=0
reset
sp lin 17 2.40G 2.48G
let Rbase = 50
wrs2p band_low.s2p
sp dec 200 0.1G 12.1G
let Rbase = 50
wrs2p wide_low.s2p
.endc
.end
