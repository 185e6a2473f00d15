# Runs with and without the negative Miller capacitors for tests/test_datasheet.py
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ff_wcs_hot"
process = "ff"
vdd = 1.08
temp = 85

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.08
temp = 85

[library]
cells = ["ota_core", "bias", "fbbank"]

[[cell]]
name = "ota_core"
extracted = "build/layout/ota_core.spice"

[[spec]]
name = "loop_gain_wide_15mhz"
figure = "loop.gain_15m_db"
min = 14
unit = "dB"
at = {wide = 1}

[[spec]]
name = "loop_gain_wide"
figure = "loop.gain_db"
min = 18
unit = "dB"
at = {wide = 1}

[[spec]]
name = "hd3_wide"
figure = "hd3.hd3_dbc"
max = -42
unit = "dBc"
at = {wide = 1}

[[spec]]
name = "output_capacitance"
figure = "outcap.c_15m_pf"
min = 4.5
unit = "pF"
at = {wide = 1}
