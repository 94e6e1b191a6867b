fscl_buf_1 output levels with the inputs at the corner's vh and vl

* the bias cell with its nominal reference current, on its own rails VDD
* and VSS
Iref VDD iref 15u
XBIAS iref VBN VBP VDD VSS fscl_bias_1

VDD VDD 0 {vdd}
VSS VSS 0 0
VHIGH hi 0 {vh}
VLOW lo 0 {vl}

* one copy in each input state, both on the same bias lines
XHIGH hi lo y1 yn1 VBN VBP VDD VSS fscl_buf_1
XLOW lo hi y0 yn0 VBN VBP VDD VSS fscl_buf_1

* the same pair with its rails offset by the rail-drop limit against the
* bias cell's, in each sign combination (p: 3 mV above, m: 3 mV below)
.param drop=3m
VDDPP vdd_pp 0 {vdd + drop}
VSSPP vss_pp 0 {drop}
VDDPM vdd_pm 0 {vdd + drop}
VSSPM vss_pm 0 {-drop}
VDDMP vdd_mp 0 {vdd - drop}
VSSMP vss_mp 0 {drop}
VDDMM vdd_mm 0 {vdd - drop}
VSSMM vss_mm 0 {-drop}
XHPP hi lo y1pp yn1pp VBN VBP vdd_pp vss_pp fscl_buf_1
XLPP lo hi y0pp yn0pp VBN VBP vdd_pp vss_pp fscl_buf_1
XHPM hi lo y1pm yn1pm VBN VBP vdd_pm vss_pm fscl_buf_1
XLPM lo hi y0pm yn0pm VBN VBP vdd_pm vss_pm fscl_buf_1
XHMP hi lo y1mp yn1mp VBN VBP vdd_mp vss_mp fscl_buf_1
XLMP lo hi y0mp yn0mp VBN VBP vdd_mp vss_mp fscl_buf_1
XHMM hi lo y1mm yn1mm VBN VBP vdd_mm vss_mm fscl_buf_1
XLMM lo hi y0mm yn0mm VBN VBP vdd_mm vss_mm fscl_buf_1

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

* each offset figure is printed once per sign combination, and every value
* printed under a name is judged
foreach s pp pm mp mm
  let sw = v(y1$s) - v(y0$s)
  echo "offset_y_swing = $&sw"
  let sw = v(yn0$s) - v(yn1$s)
  echo "offset_yn_swing = $&sw"
  let e = v(y1$s) - v(hi)
  echo "offset_y_high_error = $&e"
  let e = v(y0$s) - v(lo)
  echo "offset_y_low_error = $&e"
  let e = v(yn0$s) - v(hi)
  echo "offset_yn_high_error = $&e"
  let e = v(yn1$s) - v(lo)
  echo "offset_yn_low_error = $&e"
end
.endc

.end
