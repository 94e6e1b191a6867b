fscl_xor2_1 output levels in every input state, with the inputs at the corner's vh and vl

* the bias cell with its nominal reference current, on its own rails VDD
* and VSS
Iref VDD iref 15u
XBIAS iref VBN VBP VDD VSS fscl_bias_1

VDD VDD 0 {vdd}
VSS VSS 0 0
VHIGH hi 0 {vh}
VLOW lo 0 {vl}

* rails offset by the rail-drop limit against the bias cell's, in each sign
* combination (p: 3 mV above, m: 3 mV below)
.param drop=3m
VDDPP vdd_pp 0 {vdd + drop}
VSSPP vss_pp 0 {drop}
VDDPM vdd_pm 0 {vdd + drop}
VSSPM vss_pm 0 {-drop}
VDDMP vdd_mp 0 {vdd - drop}
VSSMP vss_mp 0 {drop}
VDDMM vdd_mm 0 {vdd - drop}
VSSMM vss_mm 0 {-drop}

* one copy in each input state (the number's bits from the least are A and B),
* on the bias cell's rails (nom) and on each pair of offset rails
XNOM0 lo hi lo hi ynom0 ynnom0 VBN VBP VDD VSS fscl_xor2_1
XPP0 lo hi lo hi ypp0 ynpp0 VBN VBP vdd_pp vss_pp fscl_xor2_1
XPM0 lo hi lo hi ypm0 ynpm0 VBN VBP vdd_pm vss_pm fscl_xor2_1
XMP0 lo hi lo hi ymp0 ynmp0 VBN VBP vdd_mp vss_mp fscl_xor2_1
XMM0 lo hi lo hi ymm0 ynmm0 VBN VBP vdd_mm vss_mm fscl_xor2_1
XNOM1 hi lo lo hi ynom1 ynnom1 VBN VBP VDD VSS fscl_xor2_1
XPP1 hi lo lo hi ypp1 ynpp1 VBN VBP vdd_pp vss_pp fscl_xor2_1
XPM1 hi lo lo hi ypm1 ynpm1 VBN VBP vdd_pm vss_pm fscl_xor2_1
XMP1 hi lo lo hi ymp1 ynmp1 VBN VBP vdd_mp vss_mp fscl_xor2_1
XMM1 hi lo lo hi ymm1 ynmm1 VBN VBP vdd_mm vss_mm fscl_xor2_1
XNOM2 lo hi hi lo ynom2 ynnom2 VBN VBP VDD VSS fscl_xor2_1
XPP2 lo hi hi lo ypp2 ynpp2 VBN VBP vdd_pp vss_pp fscl_xor2_1
XPM2 lo hi hi lo ypm2 ynpm2 VBN VBP vdd_pm vss_pm fscl_xor2_1
XMP2 lo hi hi lo ymp2 ynmp2 VBN VBP vdd_mp vss_mp fscl_xor2_1
XMM2 lo hi hi lo ymm2 ynmm2 VBN VBP vdd_mm vss_mm fscl_xor2_1
XNOM3 hi lo hi lo ynom3 ynnom3 VBN VBP VDD VSS fscl_xor2_1
XPP3 hi lo hi lo ypp3 ynpp3 VBN VBP vdd_pp vss_pp fscl_xor2_1
XPM3 hi lo hi lo ypm3 ynpm3 VBN VBP vdd_pm vss_pm fscl_xor2_1
XMP3 hi lo hi lo ymp3 ynmp3 VBN VBP vdd_mp vss_mp fscl_xor2_1
XMM3 hi lo hi lo ymm3 ynmm3 VBN VBP vdd_mm vss_mm fscl_xor2_1

.control
set num_threads=1
op

* every value printed under a name is judged: each state's levels, and the
* swing of every high state against every low state
foreach h 1 2
  let e = v(ynom$h) - v(hi)
  echo "y_high_error = $&e"
  let e = v(ynnom$h) - v(lo)
  echo "yn_low_error = $&e"
end
foreach l 0 3
  let e = v(ynom$l) - v(lo)
  echo "y_low_error = $&e"
  let e = v(ynnom$l) - v(hi)
  echo "yn_high_error = $&e"
end
foreach h 1 2
  foreach l 0 3
    let sw = v(ynom$h) - v(ynom$l)
    echo "y_swing = $&sw"
    let sw = v(ynnom$l) - v(ynnom$h)
    echo "yn_swing = $&sw"
  end
end

foreach s pp pm mp mm
  foreach h 1 2
    let e = v(y$s$h) - v(hi)
    echo "offset_y_high_error = $&e"
    let e = v(yn$s$h) - v(lo)
    echo "offset_yn_low_error = $&e"
  end
  foreach l 0 3
    let e = v(y$s$l) - v(lo)
    echo "offset_y_low_error = $&e"
    let e = v(yn$s$l) - v(hi)
    echo "offset_yn_high_error = $&e"
  end
  foreach h 1 2
    foreach l 0 3
      let sw = v(y$s$h) - v(y$s$l)
      echo "offset_y_swing = $&sw"
      let sw = v(yn$s$l) - v(yn$s$h)
      echo "offset_yn_swing = $&sw"
    end
  end
end
.endc

.end
