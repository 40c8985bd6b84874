* Input stage: inductively degenerated cascode M1, M2 with Cex setting the effective fT.
.subckt lna_input rfin g1 s1 g2 d2 vss
* dc block in series with the off-chip Lg, large against the 50 ohm match;
* its bottom plate hangs on rfin, where the pad side of Lg absorbs it
xcin g1 rfin cap_cmim w={sqrt(c_in/mim_density)} l={sqrt(c_in/mim_density)}

* gate-source MIM sets current gain r near 2.5 for the P1dB row
xcex g1 s1 cap_cmim w={sqrt(c_ex/mim_density)} l={sqrt(c_ex/mim_density)}

* 5 um fingers, the unit that M4 copies
xm1 d1 g1 s1 vss sg13_lv_nmos w={m1_w} l=0.13u ng={m1_ng}

* cascode, half the width of M1 to keep the D1 pole far above the band
xm2 d2 g2 d1 vss sg13_lv_nmos w={m2_w} l=0.13u ng={m2_ng}
.ends lna_input
