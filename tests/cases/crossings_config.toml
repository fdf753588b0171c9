# Crossings table test configuration

include = "crossings_limits.toml"

[[bench]]
name = "overdrive"
deck = "crossings_overdrive.sp"

[[corner]]
name = "ss_1v95_n40"
process = "ss"
vdd = 1.95
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "tt_1v80_27_cm_low"
process = "tt"
vdd = 1.8
temp = 27
params = {cm_drop = 0.15}
