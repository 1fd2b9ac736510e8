overload recovery, full scale then a quarter of full scale
.include spice/sp_modulator.spice
.include spice/sp_macro.spice

* SUPPLIES
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
IBIAS 0 ibias 10u

* INPUT, +1.0 FS FOR 128 CLOCKS, THEN +0.25 FS, 500 OHM A SIDE
VINP inp_s 0 pwl(0 2.0 100u 2.0 101u 1.625)
VINN inn_s 0 pwl(0 1.0 100u 1.0 101u 1.375)
RSP inp_s inp 500
RSN inn_s inn 500

* REFERENCE THROUGH 50 OHM
VREFP vrefp_s 0 2.0
VREFN vrefn_s 0 1.0
RRP vrefp_s vrefp 50
RRN vrefn_s vrefn 50

* CLOCK, 1.28 MHz, 2 ns EDGES THROUGH 50 OHM
* The flat parts carry extra vertices every 1 ns for 10 ns after the rising edge, and
* 1 and 2 ns after the falling edge. Each is a breakpoint that restarts the time step
* small, so the solver never strides into a comparator decision or reset.
VCLK clk_s 0 pwl(0 0 10n 0 12n {vdd}
+ 13n {vdd} 14n {vdd} 15n {vdd} 16n {vdd} 17n {vdd} 18n {vdd} 19n {vdd} 20n {vdd} 21n {vdd} 22n {vdd}
+ 400.625n {vdd} 402.625n 0 403.625n 0 404.625n 0 781.25n 0) r=0
RCLK clk_s clk 50

* CODE 7, TRIM REPLICA OFF
VT0 t0 0 {vdd}
VT1 t1 0 {vdd}
VT2 t2 0 {vdd}
VT3 t3 0 0
VTEN ten 0 0

* MACRO WITH 50 fF ON UP AND DN AND 5 fF TIMER INPUTS
XTOP inp inn vrefp vrefn ibias clk t0 t1 t2 t3 up dn ten ten ten trip start_d trip_d vdda 0 vddd 0 sp_macro
CSTD start_d 0 5f
CTRD trip_d 0 5f
CUP up 0 50f
CDN dn 0 50f

