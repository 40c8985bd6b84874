* Drawn core: the four blocks wired, with estimated wire loads on the nets that leave them.
.include sizes.spice
.include lna_input.spice
.include lna_reuse.spice
.include lna_output.spice
.include lna_bias.spice

.subckt lna_core rfin rfout en vdd vss s1 d2 x d3
xinput rfin g1 s1 g2 d2 vss lna_input
xreuse d2 g3 x d3 vss lna_reuse
xoutput d3 rfout vss lna_output
xbias en g1 g2 g3 x vdd vss lna_bias

* wire loads until the core is drawn
xwire_rfin rfin vss cparasitic c=30f
xwire_g1 g1 vss cparasitic c=15f
xwire_s1 s1 vss cparasitic c=20f
xwire_d2 d2 vss cparasitic c=25f
xwire_g3 g3 vss cparasitic c=10f
xwire_x x vss cparasitic c=25f
xwire_d3 d3 vss cparasitic c=25f
xwire_rfout rfout vss cparasitic c=30f
.ends lna_core
