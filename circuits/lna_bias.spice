* Bias: constant-gm reference, M4 mirror under an M2 replica, M5 replica of M3, dividers and their switches.
.subckt lna_bias enb ens enb2 stop low hold_gate g1 g2 g3 x vp vdd vss
* pmos unit of every copy, 5 um fingers at l 1 um for low vdsat at 29 uA
xpa vc vp vdd vdd sg13_hv_pmos w=10u l=1u ng=2
xpb vp vp vdd vdd sg13_hv_pmos w=10u l=1u ng=2

* equal cascodes hold the drains of ma and mb together
xca vc vc vn vss sg13_hv_nmos w=2u l=0.45u
xcb vp vc nb vss sg13_hv_nmos w=2u l=0.45u

* K of 8. The pair's offset over i*rref sets the largest share of the spread of the stack current, and K of 8
* raises i*rref by about a third against K of 4 at the same current. A short l lets the current rise at hot
* enough to hold gm3 as well as gm1, where 0.6 um took less current when cold.
xma vn vn ns vss sg13_lv_nmos w=3u l=0.45u
xmb nb vn nr vss sg13_lv_nmos w=24u l=0.45u ng=8

* The hold keeps nb, and through mb also nr and ns, near ground when a supply collapse opens the reference switch
* while the gates of the pair and of xcb still fall. Half its 0.29 pF leaves them below -0.3 V at slow_cold.
xcnb nb vss cap_cmim w=14u l=14u

* rref about 4.1 kohm, 1.4 mA in the stack at typical
xrref nr ns vss rppd w=1u l=15.56u

* the switch sits in the common source, so its drop adds to both branches and cancels
xsw ns ens vss vss sg13_hv_nmos w=10u l=0.45u

* starve pulls
xoff vp ens vdd vdd sg13_hv_pmos w=1u l=0.45u
xvcoff vc enb2 vss vss sg13_hv_nmos w=1u l=0.45u

* level-sensitive start-up
* half a unit pulls t high against the 4 uA of the long pull-down while the reference runs
xst t vp vdd vdd sg13_hv_pmos w=5u l=1u
* One device of 20 um, since the middle node of two in series floated when both turned off, and a falling
* ens coupled it to -0.8 V, 3.37 V below t, at fast_cold.
xstn t ens vss vss sg13_hv_nmos w=0.5u l=20u
xstp t ens vdd vdd sg13_hv_pmos w=0.5u l=0.45u

* injects into the cascode diode whenever en is high and t is low
xsu vc t vdd vdd sg13_hv_pmos w=1u l=0.45u

* ten units, 290 uA into m4
xp4 vb1 vp vdd vdd sg13_hv_pmos w=100u l=1u ng=20

* m2 replica, three 5 um fingers put m4 at the vds of m1
xm2r vb1 g2 d4 vss sg13_lv_nmos w=15u l=0.13u ng=3

* four unit fingers of m1, ratio 5
xm4 d4 vb1 vss vss sg13_lv_nmos w=20u l=0.13u ng=4

* The clamp holds vb1 below 1.2 V while g2 is still low at start-up. It is off in operation,
* and whatever it leaks still flows in m4.
xclamp vb1 vb1 d4 vss sg13_lv_nmos w=5u l=0.13u

* rb1 about 30 kohm for its noise, with 4 pF on vb1 to keep the rf out of the mirror. A longer one slows
* the return of high gain after a gain rise at slow_cold, where g1 recharges through it with cin.
xrb1 vb1 g1 vss rhigh w=0.5u l=9u
xcvb1 vb1 vss cap_cmim w=52u l=52u

