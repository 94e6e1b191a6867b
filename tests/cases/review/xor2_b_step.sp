fscl_xor2_1 with a step on B, at typical

* the delay from B to Y of the extracted cell alone, with 12 fF on each
* output, A low, and the extracted fscl_bias_1 on its nominal reference.
* Substitute the folder of the extracted netlists (build/extracted after
* `make extract`) for EXTRACTED, copy the kit's .spiceinit beside it and
* run ngspice -b. The delays are from the input's midpoint (2.15 and
* 8.15 ns) to the crossing of Y and Y_N.

.lib cornerMOShv.lib mos_tt
.include EXTRACTED/fscl_xor2_1.spice
.include EXTRACTED/fscl_bias_1.spice

VDD VDD 0 3.3
Iref VDD iref 15u
XBIAS iref VBN VBP VDD 0 fscl_bias_1

VA a 0 2.137
VAN a_n 0 2.584
VB b 0 pwl(0 2.137 2n 2.137 2.3n 2.584 8n 2.584 8.3n 2.137)
VBN b_n 0 pwl(0 2.584 2n 2.584 2.3n 2.137 8n 2.137 8.3n 2.584)
X1 a a_n b b_n y y_n VBN VBP VDD 0 fscl_xor2_1
CY y 0 12f
CYN y_n 0 12f

.tran 5p 14n

.control
set num_threads=1
run
let d = v(y) - v(y_n)
meas tran rise when d=0 cross=1
meas tran fall when d=0 cross=2
let b_to_y_rise = rise - 2.15n
let b_to_y_fall = fall - 8.15n
print b_to_y_rise b_to_y_fall
.endc

.end
