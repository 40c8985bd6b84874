LNA held off: input impedance at RFIN with EN low
.include ../circuits/lna.spice

vdd vdd 0 {vdd}
ven enable 0 0
ren enable en 1k
rgain vdd gain 1k

* The first port sits on the pin itself, without Lg, so the figures are those of RFIN. The sp analysis
* needs a second port, which takes the place of the 50 ohm load.
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
xlna rfin rfout en gain vdd 0 0 lna
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
sp lin 17 2.40G 2.48G
let s11 = s_1_1
set wr_singlescale
set wr_vecnames
wrdata off_impedance.dat s11
.endc
.end
