include = "signoff/comparator-nokit.limits.toml"

[[spec]]
name = "held_outputs"
figure = "decide.wrong_held_outputs"
about = "held outputs read before each rising edge that differ from the decision before"
max = 0

[[spec]]
name = "overdrive_1mv"
figure = "overdrive.delay_1mv_ps"
unit = "ps"
about = "clock edge to decided output at 1 mV after 200 mV of the other sign, worse sign"
stretch = true
