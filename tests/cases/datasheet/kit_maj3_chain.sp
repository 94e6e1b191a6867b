kit_maj3 switched on b in a uniform chain at a fanout of four, a second simulation beside the datasheet's

* written apart from the datasheet's bench writer at typ_1p20V_25C from the
* netlist of cells/datasheet/maj3_kit.v, with two periods of the 100 MHz
* wave in place of a burst, a finer time step and delays taken as
* differences of crossing times; a is tied high and c low, so that y
* follows b through the o21ai and the last nand2
* TERM is four input pins of b (o21ai A1 and nand2 A) in fF
.lib PDKMODELS/cornerMOSlv.lib mos_tt
.lib PDKMODELS/cornerMOShv.lib mos_tt
.lib PDKMODELS/cornerRES.lib res_typ
.lib PDKMODELS/cornerCAP.lib cap_typ
.lib PDKMODELS/cornerHBT.lib hbt_typ
.lib PDKMODELS/cornerDIO.lib dio_tt
.include PDKMODELS/sg13g2_bondpad.lib
.temp 25
.include KITNETLIST

.subckt majority a b c y vdd vss
Xbc nbc b c vdd vss sg13g2_nand2_1
Xor nor b c a vdd vss sg13g2_o21ai_1
Xout y nbc nor vdd vss sg13g2_nand2_1
.ends majority

VDD VDD 0 1.2
VSS VSS 0 0
Vown VDD own 0

* 50 ps edges from rail to rail, two periods of 10 ns from 3 ns; the
* delays are read on the second period, because the cells' inner nodes
* keep a trace of the edge before, as they do in the datasheet's burst
Vp head 0 pwl(0 0 3n 0 3.05n 1.2 8n 1.2 8.05n 0 13n 0 13.05n 1.2 18n 1.2 18.05n 0)

* row: first, second, measured, fourth, fifth
Xr1 VDD head VSS r1y VDD VSS majority
Xr2 VDD r1y VSS r2y VDD VSS majority
Vin r2y inp 0
Xr3 VDD inp VSS outp own VSS majority
Xr4 VDD outp VSS r4y VDD VSS majority
Xr5 VDD r4y VSS r5y VDD VSS majority

* three dummies on each of the first four, four on the fifth
Xd1a VDD r1y VSS d1ay VDD VSS majority
Xd1b VDD r1y VSS d1by VDD VSS majority
Xd1c VDD r1y VSS d1cy VDD VSS majority
Xd2a VDD r2y VSS d2ay VDD VSS majority
Xd2b VDD r2y VSS d2by VDD VSS majority
Xd2c VDD r2y VSS d2cy VDD VSS majority
Xd3a VDD outp VSS d3ay VDD VSS majority
Xd3b VDD outp VSS d3by VDD VSS majority
Xd3c VDD outp VSS d3cy VDD VSS majority
Xd4a VDD r4y VSS d4ay VDD VSS majority
Xd4b VDD r4y VSS d4by VDD VSS majority
Xd4c VDD r4y VSS d4cy VDD VSS majority
Xd5a VDD r5y VSS d5ay VDD VSS majority
Xd5b VDD r5y VSS d5by VDD VSS majority
Xd5c VDD r5y VSS d5cy VDD VSS majority
Xd5d VDD r5y VSS d5dy VDD VSS majority
Cd1a d1ay 0 TERMf
Cd1b d1by 0 TERMf
Cd1c d1cy 0 TERMf
Cd2a d2ay 0 TERMf
Cd2b d2by 0 TERMf
Cd2c d2cy 0 TERMf
Cd3a d3ay 0 TERMf
Cd3b d3by 0 TERMf
Cd3c d3cy 0 TERMf
Cd4a d4ay 0 TERMf
Cd4b d4by 0 TERMf
Cd4c d4cy 0 TERMf
Cd5a d5ay 0 TERMf
Cd5b d5by 0 TERMf
Cd5c d5cy 0 TERMf
Cd5d d5dy 0 TERMf

.control
set num_threads=1
tran 1p 23n 0 2p

* crossing times at half the supply
meas tran tb_up when v(inp)=0.6 rise=2
meas tran tb_down when v(inp)=0.6 fall=2
meas tran ty_up when v(outp)=0.6 rise=2
meas tran ty_down when v(outp)=0.6 fall=2
let d_up = ty_up - tb_up
let d_down = ty_down - tb_down
echo "result delay_rise $&d_up"
echo "result delay_fall $&d_down"
echo "fsclchar end"
.endc
.end
