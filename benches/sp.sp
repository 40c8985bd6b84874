LNA S-parameters, band and wide sweeps
.include ../circuits/lna.spice

* supply and enable
vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 1k
rgain vdd gain 1k

* application circuit
vport1 pad 0 dc 0 ac 1 portnum 1 z0 50
xlg pad rfin inductor l={l_g} q=40
xlna rfin rfout en gain vdd 0 0 lna
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
* wrs2p stops with 'No Rbase vector given' unless the port impedance is a vector of the plot
sp lin 17 2.40G 2.48G
let Rbase = 50
wrs2p band.s2p
sp dec 200 0.1G 12.1G
let Rbase = 50
wrs2p wide.s2p
.endc
.end
