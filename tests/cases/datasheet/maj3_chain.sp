fscl_maj3_1 switched on B in a uniform chain at a fanout of four, a second simulation beside the datasheet's

* written apart from the datasheet's bench writer at typ_3p3V_25C, with
* other edge times, a finer time step, delays taken as differences of
* crossing times and the input charges integrated here; A is held high
* and C low on sources of their own, so that Y follows B
* TERM_B and TERM_BN are four Liberty pin capacitances of B and of B_N in fF
.lib PDKMODELS/cornerMOSlv.lib mos_tt
.lib PDKMODELS/cornerMOShv.lib mos_tt
.lib PDKMODELS/cornerRES.lib res_typ
.lib PDKMODELS/cornerCAP.lib cap_typ
.lib PDKMODELS/cornerHBT.lib hbt_typ
.lib PDKMODELS/cornerDIO.lib dio_tt
.include PDKMODELS/sg13g2_bondpad.lib
.temp 25
.include EXTRACTED/fscl_maj3_1.spice
.include EXTRACTED/fscl_bias_1.spice

VDD VDD 0 3.3
VSS VSS 0 0
Vown VDD own 0
Iref VDD iref 15u
Xbias iref VBN VBP VDD VSS fscl_bias_1

* A high and C low in every cell
Va a_hi 0 2.584
Van a_lo 0 2.137
Vc c_lo 0 2.137
Vcn c_hi 0 2.584

* 50 ps edges between vl and vh, up at 3 ns and down at 23 ns, so that the
* chain settles for 20 ns after each
Vp head 0 pwl(0 2.137 3n 2.137 3.05n 2.584 23n 2.584 23.05n 2.137)
Vn head_n 0 pwl(0 2.584 3n 2.584 3.05n 2.137 23n 2.137 23.05n 2.584)

* row: first, second, measured, fourth, fifth
Xr1 a_hi a_lo head head_n c_lo c_hi r1p r1n VBN VBP VDD VSS fscl_maj3_1
Xr2 a_hi a_lo r1p r1n c_lo c_hi r2p r2n VBN VBP VDD VSS fscl_maj3_1
Vin_p r2p inp 0
Vin_n r2n inn 0
Xr3 a_hi a_lo inp inn c_lo c_hi outp outn VBN VBP own VSS fscl_maj3_1
Xr4 a_hi a_lo outp outn c_lo c_hi r4p r4n VBN VBP VDD VSS fscl_maj3_1
Xr5 a_hi a_lo r4p r4n c_lo c_hi r5p r5n VBN VBP VDD VSS fscl_maj3_1

* three dummies on each of the first four, four on the fifth
Xd1a a_hi a_lo r1p r1n c_lo c_hi d1ap d1an VBN VBP VDD VSS fscl_maj3_1
Xd1b a_hi a_lo r1p r1n c_lo c_hi d1bp d1bn VBN VBP VDD VSS fscl_maj3_1
Xd1c a_hi a_lo r1p r1n c_lo c_hi d1cp d1cn VBN VBP VDD VSS fscl_maj3_1
Xd2a a_hi a_lo r2p r2n c_lo c_hi d2ap d2an VBN VBP VDD VSS fscl_maj3_1
Xd2b a_hi a_lo r2p r2n c_lo c_hi d2bp d2bn VBN VBP VDD VSS fscl_maj3_1
Xd2c a_hi a_lo r2p r2n c_lo c_hi d2cp d2cn VBN VBP VDD VSS fscl_maj3_1
Xd3a a_hi a_lo outp outn c_lo c_hi d3ap d3an VBN VBP VDD VSS fscl_maj3_1
Xd3b a_hi a_lo outp outn c_lo c_hi d3bp d3bn VBN VBP VDD VSS fscl_maj3_1
Xd3c a_hi a_lo outp outn c_lo c_hi d3cp d3cn VBN VBP VDD VSS fscl_maj3_1
Xd4a a_hi a_lo r4p r4n c_lo c_hi d4ap d4an VBN VBP VDD VSS fscl_maj3_1
Xd4b a_hi a_lo r4p r4n c_lo c_hi d4bp d4bn VBN VBP VDD VSS fscl_maj3_1
Xd4c a_hi a_lo r4p r4n c_lo c_hi d4cp d4cn VBN VBP VDD VSS fscl_maj3_1
Xd5a a_hi a_lo r5p r5n c_lo c_hi d5ap d5an VBN VBP VDD VSS fscl_maj3_1
Xd5b a_hi a_lo r5p r5n c_lo c_hi d5bp d5bn VBN VBP VDD VSS fscl_maj3_1
Xd5c a_hi a_lo r5p r5n c_lo c_hi d5cp d5cn VBN VBP VDD VSS fscl_maj3_1
Xd5d a_hi a_lo r5p r5n c_lo c_hi d5dp d5dn VBN VBP VDD VSS fscl_maj3_1
Cd1ap d1ap 0 TERM_Bf
Cd1an d1an 0 TERM_BNf
Cd1bp d1bp 0 TERM_Bf
Cd1bn d1bn 0 TERM_BNf
Cd1cp d1cp 0 TERM_Bf
Cd1cn d1cn 0 TERM_BNf
Cd2ap d2ap 0 TERM_Bf
Cd2an d2an 0 TERM_BNf
Cd2bp d2bp 0 TERM_Bf
Cd2bn d2bn 0 TERM_BNf
Cd2cp d2cp 0 TERM_Bf
Cd2cn d2cn 0 TERM_BNf
Cd3ap d3ap 0 TERM_Bf
Cd3an d3an 0 TERM_BNf
Cd3bp d3bp 0 TERM_Bf
Cd3bn d3bn 0 TERM_BNf
Cd3cp d3cp 0 TERM_Bf
Cd3cn d3cn 0 TERM_BNf
Cd4ap d4ap 0 TERM_Bf
Cd4an d4an 0 TERM_BNf
Cd4bp d4bp 0 TERM_Bf
Cd4bn d4bn 0 TERM_BNf
Cd4cp d4cp 0 TERM_Bf
Cd4cn d4cn 0 TERM_BNf
Cd5ap d5ap 0 TERM_Bf
Cd5an d5an 0 TERM_BNf
Cd5bp d5bp 0 TERM_Bf
Cd5bn d5bn 0 TERM_BNf
Cd5cp d5cp 0 TERM_Bf
Cd5cn d5cn 0 TERM_BNf
Cd5dp d5dp 0 TERM_Bf
Cd5dn d5dn 0 TERM_BNf

