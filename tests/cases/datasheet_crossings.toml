# Crossing rows for tests/test_datasheet.py
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "ss_bcs"
process = "ss"
vdd = 1.2
temp = 27
res = "bcs"
cap = "bcs"

[[corner]]
name = "fs_wcs"
process = "fs"
vdd = 1.2
temp = 27
res = "wcs"
cap = "wcs"

[[corner]]
name = "rsil_high"
process = "tt"
vdd = 1.2
temp = 27
params = {rsh_rsil = 7.98}

[[spec]]
name = "ratio"
figure = "xc.ratio"
max = 0.8
at = {wide = [1, 0], vdd = [1.08, 1.32], temp = [-40, 85]}
corners = ["ss_bcs", "fs_wcs"]

[[spec]]
name = "ratio_sheet"
figure = "xc.ratio"
max = 0.8
at = {wide = [1, 0], vdd = [1.08, 1.32], temp = 27}
corners = ["rsil_high"]

[[spec]]
name = "ratio_target"
figure = "xc.ratio"
max = 0.75
stretch = true
at = {wide = [1, 0], vdd = [1.08, 1.32], temp = [-40, 85]}
corners = ["ss_bcs", "fs_wcs"]

[[spec]]
name = "gain"
figure = "loop.gain_db"
min = 18
unit = "dB"
at = {wide = 1, vdd = [1.08, 1.32], temp = [-40, 85]}
corners = ["ss_bcs", "fs_wcs"]

[[spec]]
name = "gain_target"
figure = "loop.gain_db"
min = 19.5
unit = "dB"
stretch = true
at = {wide = 1, vdd = [1.08, 1.32], temp = [-40, 85]}
corners = ["ss_bcs", "fs_wcs"]

[[spec]]
name = "bandwidth"
figure = "ac.bw_mhz"
min = 30
max = 55
unit = "MHz"
at = {wide = 1, vdd = [1.08, 1.32], temp = [-40, 85]}
corners = ["ss_bcs", "fs_wcs"]
