# Model and mode-change rows for tests/test_datasheet.py
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.08
temp = -40

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.08
temp = 85

[[corner]]
name = "fast_cold"
process = "ff"
vdd = 1.32
temp = -40

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.32
temp = 85

[[spec]]
name = "agreement"
figure = "model.bw_error_pct"
max = 8
unit = "%"

[[spec]]
name = "window"
figure = "model.bw_model_mhz"
min = 30
max = 55
unit = "MHz"

[[spec]]
name = "switch_gain"
figure = "modeswitch.gain_error_pct"
min = -25
max = 25
unit = "%"
at = {wide = [1, 0]}

[[spec]]
name = "restart"
figure = "noref.restart_us"
max = 1
unit = "us"
at = {wide = [1, 0]}

[[spec]]
name = "gain"
figure = "loop.gain_db"
min = 18
unit = "dB"
at = {wide = 1}
