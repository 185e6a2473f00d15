# Small configuration for tests/test_datasheet.py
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

[[spec]]
name = "ratio_range"
figure = "xc.ratio"
max = 0.8
at = {wide = [1, 0], vdd = [1.08, 1.32]}

[[spec]]
name = "ratio_range_27c"
figure = "xc.ratio"
max = 0.8
at = {wide = 1, vdd = [1.08, 1.32], temp = 27}
corners = ["slow_cold", "fast_cold"]

[[spec]]
name = "source_change"
figure = "source.zt_worst_pct"
min = -5
max = 5
unit = "%"
stretch = true
at = {wide = 0, vdd = [1.08, 1.32]}
corners = ["typical"]
