# a logic cell with a key that the generator does not know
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
inputs = [1, 3]
output = "S"
drive = 2

[floorplan]
utilisation = 50
margin = 7.5
rows = 2
