fscl_dlat_1 setup of both D edges and least G high pulse, Q and Q_N each on four D pins of fscl_dlat_1

* The latch under test and four open copies whose D and D_N are its Q and
* Q_N, the datasheet's fanout of four, all on the bias cell with its
* nominal reference current. The figures are compared with the Liberty at
* the same slews by the bench's post command (fsclchar's constraint_margin).
Iref VDD iref 15u
XBIAS iref VBN VBP VDD VSS fscl_bias_1

VDD VDD 0 {vdd}
VSS VSS 0 0

* Each edge of D and G is a complementary linear ramp between the corner's
* vl and vh over r, which is 0.7 ns from 20 to 80%, the Liberty's slew
* index of 0.7 ns on both pins. A pulse trial first closes the latch with
* a quick ramp rq (0.1 ns from 20 to 80%), moves D 2.5 ns later, and opens
* G 2.5 ns after that for wp, from 50% to 50%; a pulse shorter than a ramp
* is a triangle that reaches only part of the swing.
.param r={0.7n / 0.6} rq={0.1n / 0.6}
.param td=2n d0={vl} d1={vh}
.param tc=3n rc={0.7n / 0.6} tp=1 wp=1n
.param e={min(r, wp) / 2} h={min(1, (wp + r) / (2 * r))}
.csparam vhigh={vh}
.csparam vlow={vl}
.csparam ramp={0.7n / 0.6}
.csparam quick={0.1n / 0.6}

VD D 0 pwl(0 {d0} {td-r/2} {d0} {td+r/2} {d1})
VD_N D_N 0 pwl(0 {d1} {td-r/2} {d1} {td+r/2} {d0})
VG G 0 pwl(0 {vh} {tc-rc/2} {vh} {tc+rc/2} {vl} {tp-r/2} {vl} {tp+e} {vl+h*(vh-vl)} {tp+wp-e+1e-15} {vl+h*(vh-vl)} {tp+wp+r/2} {vl})
VG_N G_N 0 pwl(0 {vl} {tc-rc/2} {vl} {tc+rc/2} {vh} {tp-r/2} {vh} {tp+e} {vh+h*(vl-vh)} {tp+wp-e+1e-15} {vh+h*(vl-vh)} {tp+wp+r/2} {vh})

* the loads' G is held high, so they are open and follow Q
VGL gl 0 {vh}
VGL_N gl_n 0 {vl}

XDUT D D_N G G_N Q Q_N VBN VBP VDD VSS fscl_dlat_1
XL1 Q Q_N gl gl_n z1 z1_n VBN VBP VDD VSS fscl_dlat_1
XL2 Q Q_N gl gl_n z2 z2_n VBN VBP VDD VSS fscl_dlat_1
XL3 Q Q_N gl gl_n z3 z3_n VBN VBP VDD VSS fscl_dlat_1
XL4 Q Q_N gl gl_n z4 z4_n VBN VBP VDD VSS fscl_dlat_1

* Four bisections of nine halvings: the setup of D rising and of D
* falling against G's closing edge, over -2 to 2 ns (50% of D to 50% of
* G), and the least G pulse that stores a 1 and a 0, over 0 to 4 ns. A
* trial works when Q - Q_N holds the new level's sign with at least half
* of the swing 6 ns after the last edge, and each figure is the last value
* that worked, at most 7.8 ps past the boundary. A trial that does not
* start from the old level, a transient that stops early, or a search
* that never works or never fails prints an error line and no figure.
.control
set num_threads=1
let swing = vhigh - vlow
let start = 0.5n
let settle = 6n
let bis_lo = 0
let bis_hi = 0
let bis_x = 0
let bis_k = 0
let bis_ok = 0
let bis_worked = 0
let bis_failed = 0
let bis_bad = 0
let bis_stop = 0
let bis_total = 0
let bis_sign = 0
let bis_old = 0
let figure = 0
let t_d = 0
let t_c = 0
let t_p = 0
let trials = 0
let s = 0
while s lt 4
  * searches 0 and 1 are setups of D rising and falling, 2 and 3 pulses storing 1 and 0
  let bis_sign = 1
  if s eq 1 or s eq 3
    let bis_sign = -1
  end
  if bis_sign gt 0
    alterparam d0 = $&vlow
    alterparam d1 = $&vhigh
  else
    alterparam d0 = $&vhigh
    alterparam d1 = $&vlow
  end
  if s lt 2
    let bis_lo = -2n
    let bis_hi = 2n
    alterparam rc = $&ramp
    alterparam tp = 1
  else
    let bis_lo = 0
    let bis_hi = 4n
    let t_c = start + quick / 2
    let t_d = t_c + 2.5n
    let t_p = t_d + 2.5n + ramp / 2
    alterparam rc = $&quick
    alterparam tc = $&t_c
    alterparam td = $&t_d
    alterparam tp = $&t_p
  end
  let bis_worked = 0
  let bis_failed = 0
  let bis_bad = 0
  let bis_k = 0
  while bis_k lt 9
    let bis_x = (bis_lo + bis_hi) / 2
    if s lt 2
      * G's 50% time less D's is the setup bis_x
      let t_d = start + ramp / 2
      if bis_x lt 0
        let t_d = t_d - bis_x
      end
      let t_c = t_d + bis_x
      let bis_stop = t_c + ramp / 2 + settle
      if t_d gt t_c
        let bis_stop = t_d + ramp / 2 + settle
      end
      alterparam td = $&t_d
      alterparam tc = $&t_c
    else
      let bis_stop = t_p + bis_x + ramp / 2 + settle
      alterparam wp = $&bis_x
    end
    reset
    tran 5p $&bis_stop 0 20p
    let trials = trials + 1
    let bis_n = length(time) - 1
    let bis_total = bis_total + time[bis_n]
    if time[bis_n] lt bis_stop * 0.99999
      echo "error: search $&s: the analysis stopped early"
      let bis_bad = 1
    end
    * the old level: at the operating point, or at every time step before
    * the pulse's 50% time, whichever lies nearest the new level
    let bis_old = v(q)[0] - v(q_n)[0]
    if s ge 2
      let bis_w = (v(q) - v(q_n)) * bis_sign
      let bis_old = vecmax(bis_w * (time le t_p) - 10 * (time gt t_p)) * bis_sign
    end
    if bis_old * bis_sign gt -0.5 * swing
      echo "error: search $&s: the latch does not start from its old level"
      let bis_bad = 1
    end
    let bis_ok = (v(q)[bis_n] - v(q_n)[bis_n]) * bis_sign ge 0.5 * swing
    destroy all
    if bis_ok
      let bis_hi = bis_x
      let bis_worked = bis_worked + 1
    else
      let bis_lo = bis_x
      let bis_failed = bis_failed + 1
    end
    let bis_k = bis_k + 1
  end
  if bis_worked eq 0
    echo "error: search $&s: the cell never worked in its interval"
    let bis_bad = 1
  end
  if bis_failed eq 0
    echo "error: search $&s: the cell never failed in its interval"
    let bis_bad = 1
  end
  if bis_bad eq 0
    let figure = bis_hi * 1e9
    if s eq 0
      echo "setup_rise_ns = $&figure"
    end
    if s eq 1
      echo "setup_fall_ns = $&figure"
    end
    if s eq 2
      echo "pulse_rise_ns = $&figure"
    end
    if s eq 3
      echo "pulse_fall_ns = $&figure"
    end
  end
  let s = s + 1
end
let figure = bis_total * 1e9
echo "simulated_ns = $&figure"
echo "trials = $&trials"
.endc

.end
