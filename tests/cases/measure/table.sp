wrdata table with a named vector, a node voltage and a complex vector
vdd vdd 0 pulse(0 2.5 1n 2n 2n 20n 40n) ac 1
rfeed vdd x 1k
cload x 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 10n
let supply_a = -i(vdd)
wrdata table.dat supply_a v(x)
ac lin 3 1G 3G
wrdata complex.dat v(x)
.endc
.end