* cascode gate divider, 15 uA
* the diode makes g2 follow the threshold of m2, which holds d1 near 0.33 V at every corner
xgsw vgd enb vdd vdd sg13_hv_pmos w=4u l=0.45u
* r4 and r5 are 31 and 8 equal segments, interleaved in the layout so that their ratio holds;
* 12.35 um gives the totals of single 391 and 100.8 um bars with every segment's heads counted
xr4_1 vgd r4_1 vss rppd w=1u l=12.35u
xr4_2 r4_1 r4_2 vss rppd w=1u l=12.35u
xr4_3 r4_2 r4_3 vss rppd w=1u l=12.35u
xr4_4 r4_3 r4_4 vss rppd w=1u l=12.35u
xr4_5 r4_4 r4_5 vss rppd w=1u l=12.35u
xr4_6 r4_5 r4_6 vss rppd w=1u l=12.35u
xr4_7 r4_6 r4_7 vss rppd w=1u l=12.35u
xr4_8 r4_7 r4_8 vss rppd w=1u l=12.35u
xr4_9 r4_8 r4_9 vss rppd w=1u l=12.35u
xr4_10 r4_9 r4_10 vss rppd w=1u l=12.35u
xr4_11 r4_10 r4_11 vss rppd w=1u l=12.35u
xr4_12 r4_11 r4_12 vss rppd w=1u l=12.35u
xr4_13 r4_12 r4_13 vss rppd w=1u l=12.35u
xr4_14 r4_13 r4_14 vss rppd w=1u l=12.35u
xr4_15 r4_14 r4_15 vss rppd w=1u l=12.35u
xr4_16 r4_15 r4_16 vss rppd w=1u l=12.35u
xr4_17 r4_16 r4_17 vss rppd w=1u l=12.35u
xr4_18 r4_17 r4_18 vss rppd w=1u l=12.35u
xr4_19 r4_18 r4_19 vss rppd w=1u l=12.35u
xr4_20 r4_19 r4_20 vss rppd w=1u l=12.35u
xr4_21 r4_20 r4_21 vss rppd w=1u l=12.35u
xr4_22 r4_21 r4_22 vss rppd w=1u l=12.35u
xr4_23 r4_22 r4_23 vss rppd w=1u l=12.35u
xr4_24 r4_23 r4_24 vss rppd w=1u l=12.35u
xr4_25 r4_24 r4_25 vss rppd w=1u l=12.35u
xr4_26 r4_25 r4_26 vss rppd w=1u l=12.35u
xr4_27 r4_26 r4_27 vss rppd w=1u l=12.35u
xr4_28 r4_27 r4_28 vss rppd w=1u l=12.35u
xr4_29 r4_28 r4_29 vss rppd w=1u l=12.35u
xr4_30 r4_29 r4_30 vss rppd w=1u l=12.35u
xr4_31 r4_30 g2 vss rppd w=1u l=12.35u
xr5_1 g2 r5_1 vss rppd w=1u l=12.35u
xr5_2 r5_1 r5_2 vss rppd w=1u l=12.35u
xr5_3 r5_2 r5_3 vss rppd w=1u l=12.35u
xr5_4 r5_3 r5_4 vss rppd w=1u l=12.35u
xr5_5 r5_4 r5_5 vss rppd w=1u l=12.35u
xr5_6 r5_5 r5_6 vss rppd w=1u l=12.35u
xr5_7 r5_6 r5_7 vss rppd w=1u l=12.35u
xr5_8 r5_7 y vss rppd w=1u l=12.35u
xmy y y vss vss sg13_lv_nmos w=1u l=0.13u

* 2 pF, a larger one gains under 0.05 dB and slows g2 at en rising
xcvb2 g2 vss cap_cmim w=37u l=37u

* m5 source divider, 53 uA
* 0.26 of vdd, lifted to 0.31 of vdd by the 14 uA of m5 at typical, which keeps d2 under 1.2 V at -20 dBm
xdsw vdiv enb vdd vdd sg13_hv_pmos w=10u l=0.45u
* r1 and r3 are 14 and 5 interleaved segments of 9.84 um
xr1_1 vdiv r1_1 vss rppd w=1u l=9.84u
xr1_2 r1_1 r1_2 vss rppd w=1u l=9.84u
xr1_3 r1_2 r1_3 vss rppd w=1u l=9.84u
xr1_4 r1_3 r1_4 vss rppd w=1u l=9.84u
xr1_5 r1_4 r1_5 vss rppd w=1u l=9.84u
xr1_6 r1_5 r1_6 vss rppd w=1u l=9.84u
xr1_7 r1_6 r1_7 vss rppd w=1u l=9.84u
xr1_8 r1_7 r1_8 vss rppd w=1u l=9.84u
xr1_9 r1_8 r1_9 vss rppd w=1u l=9.84u
xr1_10 r1_9 r1_10 vss rppd w=1u l=9.84u
xr1_11 r1_10 r1_11 vss rppd w=1u l=9.84u
xr1_12 r1_11 r1_12 vss rppd w=1u l=9.84u
xr1_13 r1_12 r1_13 vss rppd w=1u l=9.84u
xr1_14 r1_13 xs vss rppd w=1u l=9.84u
xr3_1 xs r3_1 vss rppd w=1u l=9.84u
xr3_2 r3_1 r3_2 vss rppd w=1u l=9.84u
xr3_3 r3_2 r3_3 vss rppd w=1u l=9.84u
xr3_4 r3_3 r3_4 vss rppd w=1u l=9.84u
xr3_5 r3_4 vss vss rppd w=1u l=9.84u

