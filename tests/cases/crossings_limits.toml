# Crossings table test limits

kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_1v80_27"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "overdrive"
figure = "overdrive.errors"
max = 0
unit = "decisions"

[[spec]]
name = "supply_current"
figure = "overdrive.supply_ma"
max = 1.5
unit = "mA"

[[spec]]
name = "tau_regen"
figure = "regen.tau_ps"
max = 90
unit = "ps"

[[spec]]
name = "clock_to_q"
figure = "overdrive.tcq_ps"
stretch = true
unit = "ps"

[[spec]]
name = "decisions_1v4"
figure = "overdrive.errors"
max = 0
stretch = true
at = {vdd = 1.4}
unit = "decisions"
