# a buffer cell that has no LEF
design = "fscl_case"
stages = 4

[cells]
buffer = "fscl_nolef_1"
bias = "fscl_bias_1"
endcap = "fscl_biasend_1"
fillers = ["fscl_fill_8", "fscl_fill_4", "fscl_fill_2", "fscl_fill_1"]

[floorplan]
utilisation = 50
margin = 7.5
rows = 2
