LNA with a bond-wire supply and ground and no input: a 1% supply step at 50 ns from the operating point, then idle to 2.05 us
.include ../circuits/lna.spice

* The record starts from the operating point, so the amplifier is biased when a 25 mV step with a 20 ps edge
* kicks every mode. A ramp from 0 V seeds an oscillation only at nanovolts and spends a microsecond of 20 ps
* steps on the bias coming up.
vsupply supply 0 pwl(0 {vdd} 50n {vdd} 50.02n {1.01*vdd})

* supply and core ground through their bond wires, EN, source and load on the board
rsupply supply supply_wire 0.1
lsupply supply_wire vdd 1n
lground vss 0 0.2n

* Ls returns on its own downbond, of the same 0.2 nH as the core's ground
lls_ground ls_ground 0 0.2n
ren supply en 1k
rgain supply gain 1k

* quiet source
rsrc pad 0 50
xlg pad rfin inductor l={l_g} q=40
xlna rfin rfout en gain vdd vss ls_ground lna
rload rfout 0 50

* Gear integration damps a weak mode at and above the band faster than it grows, so a tank with a Q of
* -300 at 2.44 GHz reads quiet under gear; trapezoidal integration adds no damping of its own.
.option method=trap

* KLU, which .noise cannot use, solves the extracted core about three times faster than the default solver
.option klu

.control
* the largest step is a quarter period at 12 GHz, the top of the stability sweep
save v(supply) i(vsupply) v(rfout) v(xlna.x)
tran 20p 2.05u 0 20p
let supply_v = v(supply)
let supply_a = -i(vsupply)
let rfout_v = v(rfout)
let x_v = v(xlna.x)
set wr_singlescale
set wr_vecnames
wrdata quiet.dat supply_v supply_a rfout_v x_v
.endc
.end
