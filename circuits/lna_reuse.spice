* Current-reuse stage: M3 stacked on the shared node X, fed from D2 through the C1, CG3 divider.
.subckt lna_reuse d2 g3 x d3 vss
* divider into the gate of M3; the bottom plate of c1 hangs on d2, which L1 tunes out
xc1 g3 d2 cap_cmim w={sqrt(c_1/mim_density)} l={sqrt(c_1/mim_density)}
xcg3 g3 x cap_cmim w={sqrt(c_g3/mim_density)} l={sqrt(c_g3/mim_density)}

* thick oxide, since its source sits near 1 V above the substrate
xm3 d3 g3 x vss sg13_hv_nmos w={m3_w} l=0.45u ng={m3_ng}

* ac ground of the shared node, two units since one MIM may hold at most 5625 um2
xc2a x vss cap_cmim w={sqrt(c_2/2/mim_density)} l={sqrt(c_2/2/mim_density)}
xc2b x vss cap_cmim w={sqrt(c_2/2/mim_density)} l={sqrt(c_2/2/mim_density)}

* damps L1 so that the load at D2 stays near Z1; 17.5 ohm at each end and 12 nm of width growth
xrd d2 x vss rppd w=2u l={(r_d-35)*2.012u/260}
.ends lna_reuse
