LNA operating point over power-up, enable edges and a -25 dBm tone
.include ../circuits/lna.spice

* supply ramps with EN low; EN rises at 3 us, falls at 6 us and rises again at 8 us
vdd vdd 0 pwl(0 0 100n {vdd})
ven enable 0 pwl(0 0 3u 0 3.001u {vdd} 6u {vdd} 6.001u 0 8u 0 8.001u {vdd})
ren enable en 1k

* -25 dBm tone for 50 ns before each falling edge or the end
.param emf={sqrt(0.4*pow(10,-25/10))}
venvelope envelope 0 pwl(0 0 5.9u 0 5.9002u {emf} 5.95u {emf} 5.9502u 0 10.9u 0 10.9002u {emf} 10.95u {emf} 10.9502u 0)
btone src 0 v=v(envelope)*sin(1.5331e10*time)
rsrc src pad 50
xlg pad rfin inductor l={l_g} q=40
xlna rfin rfout en vdd 0 0 lna
rload rfout 0 50

.control
tran 1n 11u
let supply_a = -i(vdd)
let vdd_v = v(vdd)
let en_v = v(en)
let x_v = v(xlna.x)
let tone_v = v(envelope)
let ground = v(vdd) - v(vdd)

* terminals of every sg13_lv device
let lv_m1_d = v(xlna.xcore.xinput.d1)
let lv_m1_g = v(xlna.xcore.g1)
let lv_m1_s = v(xlna.s1)
let lv_m1_b = ground
let lv_m2_d = v(xlna.d2)
let lv_m2_g = v(xlna.xcore.g2)
let lv_m2_s = v(xlna.xcore.xinput.d1)
let lv_m2_b = ground
let lv_ma_d = v(xlna.xcore.xbias.vn)
let lv_ma_g = v(xlna.xcore.xbias.vn)
let lv_ma_s = v(xlna.xcore.xbias.ns)
let lv_ma_b = ground
let lv_mb_d = v(xlna.xcore.xbias.nb)
let lv_mb_g = v(xlna.xcore.xbias.vn)
let lv_mb_s = v(xlna.xcore.xbias.nr)
let lv_mb_b = ground
let lv_m2r_d = v(xlna.xcore.xbias.vb1)
let lv_m2r_g = v(xlna.xcore.g2)
let lv_m2r_s = v(xlna.xcore.xbias.d4)
let lv_m2r_b = ground
let lv_m4_d = v(xlna.xcore.xbias.d4)
let lv_m4_g = v(xlna.xcore.xbias.vb1)
let lv_m4_s = ground
let lv_m4_b = ground
let lv_clamp_d = v(xlna.xcore.xbias.vb1)
let lv_clamp_g = v(xlna.xcore.xbias.vb1)
let lv_clamp_s = v(xlna.xcore.xbias.d4)
let lv_clamp_b = ground
let lv_my_d = v(xlna.xcore.xbias.y)
let lv_my_g = v(xlna.xcore.xbias.y)
let lv_my_s = ground
let lv_my_b = ground

set wr_singlescale
set wr_vecnames
wrdata op.dat supply_a vdd_v en_v x_v tone_v
+ lv_m1_d lv_m1_g lv_m1_s lv_m1_b lv_m2_d lv_m2_g lv_m2_s lv_m2_b
+ lv_ma_d lv_ma_g lv_ma_s lv_ma_b lv_mb_d lv_mb_g lv_mb_s lv_mb_b
+ lv_m2r_d lv_m2r_g lv_m2r_s lv_m2r_b lv_m4_d lv_m4_g lv_m4_s lv_m4_b
+ lv_clamp_d lv_clamp_g lv_clamp_s lv_clamp_b lv_my_d lv_my_g lv_my_s lv_my_b
.endc
.end
