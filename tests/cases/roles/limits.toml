kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "typ_3p3V_25C"
process = "tt"
vdd = 3.3
temp = 25
params = {vh = 2.584, vl = 2.137}

[[corner]]
name = "slow_3p0V_125C"
process = "ss"
vdd = 3.0
temp = 125
params = {vh = 2.670, vl = 2.170}
