* Strong-signal detector: a peak follower on D2 and its replica, compared in lna_control.
.subckt lna_detector d2 peak level vp enb vdd vss
* 50 fF against the few fF of the gate passes most of the d2 swing. The bottom plate sits on d2, where
* its few fF to the substrate add to a large node, and the noise budget counts the detector as 30 fF at d2
* in the tuning of l1.
xcc gate d2 cap_cmim w=5.8u l=5.8u

* 200 kohm and 55 fF, about 11 ns: far above the rf period, far below the rise of x at start-up
* three segments of 19.93 um, one 60 um bar with every segment's heads counted
xrb_1 gate rb_1 vss rhigh w=0.5u l=19.93u
xrb_2 rb_1 rb_2 vss rhigh w=0.5u l=19.93u
xrb_3 rb_2 t1 vss rhigh w=0.5u l=19.93u

* The divider sets the replica's gate dv above t1, a fixed fraction of vdd, so that the threshold
* in d2 swing holds over the corners, where a drop across a resistor of the reference would follow mobility.
xtsw top enb vdd vdd sg13_hv_pmos w=1u l=0.45u
* ra and rc are three segments of 18.6 um and five of 18.32 um, single 56 and 92 um bars with every
* segment's heads counted
xra_1 top ra_1 vss rhigh w=0.5u l=18.6u
xra_2 ra_1 ra_2 vss rhigh w=0.5u l=18.6u
xra_3 ra_2 t2 vss rhigh w=0.5u l=18.6u
* xrd is 1 um wide, since its mismatch moves dv in full
xrd t2 t1 vss rhigh w=1u l=12.9u
xrc_1 t1 rc_1 vss rhigh w=0.5u l=18.32u
xrc_2 rc_1 rc_2 vss rhigh w=0.5u l=18.32u
xrc_3 rc_2 rc_3 vss rhigh w=0.5u l=18.32u
xrc_4 rc_3 rc_4 vss rhigh w=0.5u l=18.32u
xrc_5 rc_4 vss vss rhigh w=0.5u l=18.32u

* Bias of the follower sinks, about 0.7 uA from one fortieth of a mirror unit. The sinks are 16 um2, since
* their mismatch moves each follower's vgs by about 0.6 of their own.
xpsink nbias vp vdd vdd sg13_hv_pmos w=1u l=4u
xnsink nbias nbias vss vss sg13_hv_nmos w=4u l=4u

* The peak follower charges its hold node at every crest and the sink drains it slowly, so peak rises
* with the swing. Thick oxide, since the gate swings about 1 V at -10 dBm before the trip. The followers
* stay at 4 um2, though their mismatch is the largest part of the detector's, since a larger gate would
* take a share of the d2 swing from xcc.
xmf vdd gate peak vss sg13_hv_nmos w=4u l=1u
xsf peak nbias vss vss sg13_hv_nmos w=4u l=4u
xcpeak peak vss cap_cmim w=8u l=8u

* The replica holds level dv above the idle peak. Its larger capacitor lets level fall more slowly than
* peak when the supply collapses, which keeps the comparator from tripping then.
xmr vdd t2 level vss sg13_hv_nmos w=4u l=1u
xsr level nbias vss vss sg13_hv_nmos w=4u l=4u
xclevel level vss cap_cmim w=12u l=12u
.ends lna_detector
