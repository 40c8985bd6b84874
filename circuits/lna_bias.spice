* Bias: constant-gm reference, M4 mirror under an M2 replica, M5 replica of M3, dividers and enable.
.subckt lna_bias en g1 g2 g3 x vdd vss
* enable inverter, thick oxide since en swings to vdd
xinvp enb en vdd vdd sg13_hv_pmos w=2u l=0.45u
xinvn enb en vss vss sg13_hv_nmos w=1u l=0.45u

* second stage opens the reference switch one gate after the pulls have closed
xbufp en2 enb vdd vdd sg13_hv_pmos w=2u l=0.45u
xbufn en2 enb vss vss sg13_hv_nmos w=1u l=0.45u

* pmos unit of every copy, 5 um fingers at l 1 um for low vdsat at 29 uA
xpa vc vp vdd vdd sg13_hv_pmos w=10u l=1u ng=2
xpb vp vp vdd vdd sg13_hv_pmos w=10u l=1u ng=2

* equal cascodes hold the drains of ma and mb together
xca vc vc vn vss sg13_hv_nmos w=2u l=0.45u
xcb vp vc nb vss sg13_hv_nmos w=2u l=0.45u

* k of 4; l 0.3 um lets the current rise at hot enough to hold gm3 as well as gm1
xma vn vn ns vss sg13_lv_nmos w=2u l=0.3u
xmb nb vn nr vss sg13_lv_nmos w=8u l=0.3u ng=4

* rref about 3.2 kohm, 29 uA a branch and 1.4 mA in the stack at typical
xrref nr ns vss rppd w=1u l=12.14u

* the switch sits in the common source, so its drop adds to both branches and cancels
xsw ns en2 vss vss sg13_hv_nmos w=10u l=0.45u

* starve pulls
xoff vp en vdd vdd sg13_hv_pmos w=1u l=0.45u
xvcoff vc enb vss vss sg13_hv_nmos w=1u l=0.45u

* level-sensitive start-up
* half a unit pulls t high against the 4 uA of the long pull-down while the reference runs
xst t vp vdd vdd sg13_hv_pmos w=5u l=1u
xstn t en tm vss sg13_hv_nmos w=0.5u l=10u
xstn2 tm en vss vss sg13_hv_nmos w=0.5u l=10u
xstp t en vdd vdd sg13_hv_pmos w=0.5u l=0.45u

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

* rb1 about 30 kohm for its noise, with 4 pF on vb1 to keep the rf out of the mirror
xrb1 vb1 g1 vss rhigh w=0.5u l=9u
xcvb1 vb1 vss cap_cmim w=52u l=52u

* cascode gate divider, 15 uA
* the diode makes g2 follow the threshold of m2, which holds d1 near 0.33 V at every corner
xgsw vgd enb vdd vdd sg13_hv_pmos w=4u l=0.45u
xr4 vgd g2 vss rppd w=1u l=391u
xr5 g2 y vss rppd w=1u l=100.8u
xmy y y vss vss sg13_lv_nmos w=1u l=0.13u

* 2 pF, a larger one gains under 0.05 dB and slows g2 at en rising
xcvb2 g2 vss cap_cmim w=37u l=37u

* m5 source divider, 60 uA
* 0.31 of vdd, lifted to 0.36 of vdd by the 14 uA of m5 at typical
xdsw vdiv enb vdd vdd sg13_hv_pmos w=10u l=0.45u
xr1 vdiv xs vss rppd w=1u l=110.5u
xr3 xs vss vss rppd w=1u l=50.3u

* half a unit, 14 uA
xp5 vb3 vp vdd vdd sg13_hv_pmos w=5u l=1u

* m3 replica at the density of m3, 0.8 um for 14 uA
xm5 vb3 vb3 xs vss sg13_hv_nmos w=0.8u l=0.45u

* rb3 about 800 kohm, so the g3 feed is at least four times slower than the g1 feed while m3 is off
xrb3 vb3 g3 vss rhigh w=0.5u l=270u
xcvb3 vb3 vss cap_cmim w=36u l=36u

* disable pulls
xvb1off vb1 enb vss vss sg13_hv_nmos w=1u l=0.45u

* g3 falls in a few ns so that m3 turns off before m1, and stays small beside c1 and cg3
xg3off g3 enb vss vss sg13_hv_nmos w=2u l=0.45u
xvb3off vb3 enb vss vss sg13_hv_nmos w=4u l=0.45u

* weak pulls: g2 would stall at the threshold of the divider diode, x only needs holding
xg2off g2 enb vss vss sg13_hv_nmos w=0.5u l=2u
xxoff x enb vss vss sg13_hv_nmos w=0.5u l=2u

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
