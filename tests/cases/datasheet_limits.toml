# Rows and corners of the datasheet generator's tests
include = "datasheet_corners.toml"

[[spec]]
name = "f0_low"
about = "f0 at code 0"
figure = "lp_ac.f0_code0_khz"
max = 30
unit = "kHz"

[[spec]]
name = "q_low"
about = "Q at code 0"
figure = "lp_ac.q_code0"
min = 0.6
max = 0.85

[[spec]]
name = "margin"
about = "Phase margin"
figure = "stability.pm_deg"
min = 45
unit = "deg"

[[spec]]
name = "power"
about = "Supply power"
figure = "power.supply_uw"
max = 30
unit = "uW"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "noise"
about = "LP output noise"
figure = "noise.noise_uvrms"
max = 400
unit = "uV"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "thd"
about = "THD"
figure = "thd.thd_db"
max = -40
unit = "dB"
corners = ["tt"]
reason = "typical only"
