# ============================================================================
# crossings.toml  two crossings and two benches for crossings_test.tcl
# ============================================================================

kind = "models"
kit  = "sky130"

[models]
no_liberty = "test configuration"

[[corner]]
name    = "cold_a"
process = "ss"
vdd     = 1.98
temp    = 0
res     = "low"
cap     = "low"
params  = {vddh = 3.6}

[[corner]]
name    = "hot_b"
process = "ff"
vdd     = 1.62
temp    = 70
params  = {vddh = 3.0}

[[bench]]
name = "midop"
deck = "benches/midop.sp"

[[bench]]
name = "startup"
deck = "benches/startup.sp"
