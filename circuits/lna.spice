* Top cell: the core with its lumped inductors Ls, L1 and Lout of Q 10.
.include sizes.spice
.include inductor.spice

.subckt lna rfin rfout en gain vdd vss ls_ground
xcore rfin rfout en gain vdd vss s1 d2 x d3 lna_core

* Ls returns on its own ground pin, since a VSS bond wire shared with the M3 return feeds the output back to M1.
xls s1 ls_ground inductor l={l_s} q=10
xl1 d2 x inductor l={l_1} q=10
xlout vdd d3 inductor l={l_out} q=10
.ends lna
