fscl_bias_1 driving 40 fscl_buf_1 and 12 end cells, with a strike on VBN

* the shortest run that shows the second review's case 2: one block's row
* of cells on the lines of one bias cell, at typical, and 0.5 pC taken from
* VBN by a double-exponential pulse (50 ps rise, 200 ps fall) at 5 ns.
* Put the kit's model folder for PDKMODELS and build/extracted (after
* `make extract`) for EXTRACTED, copy the kit's .spiceinit beside it and
* run ngspice -b.
.lib PDKMODELS/cornerMOSlv.lib mos_tt
.lib PDKMODELS/cornerMOShv.lib mos_tt
.lib PDKMODELS/cornerRES.lib res_typ
.lib PDKMODELS/cornerCAP.lib cap_typ
.lib PDKMODELS/cornerHBT.lib hbt_typ
.lib PDKMODELS/cornerDIO.lib dio_tt
.temp 25
.include EXTRACTED/fscl_buf_1.spice
.include EXTRACTED/fscl_bias_1.spice
.include EXTRACTED/fscl_biasend_1.spice

VDD VDD 0 3.3
VSS VSS 0 0
Iref VDD iref 15u
Xbias iref VBN VBP VDD VSS fscl_bias_1
VHI hi 0 2.584
VLO lo 0 2.137
* strike: q = I0 (tau_f - tau_r) with I0 = 0.5p / 150p
Istrike VBN 0 exp(0 3.3333m 5n 50p 5.05n 200p)

XE0 VBN VBP VDD VSS fscl_biasend_1
XE1 VBN VBP VDD VSS fscl_biasend_1
XE2 VBN VBP VDD VSS fscl_biasend_1
XE3 VBN VBP VDD VSS fscl_biasend_1
XE4 VBN VBP VDD VSS fscl_biasend_1
XE5 VBN VBP VDD VSS fscl_biasend_1
XE6 VBN VBP VDD VSS fscl_biasend_1
XE7 VBN VBP VDD VSS fscl_biasend_1
XE8 VBN VBP VDD VSS fscl_biasend_1
XE9 VBN VBP VDD VSS fscl_biasend_1
XE10 VBN VBP VDD VSS fscl_biasend_1
XE11 VBN VBP VDD VSS fscl_biasend_1
X0 hi lo y0 yn0 VBN VBP VDD VSS fscl_buf_1
X1 y0 yn0 y1 yn1 VBN VBP VDD VSS fscl_buf_1
X2 y1 yn1 y2 yn2 VBN VBP VDD VSS fscl_buf_1
X3 y2 yn2 y3 yn3 VBN VBP VDD VSS fscl_buf_1
X4 y3 yn3 y4 yn4 VBN VBP VDD VSS fscl_buf_1
X5 y4 yn4 y5 yn5 VBN VBP VDD VSS fscl_buf_1
X6 y5 yn5 y6 yn6 VBN VBP VDD VSS fscl_buf_1
X7 y6 yn6 y7 yn7 VBN VBP VDD VSS fscl_buf_1
X8 y7 yn7 y8 yn8 VBN VBP VDD VSS fscl_buf_1
X9 y8 yn8 y9 yn9 VBN VBP VDD VSS fscl_buf_1
X10 y9 yn9 y10 yn10 VBN VBP VDD VSS fscl_buf_1
X11 y10 yn10 y11 yn11 VBN VBP VDD VSS fscl_buf_1
X12 y11 yn11 y12 yn12 VBN VBP VDD VSS fscl_buf_1
X13 y12 yn12 y13 yn13 VBN VBP VDD VSS fscl_buf_1
X14 y13 yn13 y14 yn14 VBN VBP VDD VSS fscl_buf_1
X15 y14 yn14 y15 yn15 VBN VBP VDD VSS fscl_buf_1
X16 y15 yn15 y16 yn16 VBN VBP VDD VSS fscl_buf_1
X17 y16 yn16 y17 yn17 VBN VBP VDD VSS fscl_buf_1
X18 y17 yn17 y18 yn18 VBN VBP VDD VSS fscl_buf_1
X19 y18 yn18 y19 yn19 VBN VBP VDD VSS fscl_buf_1
X20 y19 yn19 y20 yn20 VBN VBP VDD VSS fscl_buf_1
X21 y20 yn20 y21 yn21 VBN VBP VDD VSS fscl_buf_1
X22 y21 yn21 y22 yn22 VBN VBP VDD VSS fscl_buf_1
X23 y22 yn22 y23 yn23 VBN VBP VDD VSS fscl_buf_1
X24 y23 yn23 y24 yn24 VBN VBP VDD VSS fscl_buf_1
X25 y24 yn24 y25 yn25 VBN VBP VDD VSS fscl_buf_1
X26 y25 yn25 y26 yn26 VBN VBP VDD VSS fscl_buf_1
X27 y26 yn26 y27 yn27 VBN VBP VDD VSS fscl_buf_1
X28 y27 yn27 y28 yn28 VBN VBP VDD VSS fscl_buf_1
X29 y28 yn28 y29 yn29 VBN VBP VDD VSS fscl_buf_1
X30 y29 yn29 y30 yn30 VBN VBP VDD VSS fscl_buf_1
X31 y30 yn30 y31 yn31 VBN VBP VDD VSS fscl_buf_1
X32 y31 yn31 y32 yn32 VBN VBP VDD VSS fscl_buf_1
X33 y32 yn32 y33 yn33 VBN VBP VDD VSS fscl_buf_1
X34 y33 yn33 y34 yn34 VBN VBP VDD VSS fscl_buf_1
X35 y34 yn34 y35 yn35 VBN VBP VDD VSS fscl_buf_1
X36 y35 yn35 y36 yn36 VBN VBP VDD VSS fscl_buf_1
X37 y36 yn36 y37 yn37 VBN VBP VDD VSS fscl_buf_1
X38 y37 yn37 y38 yn38 VBN VBP VDD VSS fscl_buf_1
X39 y38 yn38 y39 yn39 VBN VBP VDD VSS fscl_buf_1

.control
set num_threads=1
tran 10p 100n 0 50p
meas tran vbn_before find v(VBN) at=4.9n
meas tran vbn_least min v(VBN) from=5n to=100n
let d = v(y39) - v(yn39)
meas tran diff_before find d at=4.9n
meas tran diff_least min d from=5n to=100n
meas tran diff_end find d at=100n
meas tran back when d=0.35 rise=1 from=5n
.endc
.end
