LNA S-parameters with a bond-wire supply and ground, stability in high gain and the match in low gain
.include ../circuits/lna.spice

* supply and core ground through their bond wires, source and load on the board ground
vsupply supply 0 {vdd}
rsupply supply supply_wire 0.1
lsupply supply_wire vdd 1n
lground vss 0 0.2n

* Ls returns on its own downbond, of the same 0.2 nH as the core's ground
lls_ground ls_ground 0 0.2n
ven enable 0 {vdd}
ren enable en 1k

* gain high for the wide sweep, then low for the band sweep
.param gain_level=1
vgain gain_source 0 {gain_level*vdd}
rgain gain_source gain 1k

* application circuit
vport1 pad 0 dc 0 ac 1 portnum 1 z0 50
xlg pad rfin inductor l={l_g} q=40
xlna rfin rfout en gain vdd vss ls_ground lna
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
* wrs2p stops with 'No Rbase vector given' unless the port impedance is a vector of the plot
sp dec 200 0.1G 12.1G
let Rbase = 50
wrs2p wide.s2p

alterparam gain_level=0
reset
sp lin 17 2.40G 2.48G
let Rbase = 50
wrs2p band_low.s2p
.endc
.end
