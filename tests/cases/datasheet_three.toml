# Rows in three ranges for tests/test_datasheet.py
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.08
temp = 85

[[spec]]
name = "bw_wide"
figure = "ac.bw_mhz"
min = 30
max = 55
unit = "MHz"
at = {wide = 1}

[[spec]]
name = "bw_mid"
figure = "ac.bw_mhz"
min = 15
max = 27.5
unit = "MHz"
at = {wide = 0, mid = 1, vdd = [1.08, 1.32]}

[[spec]]
name = "bw_narrow"
figure = "ac.bw_mhz"
min = 3.7
max = 6.8
unit = "MHz"
at = {wide = 0}

[[spec]]
name = "power"
figure = "power.power_mw"
max = 11
unit = "mW"
at = {wide = [1, 0]}
corners = ["typical"]

[[spec]]
name = "power_mid"
figure = "power.power_mw"
max = 11
unit = "mW"
at = {wide = 0, mid = 1}
corners = ["typical"]

[[spec]]
name = "agreement"
figure = "model.bw_error_pct"
max = 8
unit = "%"

[[spec]]
name = "agreement_mid"
figure = "model.bw_error_pct"
max = 8
unit = "%"
at = {wide = 0, mid = 1}

[[spec]]
name = "agreement_narrow"
figure = "model.bw_error_pct"
max = 8
unit = "%"
at = {wide = 0}

[[spec]]
name = "switch_gain"
figure = "modeswitch.gain_error_pct"
min = -25
max = 25
unit = "%"
at = {wide = [1, 0]}

[[spec]]
name = "switch_gain_mid_wide"
figure = "modeswitch.gain_error_pct"
min = -25
max = 25
unit = "%"
at = {wide = [1, 0], mid = 1}

[[spec]]
name = "switch_gain_mid_narrow"
figure = "modeswitch.gain_error_pct"
min = -25
max = 25
unit = "%"
at = {wide = 0, mid = 1, wide_to = 0, mid_to = 0}

[[spec]]
name = "switch_gain_narrow_mid"
figure = "modeswitch.gain_error_pct"
min = -25
max = 25
unit = "%"
at = {wide = 0, mid = 0, wide_to = 0, mid_to = 1}

[[spec]]
name = "restart"
figure = "noref.restart_us"
max = 1
unit = "us"
at = {wide = [1, 0]}

[[spec]]
name = "restart_mid"
figure = "noref.restart_us"
max = 1
unit = "us"
at = {wide = 0, mid = 1}
