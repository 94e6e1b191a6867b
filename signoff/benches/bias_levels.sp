fscl_bias_1 bias voltages and the currents of a buffer's mirrors

* nominal reference current and its sweep from half to twice nominal
.param iref_nom=15u

VDD VDD 0 {vdd}
VSS VSS 0 0
IREF VDD iref DC {iref_nom}
XBIAS iref VBN VBP VDD VSS fscl_bias_1

* replicas of fscl_buf_1's tail and Qp, with their drains where the buffer
* holds them: the tail node about 1.5 V (one pair Vgs under vl), Qp at vh
XRT tail_d VBN VSS VSS sg13_hv_nmos w=8u l=2u ng=4 m=1
VRT tail_d 0 1.5
XRP qp_d VBP VDD VDD sg13_hv_pmos w=8u l=0.45u ng=4 m=1
VRP qp_d 0 {vh}

* a second bias cell with IREF left open
XOPEN iref_open vbn_open vbp_open VDD VSS fscl_bias_1

.control
set num_threads=1
op
let vbn = v(VBN)
let vbp = v(VBP)
let itail_ua = -i(VRT) * 1e6
let isup_ua = i(VRP) * 1e6
let vbn_open = v(vbn_open)
let vbp_open_drop = v(VDD) - v(vbp_open)
print vbn vbp itail_ua isup_ua vbn_open vbp_open_drop

* the ratio of each step of the mirrored currents to the step of IREF, one
* value per step, so that a fall or a jump anywhere fails its row
dc IREF 7.5u 30u 1.5u
let n = length(v(VBN))
let k = 1
while k < n
  let di = 1.5
  let dt = (i(VRT)[k - 1] - i(VRT)[k]) * 1e6
  let ds = (i(VRP)[k] - i(VRP)[k - 1]) * 1e6
  let tail_gain = dt / di
  let sup_gain = ds / di
  echo "tail_gain = $&tail_gain"
  echo "sup_gain = $&sup_gain"
  let k = k + 1
end
.endc

.end
