# a small block with no core shape, to which each case adds its own
design = "fscl_case"
stages = 4

[cells]
buffer = "fscl_buf_1"
bias = "fscl_bias_1"
endcap = "fscl_biasend_1"
fillers = ["fscl_fill_8", "fscl_fill_4", "fscl_fill_2", "fscl_fill_1"]

[floorplan]
utilisation = 50
margin = 7.5
