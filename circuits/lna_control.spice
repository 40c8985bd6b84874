* Control: the EN and GAIN Schmitt triggers, the enable buffer chain, the mode gates and the input hold driver.
.subckt lna_schmitt in out vdd vss
* An rc of 65 kohm and 97 fF, about 6 ns, slows a 1 ns edge at the pin. Without it the long input devices
* pass enough charge as they turn off to drive pm and nm about 0.8 V past the rails, and the feedback devices
* see up to 3.45 V.
xfilter in filtered vss rhigh w=0.5u l=20u
xfilter_cap filtered vss cap_cmim w=8u l=8u

* Feedback devices of a quarter (nmos) and an eighth (pmos) of the input w/l put the thresholds near
* 0.57 and 0.45 of vdd at every corner. Long input devices keep the through current under 1 uA
* at an input of 0.3 or 0.7 of vdd.
xp1 pm filtered vdd vdd sg13_hv_pmos w=1u l=2u
xp2 out filtered pm vdd sg13_hv_pmos w=1u l=2u
xp3 pm out vss vdd sg13_hv_pmos w=0.5u l=8u
xn1 nm filtered vss vss sg13_hv_nmos w=0.5u l=4u
xn2 out filtered nm vss sg13_hv_nmos w=0.5u l=4u
xn3 nm out vdd vss sg13_hv_nmos w=0.5u l=16u
.ends lna_schmitt

.subckt lna_control en gain enb ens enb2 stop low lowb hold_gate vdd vss
* schmitt-trigger inputs, thick oxide since en and gain swing to vdd
xen en enout vdd vss lna_schmitt
xgain gain gainout vdd vss lna_schmitt

* two inverters give enb for the pulls, which must close first at en falling
xenap enbuf enout vdd vdd sg13_hv_pmos w=1u l=0.45u
xenan enbuf enout vss vss sg13_hv_nmos w=0.5u l=0.45u
xenbp enb enbuf vdd vdd sg13_hv_pmos w=4u l=0.45u
xenbn enb enbuf vss vss sg13_hv_nmos w=2u l=0.45u

* a third gives ens for the reference switch, its starve pulls and the start-up, one gate after the pulls
xensp ens enb vdd vdd sg13_hv_pmos w=4u l=0.45u
xensn ens enb vss vss sg13_hv_nmos w=2u l=0.45u

* and a fourth the high-side starve signal
xenb2p enb2 ens vdd vdd sg13_hv_pmos w=1u l=0.45u
xenb2n enb2 ens vss vss sg13_hv_nmos w=0.5u l=0.45u

* one inverter gives gainbuf for the mode gates
xgnap gainbuf gainout vdd vdd sg13_hv_pmos w=1u l=0.45u
xgnan gainbuf gainout vss vss sg13_hv_nmos w=0.5u l=0.45u

* The stack stops when en or gain is low. The nand takes enbuf, so that its output rises as fast as enb
* at an en fall and the g3 pull still acts before the reference is starved.
xstopp1 stop enbuf vdd vdd sg13_hv_pmos w=2u l=0.45u
xstopp2 stop gainbuf vdd vdd sg13_hv_pmos w=2u l=0.45u
xstopn1 stop enbuf stopm vss sg13_hv_nmos w=2u l=0.45u
xstopn2 stopm gainbuf vss vss sg13_hv_nmos w=2u l=0.45u

* low gain: en high and gain low, a nor of enb and gainbuf
xlowp1 lowm enb vdd vdd sg13_hv_pmos w=4u l=0.45u
xlowp2 low gainbuf lowm vdd sg13_hv_pmos w=4u l=0.45u
xlown1 low enb vss vss sg13_hv_nmos w=1u l=0.45u
xlown2 low gainbuf vss vss sg13_hv_nmos w=1u l=0.45u
xlowbp lowb low vdd vdd sg13_hv_pmos w=1u l=0.45u
xlowbn lowb low vss vss sg13_hv_nmos w=0.5u l=0.45u

* gate stage of the input hold
* The weak long pull-up brings the hold's gate up over some hundred ns after ens falls, so m1 turns off
* well after m3. The strong pull-down opens the hold within a few ns of ens rising.
xhold_up hold_gate ens vdd vdd sg13_hv_pmos w=0.5u l=80u
xhold_down hold_gate ens vss vss sg13_hv_nmos w=2u l=0.45u
.ends lna_control
