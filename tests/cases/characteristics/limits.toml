# ============================================================================
# limits.toml  corners and rows of the characteristics test
# ============================================================================
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.71
temp = 125

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.89
temp = -40

[[spec]]
name = "error"
figure = "step.err_pct"
max = 0.1
unit = "%FS"

[[spec]]
name = "gain"
figure = "ota_ol.gain_db"
min = 66
unit = "dB"

[[spec]]
name = "level"
figure = "hold_loop.cm_v"
min = 0.87
max = 0.93
unit = "V"

[[spec]]
name = "noise"
figure = "model.noise_uv"
max = 250
unit = "uV"