* KLU factors this matrix several times faster than the default solver at slow_cold.
* The 1 Tohm shunts give a DC path to the nodes that have none at the first Newton
* iteration (the disabled replica's resistor chains, the DAC far ends), without which
* the operating point fails with KLU at fast_hot. With the extracted first integrator
* it still failed there and fell back to a transient operating point, and gmin of
* 10 pS, against 1 pS, lets it converge.
.options method=gear klu rshunt=1e12 gmin=1e-11
.control
set num_threads=1
save v(vdda) v(up) v(dn) v(ibias) v(xtop.xmod.y1p) v(xtop.xmod.y1n) v(xtop.xmod.y2p) v(xtop.xmod.y2n)
+ v(xtop.xmod.xint1.cp) v(xtop.xmod.xint1.ep) v(xtop.xmod.xint1.cn) v(xtop.xmod.xint1.en) v(xtop.xmod.xint1.tail)
+ v(xtop.xmod.xint2.cp) v(xtop.xmod.xint2.ep) v(xtop.xmod.xint2.cn) v(xtop.xmod.xint2.en) v(xtop.xmod.xint2.tail) v(xtop.xmod.xint2.tc)
+ v(xtop.xmod.xbias.ca) v(xtop.xmod.xbias.ea) v(xtop.xmod.xbias.cb) v(xtop.xmod.xbias.eb) v(xtop.xmod.xbias.rb) v(xtop.xmod.vtail) v(xtop.xmod.xbias.dc)
+ v(xtop.xmod.xint1.et1) v(xtop.xmod.xint1.et2) v(xtop.xmod.xint1.et3) v(xtop.xmod.xint1.et4) v(xtop.xmod.xint1.et5) v(xtop.xmod.xint1.et6) v(xtop.xmod.xint1.et7) v(xtop.xmod.xint1.et8)
+ v(xtop.xmod.xint2.et1) v(xtop.xmod.xint2.et2) v(xtop.xmod.xint2.et3) v(xtop.xmod.xint2.et4)
tran 20n 600.011u
let vdd_v = v(vdda)[0]
print vdd_v
wrdata codes.txt v(up) v(dn)

* LARGEST COLLECTOR-EMITTER VOLTAGE
let vce_pair1p_w = v(xtop.xmod.xint1.cp) - v(xtop.xmod.xint1.ep)
meas tran vce_pair1p_v max vce_pair1p_w
let vce_pair1n_w = v(xtop.xmod.xint1.cn) - v(xtop.xmod.xint1.en)
meas tran vce_pair1n_v max vce_pair1n_w
let vce_pair2p_w = v(xtop.xmod.xint2.cp) - v(xtop.xmod.xint2.ep)
meas tran vce_pair2p_v max vce_pair2p_w
let vce_pair2n_w = v(xtop.xmod.xint2.cn) - v(xtop.xmod.xint2.en)
meas tran vce_pair2n_v max vce_pair2n_w
meas tran vce_ref_v max v(ibias)
let vce_cella_w = v(xtop.xmod.xbias.ca) - v(xtop.xmod.xbias.ea)
meas tran vce_cella_v max vce_cella_w
let vce_cellb_w = v(xtop.xmod.xbias.cb) - v(xtop.xmod.xbias.eb)
meas tran vce_cellb_v max vce_cellb_w
meas tran vce_refb_v max v(xtop.xmod.xbias.rb)
meas tran vce_reft_v max v(xtop.xmod.vtail)
meas tran vce_detect_v max v(xtop.xmod.xbias.dc)
let vce_tail1u1_w = v(xtop.xmod.xint1.tail) - v(xtop.xmod.xint1.et1)
meas tran vce_tail1u1_v max vce_tail1u1_w
let vce_tail1u2_w = v(xtop.xmod.xint1.tail) - v(xtop.xmod.xint1.et2)
meas tran vce_tail1u2_v max vce_tail1u2_w
let vce_tail1u3_w = v(xtop.xmod.xint1.tail) - v(xtop.xmod.xint1.et3)
meas tran vce_tail1u3_v max vce_tail1u3_w
let vce_tail1u4_w = v(xtop.xmod.xint1.tail) - v(xtop.xmod.xint1.et4)
meas tran vce_tail1u4_v max vce_tail1u4_w
let vce_tail1u5_w = v(xtop.xmod.xint1.tail) - v(xtop.xmod.xint1.et5)
meas tran vce_tail1u5_v max vce_tail1u5_w
let vce_tail1u6_w = v(xtop.xmod.xint1.tail) - v(xtop.xmod.xint1.et6)
meas tran vce_tail1u6_v max vce_tail1u6_w
let vce_tail1u7_w = v(xtop.xmod.xint1.tail) - v(xtop.xmod.xint1.et7)
meas tran vce_tail1u7_v max vce_tail1u7_w
let vce_tail1u8_w = v(xtop.xmod.xint1.tail) - v(xtop.xmod.xint1.et8)
meas tran vce_tail1u8_v max vce_tail1u8_w
let vce_tail2u1_w = v(xtop.xmod.xint2.tc) - v(xtop.xmod.xint2.et1)
meas tran vce_tail2u1_v max vce_tail2u1_w
let vce_tail2u2_w = v(xtop.xmod.xint2.tc) - v(xtop.xmod.xint2.et2)
meas tran vce_tail2u2_v max vce_tail2u2_w
let vce_tail2u3_w = v(xtop.xmod.xint2.tc) - v(xtop.xmod.xint2.et3)
meas tran vce_tail2u3_v max vce_tail2u3_w
let vce_tail2u4_w = v(xtop.xmod.xint2.tc) - v(xtop.xmod.xint2.et4)
meas tran vce_tail2u4_v max vce_tail2u4_w
compose vce_all values $&vce_pair1p_v $&vce_pair1n_v $&vce_pair2p_v $&vce_pair2n_v $&vce_ref_v $&vce_cella_v $&vce_cellb_v $&vce_refb_v $&vce_reft_v $&vce_detect_v $&vce_tail1u1_v $&vce_tail1u2_v $&vce_tail1u3_v $&vce_tail1u4_v $&vce_tail1u5_v $&vce_tail1u6_v $&vce_tail1u7_v $&vce_tail1u8_v $&vce_tail2u1_v $&vce_tail2u2_v $&vce_tail2u3_v $&vce_tail2u4_v
let vce_max_v = vecmax(vce_all)
print vce_max_v
let y1d = v(xtop.xmod.y1p) - v(xtop.xmod.y1n)
let y2d = v(xtop.xmod.y2p) - v(xtop.xmod.y2n)
meas tran y1_peak_v max y1d from=0 to=100u
meas tran y2_peak_v max y2d from=0 to=100u
rusage totcpu
.endc
.end
