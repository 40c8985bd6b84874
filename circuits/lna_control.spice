* Control: the EN and GAIN Schmitt triggers, the enable buffer chain, the mode gates, the input hold driver,
* and the comparator and latch of the strong-signal detector.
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

.subckt lna_control en gain peak level vp enb ens enb2 stop low lowb hold_gate vdd vss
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

* Gainbuf, a nor of gainout, strong and cmp, drives the mode gates, so that a trip of the detector acts
* as a gain fall. Cmp acts at once, and strong holds low gain once the latch has set.
xgnap1 gainm gainout vdd vdd sg13_hv_pmos w=2u l=0.45u
xgnap2 gainmm strong gainm vdd sg13_hv_pmos w=2u l=0.45u
xgnap3 gainbuf cmp gainmm vdd sg13_hv_pmos w=2u l=0.45u
xgnan1 gainbuf gainout vss vss sg13_hv_nmos w=0.5u l=0.45u
xgnan2 gainbuf strong vss vss sg13_hv_nmos w=0.5u l=0.45u
xgnan3 gainbuf cmp vss vss sg13_hv_nmos w=2u l=0.45u

* Comparator: cmp rises once peak passes level. About 24 uA from four fifths of a mirror unit give the
* pair the gain that moves cmp across its wiring soon after peak passes level on a slow rise of the input,
* which with 6 uA came about 2 dB late on the 1 us ramp. The mirror's gm is near the pair's at slow_cold, so
* its mismatch reaches the input nearly in full, and the mirror is 18 um2 a side and the pair 16 um2 for an
* offset of about 3 mV sigma. Cmp is low when idle and drives the latch itself.
xct ctail vp vdd vdd sg13_hv_pmos w=8u l=1u
xcpp cdiode peak ctail vdd sg13_hv_pmos w=8u l=2u
xcpl cmp level ctail vdd sg13_hv_pmos w=8u l=2u
xcnd cdiode cdiode vss vss sg13_hv_nmos w=3u l=6u
xcnm cmp cdiode vss vss sg13_hv_nmos w=3u l=6u

* Settle holds cmp low and clears the latch while en is low and while started is low, since the detector's
* peak starts above level and falls below it only once d2 has settled. Then 500 kohm of rhigh into 1 pF let
* it fall within about 0.5 to 1.3 us, slower when cold as is the detector. The mim sits on vdd, so that a fast
* supply ramp lifts settle before started can act. The rhigh ends on enb, so that it draws no current
* while en is low. The clear takes enbuf, two gates ahead of ens, so that at an en rise after a trip the
* latch has cleared before the stack starts, which at ens took an sg13_hv device to 3.30 V at fast_cold.
xsettlep settle ens vdd vdd sg13_hv_pmos w=1u l=0.45u

