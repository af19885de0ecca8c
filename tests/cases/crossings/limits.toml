# ============================================================================
# limits.toml  rows for crossings_test.tcl
# ============================================================================

kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "mid_sleep"
figure = "midop.mid_sleep_mv"
min = -75
max = 75
unit = "mV"
samples = 20
statistic = "3sigma"

[[spec]]
name = "mid_active"
figure = "midop.mid_active_mv"
min = -75
max = 75
unit = "mV"

[[spec]]
name = "startup"
figure = "startup.t_start_us"
max = 1000
unit = "us"

# stretch rows gate nothing and give no limit
[[spec]]
name = "startup_stretch"
figure = "startup.t_start_us"
max = 10
unit = "us"
stretch = true

[[spec]]
name = "bias_floor"
figure = "startup.i_bias_pa"
min = 5
unit = "pA"
corners = ["tt"]
reason = "test row at one corner"
