# Settings for the datasheet's failure tests: fscl_xor2_1 switched on B,
# the slower input, with A held low and A measured once at the corner. The
# tests break it line by line.

fanout = 4
stages = 4
stage = 3
rates_mhz = [100, 500]
ripple_mhz = 100
steady_mhz = 500
source_edge_ps = 50

kit = "ihp-sg13g2"
kit_netlist = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
kit_liberty = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"

[[kit_corner]]
name = "typ_1p20V_25C"
beside = "typ_3p3V_25C"
process = "tt"
vdd = 1.2
temp = 25
res = "typ"
cap = "typ"
hbt = "typ"

[replicas]
supply = "bias_supply_current"
tail = "bias_tail_current"

[[cell]]
name = "fscl_xor2_1"
description = "the exclusive OR of two inputs (Y = A ^ B)"
input = "B"
held = { A = "low" }
output = "Y"
levels_bench = "xor2_levels"

[cell.levels.Y]
swing = "xor2_y_swing"
high = "xor2_y_high_level"
low = "xor2_y_low_level"

[cell.levels.Y_N]
swing = "xor2_yn_swing"
high = "xor2_yn_high_level"
low = "xor2_yn_low_level"

[[cell.other]]
input = "A"
held = { B = "low" }

[[cell.kit]]
name = "sg13g2_xor2_1"
input = "B"
held = { A = "low" }
sense = "positive"