* Starting stands high until the reference has lifted vp into regulation, above the threshold of xstartn,
* which at tt takes about 1.75 V of vdd. Started then holds settle at vdd, so that the detector stays clear
* at low supply however slow the ramp. The pull-up is 1 Mohm of rhigh, about 2.5 uA at tt, since a pmos
* pull-up is in weak inversion at the low supply where the comparator can first move. Xstartv takes a copy
* of the reference current, which flows only once vp has fallen, so that vp still at vdd as the reference
* starts cannot pull starting low.
xstartr_1 vdd startr_1 vss rhigh w=0.5u l=18.7u
xstartr_2 startr_1 startr_2 vss rhigh w=0.5u l=18.7u
xstartr_3 startr_2 startr_3 vss rhigh w=0.5u l=18.7u
xstartr_4 startr_3 startr_4 vss rhigh w=0.5u l=18.7u
xstartr_5 startr_4 startr_5 vss rhigh w=0.5u l=18.7u
xstartr_6 startr_5 startr_6 vss rhigh w=0.5u l=18.7u
xstartr_7 startr_6 startr_7 vss rhigh w=0.5u l=18.7u
xstartr_8 startr_7 startr_8 vss rhigh w=0.5u l=18.7u
xstartr_9 startr_8 startr_9 vss rhigh w=0.5u l=18.7u
xstartr_10 startr_9 startr_10 vss rhigh w=0.5u l=18.7u
xstartr_11 startr_10 startr_11 vss rhigh w=0.5u l=18.7u
xstartr_12 startr_11 startr_12 vss rhigh w=0.5u l=18.7u
xstartr_13 startr_12 startr_13 vss rhigh w=0.5u l=18.7u
xstartr_14 startr_13 startr_14 vss rhigh w=0.5u l=18.7u
xstartr_15 startr_14 startr_15 vss rhigh w=0.5u l=18.7u
xstartr_16 startr_15 starting vss rhigh w=0.5u l=18.7u
xstartcopy startbias vp vdd vdd sg13_hv_pmos w=1u l=4u
xstartdiode startbias startbias vss vss sg13_hv_nmos w=1u l=2u
xstartn starting vp startm vss sg13_hv_nmos w=2u l=1u
xstartv startm startbias vss vss sg13_hv_nmos w=8u l=1u
xstartedp started starting vdd vdd sg13_hv_pmos w=1u l=0.45u
xstartedn started starting vss vss sg13_hv_nmos w=0.5u l=0.45u
xsettleq settle started vdd vdd sg13_hv_pmos w=1u l=0.45u
xsettle_cap settle vdd cap_cmim w=26u l=26u
xsettle_1 settle settle_1 vss rhigh w=0.5u l=18.7u
xsettle_2 settle_1 settle_2 vss rhigh w=0.5u l=18.7u
xsettle_3 settle_2 settle_3 vss rhigh w=0.5u l=18.7u
xsettle_4 settle_3 settle_4 vss rhigh w=0.5u l=18.7u
xsettle_5 settle_4 settle_5 vss rhigh w=0.5u l=18.7u
xsettle_6 settle_5 settle_6 vss rhigh w=0.5u l=18.7u
xsettle_7 settle_6 settle_7 vss rhigh w=0.5u l=18.7u
xsettle_8 settle_7 enb vss rhigh w=0.5u l=18.7u
xcmpclear cmp settle vss vss sg13_hv_nmos w=1u l=0.45u
xstrongclear strong settle strongclear vss sg13_hv_nmos w=2u l=0.45u
xstrongclear2 strongclear enbuf vss vss sg13_hv_nmos w=2u l=0.45u

* Latch: strong is a nor of strongb and of gain low, and the clear above overrides its weak pull-up. The
* latch keeps its state while en is low, so that an en fall while it is set is a fall in low gain, and an
* en rise always clears it. Both states solve the operating point, so 100 kohm of rhigh holds strong to
* vss and strongb to vdd while en is high. A power-up, and an operating point solved by source stepping,
* find them there first, and the latch overrides them once set, drawing 50 uA then, in low gain only.
* Switches on ens and enb open the pulls while en is low, so that a latch set then draws nothing.
* two segments of 14.95 um, one 30 um bar with both segments' heads counted
xstrongr_1 strong strongr_1 vss rhigh w=0.5u l=14.95u
xstrongr_2 strongr_1 strongrs vss rhigh w=0.5u l=14.95u
xstrongbr_1 strongbrs strongbr_1 vss rhigh w=0.5u l=14.95u
xstrongbr_2 strongbr_1 strongb vss rhigh w=0.5u l=14.95u
xstrongrs strongrs ens vss vss sg13_hv_nmos w=1u l=0.45u
xstrongbrs strongbrs enb vdd vdd sg13_hv_pmos w=1u l=0.45u
xsbp1 strongm1 gainout vdd vdd sg13_hv_pmos w=2u l=0.45u
xsbp3 strong strongb strongm1 vdd sg13_hv_pmos w=2u l=0.45u
xsbn1 strong gainout vss vss sg13_hv_nmos w=1u l=0.45u
xsbn3 strong strongb vss vss sg13_hv_nmos w=2u l=0.45u

* Cmp reaches only about 1.5 V, where the pmos it drives still conducts, so its nmos is the stronger.
xsnp1 strongbm cmp vdd vdd sg13_hv_pmos w=2u l=0.45u
xsnp2 strongb strong strongbm vdd sg13_hv_pmos w=2u l=0.45u
xsnn1 strongb cmp vss vss sg13_hv_nmos w=4u l=0.45u
xsnn2 strongb strong vss vss sg13_hv_nmos w=1u l=0.45u
xcstrong strong vss cap_cmim w=4u l=4u
xcstrongb strongb vdd cap_cmim w=4u l=4u

* The stack stops when en or gain is low. The nand takes enbuf, so that its output rises as fast as enb
* at an en fall and the g3 pull still acts before the reference is starved.
xstopp1 stop enbuf vdd vdd sg13_hv_pmos w=2u l=0.45u
xstopp2 stop gainbuf vdd vdd sg13_hv_pmos w=2u l=0.45u
xstopn1 stop enbuf stopm vss sg13_hv_nmos w=2u l=0.45u
xstopn2 stopm gainbuf vss vss sg13_hv_nmos w=2u l=0.45u

