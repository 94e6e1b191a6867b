# a logic cell on a node past the end of the chain
design = "fscl_case"
stages = 4

[cells]
buffer = "fscl_buf_1"
bias = "fscl_bias_1"
endcap = "fscl_biasend_1"
fillers = ["fscl_fill_8", "fscl_fill_4", "fscl_fill_2", "fscl_fill_1"]

[[logic]]
name = "sum"
cell = "fscl_xor2_1"
inputs = [1, 5]
output = "S"

[floorplan]
utilisation = 50
margin = 7.5
rows = 2