.control
set num_threads=1
tran 2p 43n 0 10p

* levels before each edge, low and high of each pin
meas tran b_lo find v(inp) at=2.9n
meas tran b_hi find v(inp) at=22.9n
meas tran bn_hi find v(inn) at=2.9n
meas tran bn_lo find v(inn) at=22.9n
meas tran y_lo find v(outp) at=2.9n
meas tran y_hi find v(outp) at=22.9n
meas tran yn_hi find v(outn) at=2.9n
meas tran yn_lo find v(outn) at=22.9n
let b_mid = (b_lo + b_hi) / 2
let y_mid = (y_lo + y_hi) / 2
let yn_mid = (yn_lo + yn_hi) / 2

* crossing times of B and of each output at their own midpoints
meas tran tb_up when v(inp)=$&b_mid rise=1
meas tran tb_down when v(inp)=$&b_mid fall=1
meas tran ty_up when v(outp)=$&y_mid rise=1
meas tran ty_down when v(outp)=$&y_mid fall=1
meas tran tyn_down when v(outn)=$&yn_mid fall=1
meas tran tyn_up when v(outn)=$&yn_mid rise=1
let d_y_up = ty_up - tb_up
let d_y_down = ty_down - tb_down
let d_yn_down = tyn_down - tb_up
let d_yn_up = tyn_up - tb_down
echo "result delay_Y_rise $&d_y_up"
echo "result delay_Y_fall $&d_y_down"
echo "result delay_Y_N_fall $&d_yn_down"
echo "result delay_Y_N_rise $&d_yn_up"

* differential crossings
let vin_d = v(inp) - v(inn)
let vout_d = v(outp) - v(outn)
meas tran tdi_up when vin_d=0 rise=1
meas tran tdi_down when vin_d=0 fall=1
meas tran tdo_up when vout_d=0 rise=1
meas tran tdo_down when vout_d=0 fall=1
let dd_up = tdo_up - tdi_up
let dd_down = tdo_down - tdi_down
echo "result diff_rise $&dd_up"
echo "result diff_fall $&dd_down"

* output edges from 20 to 80% of each output's own swing
let y20 = y_lo + 0.2 * (y_hi - y_lo)
let y80 = y_lo + 0.8 * (y_hi - y_lo)
let yn20 = yn_lo + 0.2 * (yn_hi - yn_lo)
let yn80 = yn_lo + 0.8 * (yn_hi - yn_lo)
meas tran t_y20_up when v(outp)=$&y20 rise=1
meas tran t_y80_up when v(outp)=$&y80 rise=1
meas tran t_y80_down when v(outp)=$&y80 fall=1
meas tran t_y20_down when v(outp)=$&y20 fall=1
meas tran t_yn20_up when v(outn)=$&yn20 rise=1
meas tran t_yn80_up when v(outn)=$&yn80 rise=1
meas tran t_yn80_down when v(outn)=$&yn80 fall=1
meas tran t_yn20_down when v(outn)=$&yn20 fall=1
let e_y_up = t_y80_up - t_y20_up
let e_y_down = t_y20_down - t_y80_down
let e_yn_up = t_yn80_up - t_yn20_up
let e_yn_down = t_yn20_down - t_yn80_down
echo "result slew_Y_rise $&e_y_up"
echo "result slew_Y_fall $&e_y_down"
echo "result slew_Y_N_rise $&e_yn_up"
echo "result slew_Y_N_fall $&e_yn_down"

* charge into each input of the measured cell over each edge, over the
* pin's own swing; B rises on the first edge and B_N on the second
meas tran qb_up integ i(Vin_p) from=3n to=23n
meas tran qb_down integ i(Vin_p) from=23n to=43n
meas tran qbn_down integ i(Vin_n) from=3n to=23n
meas tran qbn_up integ i(Vin_n) from=23n to=43n
let cb_up = qb_up / (b_hi - b_lo)
let cb_down = -qb_down / (b_hi - b_lo)
let cbn_up = qbn_up / (bn_hi - bn_lo)
let cbn_down = -qbn_down / (bn_hi - bn_lo)
echo "result input_cap_B_rise $&cb_up"
echo "result input_cap_B_fall $&cb_down"
echo "result input_cap_B_N_rise $&cbn_up"
echo "result input_cap_B_N_fall $&cbn_down"
echo "fsclchar end"
.endc
.end
