LNA terminal voltages under a strong 2.44 GHz tone held for 300 ns
.include ../circuits/lna.spice

* low gain at -10 dBm unless a row sets gain_level and tone_dbm
.param gain_level=0 tone_dbm=-10
vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 1k
vgain gain_source 0 {gain_level*vdd}
rgain gain_source gain 1k

* the tone rises at 2 ns and holds for 320 ns
.param emf={sqrt(0.4*pow(10,tone_dbm/10))}
venvelope envelope 0 pwl(0 0 2n 0 2.2n {emf} 322.2n {emf})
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
save v(envelope)

* 10 ps steps put 41 points in a period, which reads a peak within 0.3%
tran 10p 322.2n 0 10p
let tone_v = v(envelope)

* widest and lowest terminal voltages of the rated devices
.include probes.inc

set wr_singlescale
set wr_vecnames
wrdata strong.dat tone_v $rated
.endc
.end
