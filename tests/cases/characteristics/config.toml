# ============================================================================
# config.toml  configuration of the characteristics test
# ============================================================================
include = "tests/cases/characteristics/limits.toml"

[[cell]]
name       = "ota"
layout     = "build/gds/ota.gds"
parasitics = "c"

[[bench]]
name = "step"
deck = "benches/step.sp"
cell = ["ota", "bias"]

[[bench]]
name = "ota_ol"
deck = "benches/ota_ol.sp"
cell = ["ota", "bias"]

[[bench]]
name = "hold_loop"
deck = "benches/hold_loop.sp"
cell = ["ota", "bias"]

[[bench]]
name = "ctrl_gates"
deck = "benches/ctrl_gates.sp"
cell = ["ctrl"]

[[spec]]
name = "noise_estimate"
figure = "hold_loop.noise_uv"
max = 250
unit = "uV"
at = {temp = 125}
samples = 2

[[spec]]
name = "run_delay"
figure = "ctrl_gates.cycles"
min = 8
unit = "cycles"
