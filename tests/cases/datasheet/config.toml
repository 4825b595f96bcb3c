# Datasheet test configuration: one drawn cell, and a command bench that leaves it out
include = "tests/cases/datasheet/limits.toml"

[library]
cells = ["core", "bias"]

[[cell]]
name = "core"
layout = "build/layout/core.gds"

[[bench]]
name = "sp_full"
deck = "benches/sp_full.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "drift"
deck = "benches/drift.sp"

[[bench]]
name = "vce"
deck = "benches/vce.sp"

[[bench]]
name = "supply"
deck = "benches/supply.sp"

[[bench]]
name = "loop"
command = "python3 benches/loop_gain.py"
cell = ["bias"]

[[spec]]
name = "helper_phase_margin"
figure = "loop.helper_pm_deg"
min = 45
unit = "deg"
about = "phase margin of the beta-helper loop"
