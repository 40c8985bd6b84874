LNA held off: a +6 dBm tone at RFIN with EN low
.include ../circuits/lna.spice

* supply ramp with EN low, then the tone from 3 us for 100 ns, once the slow gate of the hold is near vdd
vdd vdd 0 pwl(0 0 100n {vdd})
ven enable 0 0
ren enable en 1k
rgain vdd gain 1k

.param emf={sqrt(0.4*pow(10,6/10))}
venvelope envelope 0 pwl(0 0 3u 0 3.0002u {emf} 3.1u {emf} 3.1002u 0)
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
tran 1n 3.12u 2.9u 20n
let vdd_v = v(vdd)
let en_v = v(en)
let tone_v = v(envelope)
let ground = v(vdd) - v(vdd)

* terminals of every sg13_lv device
let lv_m1_d = v(xcore.xinput.d1)
let lv_m1_g = v(xcore.g1)
let lv_m1_s = v(s1)
let lv_m1_b = ground
let lv_m2_d = v(d2)
let lv_m2_g = v(xcore.g2)
let lv_m2_s = v(xcore.xinput.d1)
let lv_m2_b = ground
let lv_ma_d = v(xcore.xbias.vn)
let lv_ma_g = v(xcore.xbias.vn)
let lv_ma_s = v(xcore.xbias.ns)
let lv_ma_b = ground
let lv_mb_d = v(xcore.xbias.nb)
let lv_mb_g = v(xcore.xbias.vn)
let lv_mb_s = v(xcore.xbias.nr)
let lv_mb_b = ground
let lv_m2r_d = v(xcore.xbias.vb1)
let lv_m2r_g = v(xcore.g2)
let lv_m2r_s = v(xcore.xbias.d4)
let lv_m2r_b = ground
let lv_m4_d = v(xcore.xbias.d4)
let lv_m4_g = v(xcore.xbias.vb1)
let lv_m4_s = ground
let lv_m4_b = ground
let lv_clamp_d = v(xcore.xbias.vb1)
let lv_clamp_g = v(xcore.xbias.vb1)
let lv_clamp_s = v(xcore.xbias.d4)
let lv_clamp_b = ground
let lv_my_d = v(xcore.xbias.y)
let lv_my_g = v(xcore.xbias.y)
let lv_my_s = ground
let lv_my_b = ground

set wr_singlescale
set wr_vecnames
wrdata off_input.dat vdd_v en_v tone_v
+ lv_m1_d lv_m1_g lv_m1_s lv_m1_b lv_m2_d lv_m2_g lv_m2_s lv_m2_b
+ lv_ma_d lv_ma_g lv_ma_s lv_ma_b lv_mb_d lv_mb_g lv_mb_s lv_mb_b
+ lv_m2r_d lv_m2r_g lv_m2r_s lv_m2r_b lv_m4_d lv_m4_g lv_m4_s lv_m4_b
+ lv_clamp_d lv_clamp_g lv_clamp_s lv_clamp_b lv_my_d lv_my_g lv_my_s lv_my_b
.endc
.end