* Low gain: gain low, and en high or the hold still open. The bypass thus stays closed after an en fall
* until the hold is on, so that the tone at rfin never finds the input undamped.
xlowp1 lowm enb vdd vdd sg13_hv_pmos w=4u l=0.45u
xlowp3 lowm hold_gate vdd vdd sg13_hv_pmos w=4u l=0.45u
xlowp2 low gainbuf lowm vdd sg13_hv_pmos w=4u l=0.45u
xlown1 low enb lown vss sg13_hv_nmos w=1u l=0.45u
xlown3 lown hold_gate vss vss sg13_hv_nmos w=1u l=0.45u
xlown2 low gainbuf vss vss sg13_hv_nmos w=1u l=0.45u
xlowbp lowb low vdd vdd sg13_hv_pmos w=1u l=0.45u
xlowbn lowb low vss vss sg13_hv_nmos w=0.5u l=0.45u

* The hold closes once stop has held for about 300 ns, so that m1 turns off well after m3 in high gain.
* Stop charges the ramp through 150 kohm of rppd into 1.35 pF, since rhigh spreads 2.4 times over the
* corners and rppd with the mim about 1.6 times. The ramp is at vdd already in low gain, where m1 is off.
xramp_1 stop ramp_1 vss rppd w=0.5u l=18u
xramp_2 ramp_1 ramp_2 vss rppd w=0.5u l=18u
xramp_3 ramp_2 ramp_3 vss rppd w=0.5u l=18u
xramp_4 ramp_3 ramp_4 vss rppd w=0.5u l=18u
xramp_5 ramp_4 ramp_5 vss rppd w=0.5u l=18u
xramp_6 ramp_5 ramp_6 vss rppd w=0.5u l=18u
xramp_7 ramp_6 ramp_7 vss rppd w=0.5u l=18u
xramp_8 ramp_7 ramp_8 vss rppd w=0.5u l=18u
xramp_9 ramp_8 ramp_9 vss rppd w=0.5u l=18u
xramp_10 ramp_9 ramp_10 vss rppd w=0.5u l=18u
xramp_11 ramp_10 ramp_11 vss rppd w=0.5u l=18u
xramp_12 ramp_11 ramp_12 vss rppd w=0.5u l=18u
xramp_13 ramp_12 ramp_13 vss rppd w=0.5u l=18u
xramp_14 ramp_13 ramp_14 vss rppd w=0.5u l=18u
xramp_15 ramp_14 ramp_15 vss rppd w=0.5u l=18u
xramp_16 ramp_15 ramp vss rppd w=0.5u l=18u
xramp_cap ramp vss cap_cmim w=30u l=30u

* The ramp is emptied within a few ns while the stack runs, so that a short en or gain pulse starts
* the next fall from zero.
xrampn1 ramp ens rampm vss sg13_hv_nmos w=1u l=0.45u
xrampn2 rampm gainbuf vss vss sg13_hv_nmos w=1u l=0.45u

* Regenerative stage: tripout falls once the ramp passes about 0.57 of vdd. The weak feedback of the
* trigger switches its output only as fast as the load lets it, which with the ramp's slow slope took
* about 100 ns behind the long wires of the gate stage, so two small inverters stand beside it.
xtrip ramp tripout vdd vss lna_schmitt
xtrippedp tripped tripout vdd vdd sg13_hv_pmos w=1u l=0.45u
xtrippedn tripped tripout vss vss sg13_hv_nmos w=0.5u l=0.45u
xtripp trip tripped vdd vdd sg13_hv_pmos w=2u l=0.45u
xtripn trip tripped vss vss sg13_hv_nmos w=1u l=0.45u

* Release follows ens up about 20 ns late through 65 kohm and 0.6 pF, which lets the bypass close before
* the hold opens at an en rise in low gain. It falls with enb at once, so that in low gain the hold closes
* a few ns after an en fall.
xrelease ens release vss rhigh w=0.5u l=20u
xrelease_cap release vss cap_cmim w=20u l=20u
xreleasen release enb vss vss sg13_hv_nmos w=1u l=0.45u

* hold gate, a nor of trip and release
xholdp1 holdm trip vdd vdd sg13_hv_pmos w=4u l=0.45u
xholdp2 hold_gate release holdm vdd sg13_hv_pmos w=4u l=0.45u
xholdn1 hold_gate trip vss vss sg13_hv_nmos w=2u l=0.45u
xholdn2 hold_gate release vss vss sg13_hv_nmos w=2u l=0.45u
.ends lna_control
