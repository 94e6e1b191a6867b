# The typical corner of signoff/ipfold.limits.toml and the swing rows of
# fscl_buf_1 and fscl_xor2_1 (the second from signoff/ipfold.cells.toml),
# for the datasheet's failure tests.
kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "typ_3p3V_25C"
process = "tt"
vdd = 3.3
temp = 25
res = "typ"
cap = "typ"
hbt = "typ"
params = {vh = 2.584, vl = 2.137}

[[spec]]
name = "y_swing"
figure = "buf_levels.y_swing"
min = 0.35
unit = "V"

[[spec]]
name = "yn_swing"
figure = "buf_levels.yn_swing"
min = 0.35
unit = "V"

[[spec]]
name = "xor2_y_swing"
figure = "xor2_levels.y_swing"
min = 0.35
unit = "V"

[[spec]]
name = "xor2_yn_swing"
figure = "xor2_levels.yn_swing"
min = 0.35
unit = "V"