* half a unit, 14 uA
xp5 vb3 vp vdd vdd sg13_hv_pmos w=5u l=1u

* m3 replica at the density of m3, 0.8 um for 14 uA
xm5 vb3 vb3 xs vss sg13_hv_nmos w=0.8u l=0.45u

* rb3 about 510 kohm keeps the g3 feed at least three times slower than the g1 feed while m3 is off, and
* brings g3 back within 1 us of a gain rise at slow_cold, where 800 kohm left the gain about 0.5 dB short.
* nine segments of 19.19 um, about one 174 um bar with every segment's heads counted
xrb3_1 vb3 rb3_1 vss rhigh w=0.5u l=19.19u
xrb3_2 rb3_1 rb3_2 vss rhigh w=0.5u l=19.19u
xrb3_3 rb3_2 rb3_3 vss rhigh w=0.5u l=19.19u
xrb3_4 rb3_3 rb3_4 vss rhigh w=0.5u l=19.19u
xrb3_5 rb3_4 rb3_5 vss rhigh w=0.5u l=19.19u
xrb3_6 rb3_5 rb3_6 vss rhigh w=0.5u l=19.19u
xrb3_7 rb3_6 rb3_7 vss rhigh w=0.5u l=19.19u
xrb3_8 rb3_7 rb3_8 vss rhigh w=0.5u l=19.19u
xrb3_9 rb3_8 g3 vss rhigh w=0.5u l=19.19u
xcvb3 vb3 vss cap_cmim w=36u l=36u

* disable pulls
* In low gain the reference keeps running, so this pull sinks the 290 uA of p4 and holds vb1 near 0.13 V,
* which takes the channel out of m1 and lightens the load of the input network on the bypass.
xvb1off vb1 low vss vss sg13_hv_nmos w=4u l=0.45u

* g3 falls in a few ns so that m3 turns off before m1, and stays small beside c1 and cg3
xg3off g3 stop vss vss sg13_hv_nmos w=2u l=0.45u
xvb3off vb3 enb vss vss sg13_hv_nmos w=4u l=0.45u

* weak pulls: g2 would stall at the threshold of the divider diode, x only needs holding
xg2off g2 enb vss vss sg13_hv_nmos w=0.5u l=2u
xxoff x stop vss vss sg13_hv_nmos w=0.5u l=2u

* input hold while en is low
* The hold returns g1 to vb1, which about 1 uA through m4 and the clamp holds near 0.33 V while en is low,
* with cvb1 as its rf ground. G1 may then swing 0.6 V either way, so half the width of a hold to vss
* serves, and half its drain capacitance loads the input match in high gain.
xhold g1 hold_gate vb1 vss sg13_hv_nmos w=50u l=0.45u ng=10
xvb1up vb1 ens vdd vdd sg13_hv_pmos w=0.5u l=20u

* supply decoupling, 10 pF plain and 23 pF in series with 8.7 ohm
* The resistor damps the resonance of the plain pair with the 1.2 nH of the supply and ground bond wires,
* which would otherwise ring near 1.5 GHz with little loss.
xcvdd1 vdd vss cap_cmim w=58u l=58u
xcvdd2 vdd vss cap_cmim w=58u l=58u
xcdamp1 vdd damp cap_cmim w=72u l=72u
xcdamp2 vdd damp cap_cmim w=72u l=72u
xcdamp3 vdd damp cap_cmim w=72u l=72u
xrdamp damp vss vss rppd w=23u l=0.5u
.ends lna_bias
