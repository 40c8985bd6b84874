* Lumped inductor with the series loss that gives quality factor q at 2.44 GHz.
.subckt inductor a b l=1n q=10
lmain a mid {l}
rloss mid b {1.5331e10*l/q}
.ends inductor
