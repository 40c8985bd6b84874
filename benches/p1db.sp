LNA input compression point, tone stepped in available power
.include ../circuits/lna.spice

* supply and enable
vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 1k
rgain vdd gain 1k

* staircase of available power: -40, -30, then -26 to -12 dBm in 1 dB steps, 12 ns each
.param emf0={sqrt(0.4*pow(10,-40/10))}
.param emf1={sqrt(0.4*pow(10,-30/10))}
.param emf2={sqrt(0.4*pow(10,-26/10))}
.param emf3={sqrt(0.4*pow(10,-25/10))}
.param emf4={sqrt(0.4*pow(10,-24/10))}
.param emf5={sqrt(0.4*pow(10,-23/10))}
.param emf6={sqrt(0.4*pow(10,-22/10))}
.param emf7={sqrt(0.4*pow(10,-21/10))}
.param emf8={sqrt(0.4*pow(10,-20/10))}
.param emf9={sqrt(0.4*pow(10,-19/10))}
.param emf10={sqrt(0.4*pow(10,-18/10))}
.param emf11={sqrt(0.4*pow(10,-17/10))}
.param emf12={sqrt(0.4*pow(10,-16/10))}
.param emf13={sqrt(0.4*pow(10,-15/10))}
.param emf14={sqrt(0.4*pow(10,-14/10))}
.param emf15={sqrt(0.4*pow(10,-13/10))}
.param emf16={sqrt(0.4*pow(10,-12/10))}
venvelope envelope 0 pwl(
+ 0 0 2n 0 2.2n {emf0} 14.0n {emf0}
+ 14.2n {emf1} 26.0n {emf1} 26.2n {emf2} 38.0n {emf2}
+ 38.2n {emf3} 50.0n {emf3} 50.2n {emf4} 62.0n {emf4}
+ 62.2n {emf5} 74.0n {emf5} 74.2n {emf6} 86.0n {emf6}
+ 86.2n {emf7} 98.0n {emf7} 98.2n {emf8} 110.0n {emf8}
+ 110.2n {emf9} 122.0n {emf9} 122.2n {emf10} 134.0n {emf10}
+ 134.2n {emf11} 146.0n {emf11} 146.2n {emf12} 158.0n {emf12}
+ 158.2n {emf13} 170.0n {emf13} 170.2n {emf14} 182.0n {emf14}
+ 182.2n {emf15} 194.0n {emf15} 194.2n {emf16} 206.0n {emf16} )
* 2.44 GHz tone under the envelope
btone src 0 v=v(envelope)*sin(1.5331e10*time)
rsrc src pad 50
xlg pad rfin inductor l={l_g} q=40

* The core and its lumped inductors are wired here rather than through lna, since signoff maps inner
* probes such as xcore.xcontrol.strong onto the extracted netlist only in a cell that the deck instantiates.
xcore rfin rfout en gain vdd 0 s1 d2 x d3 lna_core
xls s1 0 inductor l={l_s} q=10
xl1 d2 x inductor l={l_1} q=10
xlout vdd d3 inductor l={l_out} q=10
rload rfout 0 50

* Trapezoidal integration adds no damping of its own, so 10 ps steps read the compression point within
* 0.02 dB of gear at 4 ps (tt, extracted core) in 40% of the time.
.option method=trap

* KLU, which .noise cannot use, solves the extracted core about three times faster than the default solver
.option klu

.control
tran 10p 206.0n 0 10p
let vdd_v = v(vdd)
let tone_v = v(envelope)
let rfout_v = v(rfout)
let strong_v = v(xcore.xcontrol.strong)
set wr_singlescale
set wr_vecnames
wrdata p1db.dat vdd_v tone_v rfout_v strong_v
.endc
.end
