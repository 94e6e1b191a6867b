# Settings for the datasheet's failure tests: the buffer at one corner in
# a chain of four, two rates and one kit cell, so each case takes four runs.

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
name = "fscl_buf_1"
description = "the library's buffer and inverter (Y = A, Y_N = !A)"
input = "A"
output = "Y"
levels_bench = "buf_levels"

[cell.levels.Y]
swing = "y_swing"
high = "y_high_level"
low = "y_low_level"

[cell.levels.Y_N]
swing = "yn_swing"
high = "yn_high_level"
low = "yn_low_level"

[[cell.kit]]
name = "sg13g2_inv_1"
