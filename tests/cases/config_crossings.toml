include = "signoff/capsensor.limits.toml"

[library]
cells = ["capsensor_comparator"]

# CROSSING CORNERS
[[corner]]
name = "ff_1v0_85c"
process = "ff"
vdd = 1.0
temp = 85
res = "low"
cap = "low"
params = {step_lo_ns = 200, step_hi_ns = 300}

[[corner]]
name = "ss_1v2_m40c"
process = "ss"
vdd = 1.2
temp = -40
res = "high"
cap = "high"
params = {step_lo_ns = 200, step_hi_ns = 300}

[[corner]]
name = "ss_1v0_m40c_low"
process = "ss"
vdd = 1.0
temp = -40   # C
res = "low"
cap = "low"

[[corner]]
name = "ss_1v2_85c_high"
process = "ss"
vdd = 1.2
temp = 85
res = "high"
cap = "high"

[[spec]]
name = "comparator_powerup"
corners = [
    "ss_1v0",
    "ff_1v2",
]
