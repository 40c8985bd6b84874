LNA held off: a +6 dBm tone at RFIN with EN low
.include ../circuits/lna.spice

* supply ramp with EN low, then the tone from 3 us for 40 ns, once the slow gate of the hold is near vdd
vdd vdd 0 pwl(0 0 100n {vdd})
ven enable 0 0
ren enable en 1k
rgain vdd gain 1k

.param emf={sqrt(0.4*pow(10,6/10))}
venvelope envelope 0 pwl(0 0 3u 0 3.0002u {emf} 3.04u {emf} 3.0402u 0)
btone src 0 v=v(envelope)*sin(1.5331e10*time)
rsrc src pad 50
xlg pad rfin inductor l={l_g} q=40

* The core and its lumped inductors are wired here rather than through lna, since signoff maps inner
* probes such as xcore.xinput.d1 onto the extracted netlist only in a cell that the deck instantiates.
xcore rfin rfout en gain vdd 0 s1 d2 x d3 lna_core
xls s1 0 inductor l={l_s} q=10
xl1 d2 x inductor l={l_1} q=10
xlout vdd d3 inductor l={l_out} q=10
rload rfout 0 50

* KLU, which .noise cannot use, solves the extracted core about three times faster than the default solver
.option klu

.control
* keep only the nodes that the figures read
.include saved.inc
save v(vdd) v(en) v(envelope)

tran 1n 3.06u 2.9u 20n
let vdd_v = v(vdd)
let en_v = v(en)
let tone_v = v(envelope)

* widest and lowest terminal voltages of the rated devices
.include probes.inc

set wr_singlescale
set wr_vecnames
wrdata off_input.dat vdd_v en_v tone_v $rated
.endc
.end
