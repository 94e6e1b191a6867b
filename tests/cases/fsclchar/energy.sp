fscl_buf_1 supply energy of each edge, a second simulation beside fsclchar's

* written apart from fsclchar's deck writer, with other edge times and
* windows, a finer time step, and the energy of each edge computed here
.lib PDKMODELS/cornerMOSlv.lib mos_tt
.lib PDKMODELS/cornerMOShv.lib mos_tt
.lib PDKMODELS/cornerRES.lib res_typ
.lib PDKMODELS/cornerCAP.lib cap_typ
.lib PDKMODELS/cornerHBT.lib hbt_typ
.lib PDKMODELS/cornerDIO.lib dio_tt
.include PDKMODELS/sg13g2_bondpad.lib
.temp 25
.include EXTRACTED/fscl_buf_1.spice
.include EXTRACTED/fscl_bias_1.spice

VDD VDD 0 3.3
VSS VSS 0 0
Vown VDD own 0
Iref VDD iref 15u
Xbias iref VBN VBP VDD VSS fscl_bias_1

* 0.1 ns from 20 to 80%, so 1/6 ns rail to rail, at 1 fF
VA A 0 pwl(0 2.137 2n 2.137 2.16667n 2.584 17n 2.584 17.16667n 2.137)
VAN A_N 0 pwl(0 2.584 2n 2.584 2.16667n 2.137 17n 2.137 17.16667n 2.584)
CY Y 0 1f
CYN Y_N 0 1f
Xdut A A_N Y Y_N VBN VBP own VSS fscl_buf_1

.control
set num_threads=1
tran 2p 32n 0 10p
meas tran q_up integ i(Vown) from=2n to=17n
meas tran q_down integ i(Vown) from=17n to=32n
meas tran i_low find i(Vown) at=2n
meas tran i_high find i(Vown) at=17n
let e_up = 3.3 * (q_up - i_low * 15e-9) * 1e15
let e_down = 3.3 * (q_down - i_high * 15e-9) * 1e15
echo "energy_up_fj $&e_up"
echo "energy_down_fj $&e_down"
.endc
.end
