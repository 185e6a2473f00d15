# Small configuration for tests/test_datasheet.py
kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "gain"
figure = "loop.gain_db"
min = 18
unit = "dB"
at = {wide = 1}

[[spec]]
name = "bandwidth"
figure = "ac.bw_mhz"
min = 30
max = 55
unit = "MHz"
at = {wide = 1}

[[spec]]
name = "ratio"
figure = "xc.ratio"
max = 0.8
at = {wide = [1, 0]}
samples = 3
corners = ["fast_cold"]

[[spec]]
name = "noise"
figure = "noise.in_pa"
max = 14
unit = "pA/rtHz"
at = {wide = 0, temp = 85}
corners = ["typical", "slow_hot", "fast_hot"]

[[spec]]
name = "gain_stretch"
figure = "loop.gain_db"
min = 24
unit = "dB"
at = {wide = 1}
corners = ["typical"]
stretch = true
