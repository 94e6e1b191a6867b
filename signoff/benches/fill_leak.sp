fscl_fill_1 to fscl_fill_8 draw no current from their rails or bias lines

VDD VDD 0 {vdd}
VSS VSS 0 0
VBN VBN 0 0.88
VBP VBP 0 {vdd - 0.89}
X1 VBN VBP VDD VSS fscl_fill_1
X2 VBN VBP VDD VSS fscl_fill_2
X4 VBN VBP VDD VSS fscl_fill_4
X8 VBN VBP VDD VSS fscl_fill_8

.control
set num_threads=1
op
let fill_vdd_na = abs(i(VDD)) * 1e9
let fill_vbn_na = abs(i(VBN)) * 1e9
let fill_vbp_na = abs(i(VBP)) * 1e9
print fill_vdd_na fill_vbn_na fill_vbp_na
.endc

.end
