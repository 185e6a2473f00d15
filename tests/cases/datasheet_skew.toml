# Skew rows for tests/test_datasheet.py
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "sf_wcs"
process = "sf"
vdd = 1.2
temp = 27
res = "wcs"
cap = "wcs"

[[corner]]
name = "fs_bcs"
process = "fs"
vdd = 1.2
temp = 27
res = "bcs"
cap = "bcs"

[[spec]]
name = "ratio"
figure = "xc.ratio"
max = 0.8
at = {wide = [1, 0], vdd = [1.08, 1.32], temp = [-40, 85]}

[[spec]]
name = "gain"
figure = "loop.gain_db"
min = 18
unit = "dB"
at = {wide = 1, vdd = [1.08, 1.32], temp = [-40, 85]}
