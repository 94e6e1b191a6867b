fscl_buf_1 output levels with the inputs at the corner's vh and vl

* bias fixture: ideal references into diode devices of the mirror sizes
Iee VDD VBN 15u
XDN VBN VBN VSS VSS sg13_hv_nmos w=8u l=2u ng=4 m=1
XDP VBP VBP VDD VDD sg13_hv_pmos w=8u l=0.45u ng=4 m=1
Isup VBP VSS 25u

VDD VDD 0 {vdd}
VSS VSS 0 0
VHIGH hi 0 {vh}
VLOW lo 0 {vl}

* one copy in each input state, both on the same bias lines
XHIGH hi lo y1 yn1 VBN VBP VDD VSS fscl_buf_1
XLOW lo hi y0 yn0 VBN VBP VDD VSS fscl_buf_1

.control
set num_threads=1
op
let y_high = v(y1)
let y_low = v(y0)
let yn_high = v(yn0)
let yn_low = v(yn1)
let y_swing = y_high - y_low
let yn_swing = yn_high - yn_low
let y_high_error = y_high - v(hi)
let y_low_error = y_low - v(lo)
let yn_high_error = yn_high - v(hi)
let yn_low_error = yn_low - v(lo)
print y_high y_low yn_high yn_low y_swing yn_swing
print y_high_error y_low_error yn_high_error yn_low_error
.endc

.end
