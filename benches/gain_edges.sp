LNA gain changes under a -20 dBm tone: GAIN falls at 60 ns and rises at 1160 ns
.include ../circuits/lna.spice

* supply and enable, with GAIN from its own source
.param gain_start=1
vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 1k
vgain gain_source 0 pwl(0 {gain_start*vdd} 60n {gain_start*vdd} 61n 0 1160n 0 1161n {vdd})
rgain gain_source gain 1k

* The tone is on from 40 ns before each edge to 150 ns after it, and again from 990 to 1035 ns after it,
* since a tone through the whole record would take the run many times longer. The first 30 ns of the first
* burst before the fall give the high-gain value; a second run that starts in low gain gives that of low gain.
.param emf={sqrt(0.4*pow(10,-20/10))}
venvelope envelope 0 pwl(0 0 10n 0 10.2n {emf} 210n {emf} 210.2n 0
+ 1050n 0 1050.2n {emf} 1095n {emf} 1095.2n 0
+ 1120n 0 1120.2n {emf} 1310n {emf} 1310.2n 0
+ 2150n 0 2150.2n {emf} 2195n {emf} 2195.2n 0)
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

.control
* The truncation error control takes steps of about 12 ps while the tone is on and far longer ones between
* the bursts, which a fixed largest step would not allow.
tran 1n 2195.2n
let vdd_v = v(vdd)
let gain_v = v(gain)
let tone_v = v(envelope)
let rfout_v = v(rfout)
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

* every sg13_hv device on a node that the signal reaches; the rest sit on bias and logic nets
let hv_m3_d = v(d3)
let hv_m3_g = v(xcore.g3)
let hv_m3_s = v(x)
let hv_switch_d = v(rfin)
let hv_switch_g = v(xcore.xbypass.gate)
let hv_switch_s = v(xcore.xbypass.a)
let hv_gate_off_d = v(xcore.xbypass.gate)
let hv_gate_off_g = v(xcore.lowb)
let hv_gate_off_s = ground
let hv_g3_off_d = v(xcore.g3)
let hv_g3_off_g = v(xcore.stop)
let hv_g3_off_s = ground
let hv_x_off_d = v(x)
let hv_x_off_g = v(xcore.stop)
let hv_x_off_s = ground
let hv_hold_d = v(xcore.g1)
let hv_hold_g = v(xcore.hold_gate)
let hv_hold_s = ground

set wr_singlescale
set wr_vecnames
wrdata gain_edges.dat vdd_v gain_v tone_v rfout_v
+ lv_m1_d lv_m1_g lv_m1_s lv_m1_b lv_m2_d lv_m2_g lv_m2_s lv_m2_b
+ lv_ma_d lv_ma_g lv_ma_s lv_ma_b lv_mb_d lv_mb_g lv_mb_s lv_mb_b
+ lv_m2r_d lv_m2r_g lv_m2r_s lv_m2r_b lv_m4_d lv_m4_g lv_m4_s lv_m4_b
+ lv_clamp_d lv_clamp_g lv_clamp_s lv_clamp_b lv_my_d lv_my_g lv_my_s lv_my_b
+ hv_m3_d hv_m3_g hv_m3_s hv_switch_d hv_switch_g hv_switch_s hv_gate_off_d hv_gate_off_g hv_gate_off_s
+ hv_g3_off_d hv_g3_off_g hv_g3_off_s hv_x_off_d hv_x_off_g hv_x_off_s hv_hold_d hv_hold_g hv_hold_s

* low-gain value from a run that starts in low gain
alterparam gain_start=0
reset
tran 1n 60n
let gain_v = v(gain)
let tone_v = v(envelope)
let rfout_v = v(rfout)
wrdata gain_low.dat gain_v tone_v rfout_v
.endc
.end
