# A small library for the characteriser's failure tests: the buffer and
# the bias cell on a grid of two by two points.

bias_cell = "fscl_bias_1"
iref_ua = 15.0
slews_ns = [0.1, 0.5]
loads_pf = [0.001, 0.012]

[[cell]]
name = "fscl_buf_1"
pairs = [["A", "A_N"]]
outputs = { Y = "A", Y_N = "!A" }

[[cell]]
name = "fscl_bias_1"
analog = { IREF = "input", VBN = "output", VBP = "output" }
