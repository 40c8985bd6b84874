* Drawn core: the blocks wired; its wire loads come from the extracted layout.
.include sizes.spice
.include lna_input.spice
.include lna_reuse.spice
.include lna_output.spice
.include lna_bias.spice
.include lna_control.spice
.include lna_bypass.spice
.include lna_detector.spice

.subckt lna_core rfin rfout en gain vdd vss s1 d2 x d3
xinput rfin g1 s1 g2 d2 vss lna_input
xreuse d2 g3 x d3 vss lna_reuse
xoutput d3 rfout vss lna_output
xcontrol en gain peak level vp enb ens enb2 stop low lowb hold_gate vdd vss lna_control
xbias enb ens enb2 stop low hold_gate g1 g2 g3 x vp vdd vss lna_bias
xdetect d2 peak level vp enb vdd vss lna_detector
xbypass rfin d3 x low lowb vss lna_bypass

.ends lna_core
