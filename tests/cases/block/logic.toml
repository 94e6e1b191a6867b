# an xor2 and a maj3 on the chain, with no core shape, to which each case adds its own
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

[[logic]]
name = "carry"
cell = "fscl_maj3_1"
inputs = [1, 3, "sum"]
output = "CO"

[floorplan]
utilisation = 50
margin = 7.5
