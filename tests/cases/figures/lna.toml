include = "tests/cases/figures/lna.limits.toml"

[[cell]]
name = "lna_core"
schematic = "circuits/lna_core.spice"
layout = "build/gds/lna_core.gds"

[[spec]]
name = "model_gain"
figure = "model.s21_model_db"
min = 13
unit = "dB"
about = "S21 of the model"

[[spec]]
name = "nf_low"
figure = "noise.nf_max_db"
max = 10
unit = "dB"
at = {gain_level = 0}
about = "NF in low gain"

[[spec]]
name = "area"
figure = "lna_core.area_um2"
stretch = true
unit = "um2"
about = "bounding box of the drawn core"

[[spec]]
name = "powerup_gain"
figure = "powerup.gain_db"
min = 13
unit = "dB"
at = {ramp_us = [2, 200]}
about = "tone gain after the supply ramp"

[[spec]]
name = "powerup_gain_mc"
figure = "powerup.gain_db"
min = 13
unit = "dB"
samples = 2
corners = ["fast_cold"]
at = {ramp_us = [2, 200]}
about = "tone gain after the supply ramp under mismatch"
