kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 2.5
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 2.375
temp = 85

[[corner]]
name = "fast_cold"
process = "ff"
vdd = 2.625
temp = -40

[[spec]]
name = "s21"
figure = "sp.s21_db"
min = 13
unit = "dB"
about = "S21 at 2.44 GHz"

[[spec]]
name = "nf"
figure = "noise.nf_max_db"
max = 3.5
unit = "dB"
about = "NF, worst point in the band"

[[spec]]
name = "k"
figure = "sp.k_min"
min = 1
about = "Rollett K | lowest point"

[[spec]]
name = "quiet"
figure = "quiet.rfout_pp_mv"
max = 0.01
unit = "mV"
about = "RFOUT peak to peak with no input"

[[spec]]
name = "s21_mc"
figure = "sp.s21_db"
min = 13
unit = "dB"
samples = 3
corners = ["slow_hot"]
reason = "gain is lowest at slow_hot"
about = "S21 under mismatch"

[[spec]]
name = "budget_nf"
figure = "budget.nf_error_db"
min = -0.5
max = 0.5
unit = "dB"
corners = ["tt"]
reason = "typical only"
about = "budget NF less the schematic NF"
