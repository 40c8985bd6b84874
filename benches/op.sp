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
xlna rfin rfout en vdd 0 lna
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

set wr_singlescale
set wr_vecnames
wrdata op.dat supply_a vdd_v en_v x_v tone_v lv_m1_d lv_m1_g lv_m1_s lv_m1_b lv_m2_d lv_m2_g lv_m2_s lv_m2_b
.endc
.end
