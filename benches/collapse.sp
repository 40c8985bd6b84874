LNA supply collapse with EN held high, from settled operation to 0 V in 50 ns and back
.include ../circuits/lna.spice

* supply up at 100 ns, down from 3 us to 0 V in 50 ns, held at 0 for 400 ns and up again over 100 ns
vdd vdd 0 pwl(0 0 100n {vdd} 3u {vdd} 3.05u 0 3.45u 0 3.55u {vdd})
ren vdd en 1k
rgain vdd gain 1k

* The core and its lumped inductors are wired here rather than through lna, since signoff maps inner
* probes such as xcore.xinput.d1 onto the extracted netlist only in a cell that the deck instantiates.
xcore rfin rfout en gain vdd 0 s1 d2 x d3 lna_core
xls s1 0 inductor l={l_s} q=10
xl1 d2 x inductor l={l_1} q=10
xlout vdd d3 inductor l={l_out} q=10
xlg pad rfin inductor l={l_g} q=40
rsrc pad 0 50
rload rfout 0 50

* KLU, which .noise cannot use, solves the extracted core about three times faster than the default solver
.option klu

.control
* keep only the nodes that the figures read
.include saved.inc
save v(vdd)

tran 1n 6u 0 20n
let vdd_v = v(vdd)

* widest and lowest terminal voltages of the rated devices
.include probes.inc

set wr_singlescale
set wr_vecnames
wrdata collapse.dat vdd_v $rated
.endc
.end
