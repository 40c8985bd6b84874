LNA detector in high gain: -25 dBm for 500 ns, a step to -10 dBm, a quiet hold, then a GAIN pulse under a -30 dBm tone
.include ../circuits/lna.spice

* supply and enable, with GAIN from its own source, falling at 1000 ns and rising at 1100 ns
vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 1k
vgain gain_source 0 pwl(0 {vdd} 1000n {vdd} 1001n 0 1100n 0 1101n {vdd})
rgain gain_source gain 1k

* -25 dBm from 2 ns, -10 dBm from 502 ns to 652 ns, no tone for the 348 ns until the GAIN fall, over which
* the latch must hold low gain, and -30 dBm from 990 to 1035 ns after the GAIN rise, since a tone through
* the whole record would take the run many times longer
.param emf_25={sqrt(0.4*pow(10,-25/10))}
.param emf_10={sqrt(0.4*pow(10,-10/10))}
.param emf_30={sqrt(0.4*pow(10,-30/10))}
venvelope envelope 0 pwl(0 0 2n 0 2.2n {emf_25} 502n {emf_25} 502.2n {emf_10} 652n {emf_10} 652.2n 0
+ 2090n 0 2090.2n {emf_30} 2135n {emf_30} 2135.2n 0)

* A B source takes no ac value, so the tone stands on a source of zero volts that drives the AC analysis.
vac tone_ac 0 dc 0 ac 1
btone src tone_ac v=v(envelope)*sin(1.5331e10*time)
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

* Trapezoidal integration takes fewer steps under the tone than gear, and adds no damping of its own, which
* under gear reads the tone gain low.
.option method=trap

.control
* Only the vectors that the deck and the probe list read are saved, which shortens the run by about 8%.
save v(vdd) v(gain) v(envelope) v(src) v(rfout)
save v(xcore.xcontrol.strong) v(xcore.low) v(xcore.peak) v(xcore.level)
.include saved.inc
set wr_singlescale
set wr_vecnames

* high-gain S21 from the operating point
ac lin 1 2.44G 2.44G
let s21 = 2*v(rfout)/v(src)
wrdata detector_ac.dat s21

* The truncation error control takes steps of about 12 ps while the tone is on and far longer ones between
* the bursts, which a fixed largest step would not allow.
tran 1n 2135.2n 0 20n
let vdd_v = v(vdd)
let gain_v = v(gain)
let tone_v = v(envelope)
let rfout_v = v(rfout)
let strong_v = v(xcore.xcontrol.strong)
let low_v = v(xcore.low)
let peak_v = v(xcore.peak)
let level_v = v(xcore.level)

* widest and lowest terminal voltages of the rated devices
.include probes.inc

wrdata detector.dat vdd_v gain_v tone_v rfout_v strong_v low_v peak_v level_v $rated
.endc
.end
