LNA input hold over the EN edges, with a strong tone at RFIN in both gain modes
.include ../circuits/lna.spice

* The runs start from the operating point with EN high, since a supply ramp spends a microsecond on the
* start-up. EN falls at 100 ns and, in the second and third runs, rises at 300 ns.
.param gain_level=1 rise_at=10u
vdd vdd 0 {vdd}
ven enable 0 pwl(0 {vdd} 100n {vdd} 101n 0 {rise_at} 0 {rise_at+1n} {vdd})
ren enable en 1k
vgain gain_source 0 {gain_level*vdd}
rgain gain_source gain 1k

* The first run puts +6 dBm at RFIN from 500 ns after the EN fall for 20 ns, which reaches its largest swing
* within 4 ns. The second puts -10 dBm on from 10 ns before each edge until the hold has settled and the
* measurement's guard has passed, with about 40 ns to spare at the slowest corner.
.param tone_dbm=6 first_on=600n first_off=620n second_on=10u second_off=10.1u
.param emf={sqrt(0.4*pow(10,tone_dbm/10))}
venvelope envelope 0 pwl(0 0 {first_on} 0 {first_on+0.2n} {emf} {first_off} {emf} {first_off+0.2n} 0
+ {second_on} 0 {second_on+0.2n} {emf} {second_off} {emf} {second_off+0.2n} 0)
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

* Trapezoidal integration takes about a third fewer steps under the tone than gear, and since it adds no
* damping of its own it reads the swings about 1 mV wider at fast_hot.
.option method=trap

.control
* keep only the nodes that the figures read
.include saved.inc
save i(vdd) v(vdd) v(en) v(gain) v(envelope) v(xcore.hold_gate) v(xcore.stop)

* high gain, +6 dBm from 500 ns after the EN fall
tran 1n 621n 0 20n
let supply_a = -i(vdd)
let vdd_v = v(vdd)
let en_v = v(en)
let gain_v = v(gain)
let tone_v = v(envelope)
let hold_v = v(xcore.hold_gate)
let stop_v = v(xcore.stop)

* widest and lowest terminal voltages of the rated devices
.include probes.inc

set wr_singlescale
set wr_vecnames
wrdata off_edges_high.dat supply_a vdd_v en_v gain_v tone_v hold_v stop_v $rated

* low gain, -10 dBm over the EN fall and over the EN rise
alterparam gain_level=0
alterparam rise_at=300n
alterparam tone_dbm=-10
alterparam first_on=90n
alterparam first_off=185n
alterparam second_on=290n
alterparam second_off=470n
reset
.include saved.inc
save i(vdd) v(vdd) v(en) v(gain) v(envelope) v(xcore.hold_gate) v(xcore.stop)
tran 1n 471n 0 20n
let supply_a = -i(vdd)
let vdd_v = v(vdd)
let en_v = v(en)
let gain_v = v(gain)
let tone_v = v(envelope)
let hold_v = v(xcore.hold_gate)
.include probes.inc
wrdata off_edges_low.dat supply_a vdd_v en_v gain_v tone_v hold_v $rated

* high gain, -10 dBm from 2 ns, which trips the detector, until 85 ns after the EN fall, and no tone over
* the EN rise, after which the latch must stay clear, also once settle has let it go up to 1.2 us later
alterparam gain_level=1
alterparam first_on=2n
alterparam second_on=20u
alterparam second_off=20.1u
reset
.include saved.inc
save i(vdd) v(vdd) v(en) v(gain) v(envelope) v(xcore.hold_gate) v(xcore.xcontrol.strong)
tran 1n 2000n 0 20n
let supply_a = -i(vdd)
let vdd_v = v(vdd)
let en_v = v(en)
let gain_v = v(gain)
let tone_v = v(envelope)
let hold_v = v(xcore.hold_gate)
let strong_v = v(xcore.xcontrol.strong)
.include probes.inc
wrdata off_edges_tripped.dat supply_a vdd_v en_v gain_v tone_v hold_v strong_v $rated
.endc
.end
