fscl_biasend_1 decoupling capacitance on VBN and VBP

* the lines at their bias voltages, each with a small AC drive
VDD VDD 0 {vdd}
VSS VSS 0 0
VBN VBN 0 DC 0.88 AC 1
VBP VBP 0 DC {vdd - 0.89} AC 0
XEND VBN VBP VDD VSS fscl_biasend_1

VBP2 VBP2 0 DC {vdd - 0.89} AC 1
VBN2 VBN2 0 DC 0.88 AC 0
XEND2 VBN2 VBP2 VDD VSS fscl_biasend_1

.control
set num_threads=1
ac lin 1 1meg 1meg
let c_vbn_ff = abs(imag(i(VBN))) / (2 * pi * 1e6) * 1e15
let c_vbp_ff = abs(imag(i(VBP2))) / (2 * pi * 1e6) * 1e15
print c_vbn_ff c_vbp_ff
.endc

.end
