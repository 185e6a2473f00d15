# Headroom and conductance-budget rows for tests/test_datasheet.py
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
name = "tail"
figure = "op.tail_margin_mv"
min = 50
unit = "mV"
at = {wide = [1, 0]}

[[spec]]
name = "rebuilt"
figure = "budget.r_rebuilt"
max = 0.8
at = {wide = [1, 0], vdd = [1.08, 1.32]}
