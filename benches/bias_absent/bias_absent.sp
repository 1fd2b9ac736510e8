bias absent at power-up, arriving late and removed
.include spice/sp_modulator.spice

* SUPPLIES, IBIAS HELD AT ZERO UNTIL 10 US AFTER THE RAMP, REMOVED AT 40 US
VDDA vdda 0 pwl(0 0 10u {vdd})
IBIAS 0 ibias pwl(0 0 20u 0 25u 10u 40u 10u 40.1u 0)

* INPUT, +0.25 FS DIFFERENTIAL ABOUT 1.5 V, 500 OHM A SIDE
VINP inp_s 0 1.625
VINN inn_s 0 1.375
RSP inp_s inp 500
RSN inn_s inn 500

* REFERENCE THROUGH 50 OHM
VREFP vrefp_s 0 2.0
VREFN vrefn_s 0 1.0
RRP vrefp_s vrefp 50
RRN vrefn_s vrefn 50

* CLOCK, 1.28 MHz, 2 ns EDGES THROUGH 50 OHM, FROM THE END OF THE RAMP
* The flat parts carry extra vertices every 1 ns for 10 ns after the rising edge, and
* 1 and 2 ns after the falling edge. Each is a breakpoint that restarts the time step
* small, so the solver never strides into a comparator decision or reset.
VCLK clk_s 0 pwl(0 0 10n 0 12n {vdd}
+ 13n {vdd} 14n {vdd} 15n {vdd} 16n {vdd} 17n {vdd} 18n {vdd} 19n {vdd} 20n {vdd} 21n {vdd} 22n {vdd}
+ 400.625n {vdd} 402.625n 0 403.625n 0 404.625n 0 781.25n 0) r=0 td=10u
RCLK clk_s clk 50

* CODE 7
VT0 t0 0 pwl(0 0 10u {vdd})
VT1 t1 0 pwl(0 0 10u {vdd})
VT2 t2 0 pwl(0 0 10u {vdd})
VT3 t3 0 0

* LOOP WITH 50 fF ON UP AND DN
XMOD inp inn vrefp vrefn ibias clk t0 t1 t2 t3 up dn vdda 0 sp_modulator
CUP up 0 50f
CDN dn 0 50f

* Settings of the dc deck with reltol=1e-4 and a 4 ns step limit, which carry Newton
* through the bias collapse after IBIAS is removed. Without a step limit, or with the
* default reltol, it stopped there at tt or fast_hot. KLU keeps the extracted first
* integrator at a few minutes a corner, where the default solver took over an hour at
* slow_cold.
.options method=gear klu rshunt=1e12 gmin=1e-11 reltol=1e-4
.control
set num_threads=1
save v(vdda) v(ibias) v(xmod.clamp) v(xmod.vtail)
+ v(xmod.xint1.cp) v(xmod.xint1.ep) v(xmod.xint1.cn) v(xmod.xint1.en) v(xmod.xint1.tail)
+ v(xmod.xint2.cp) v(xmod.xint2.ep) v(xmod.xint2.cn) v(xmod.xint2.en) v(xmod.xint2.tail) v(xmod.xint2.tc)
+ v(xmod.xint1.et1) v(xmod.xint1.et2) v(xmod.xint1.et3) v(xmod.xint1.et4) v(xmod.xint1.et5) v(xmod.xint1.et6) v(xmod.xint1.et7) v(xmod.xint1.et8)
+ v(xmod.xint2.et1) v(xmod.xint2.et2) v(xmod.xint2.et3) v(xmod.xint2.et4)
+ v(xmod.xbias.ca) v(xmod.xbias.ea) v(xmod.xbias.rb) v(xmod.xbias.cb) v(xmod.xbias.eb) v(xmod.xbias.dc)
+ @q.xmod.xint1.xqt1.qnpn13g2[ic] @q.xmod.xint1.xqt2.qnpn13g2[ic] @q.xmod.xint1.xqt3.qnpn13g2[ic] @q.xmod.xint1.xqt4.qnpn13g2[ic]
+ @q.xmod.xint1.xqt5.qnpn13g2[ic] @q.xmod.xint1.xqt6.qnpn13g2[ic] @q.xmod.xint1.xqt7.qnpn13g2[ic] @q.xmod.xint1.xqt8.qnpn13g2[ic]
+ @q.xmod.xint2.xqt1.qnpn13g2[ic] @q.xmod.xint2.xqt2.qnpn13g2[ic] @q.xmod.xint2.xqt3.qnpn13g2[ic] @q.xmod.xint2.xqt4.qnpn13g2[ic]
tran 20n 55u 0 4n
let vdd_v = v(vdda)[length(v(vdda)) - 1]
print vdd_v

* TAIL CURRENTS, ABSENT, BIASED AND REMOVED
let tail1_ua = 1e6 * (@q.xmod.xint1.xqt1.qnpn13g2[ic] + @q.xmod.xint1.xqt2.qnpn13g2[ic] + @q.xmod.xint1.xqt3.qnpn13g2[ic] + @q.xmod.xint1.xqt4.qnpn13g2[ic] + @q.xmod.xint1.xqt5.qnpn13g2[ic] + @q.xmod.xint1.xqt6.qnpn13g2[ic] + @q.xmod.xint1.xqt7.qnpn13g2[ic] + @q.xmod.xint1.xqt8.qnpn13g2[ic])
let tail2_ua = 1e6 * (@q.xmod.xint2.xqt1.qnpn13g2[ic] + @q.xmod.xint2.xqt2.qnpn13g2[ic] + @q.xmod.xint2.xqt3.qnpn13g2[ic] + @q.xmod.xint2.xqt4.qnpn13g2[ic])
meas tran tail1_before_ua avg tail1_ua from=18u to=20u
meas tran tail2_before_ua avg tail2_ua from=18u to=20u
meas tran clamp_before_v avg v(xmod.clamp) from=18u to=20u
meas tran tail1_during_ua avg tail1_ua from=38u to=40u
meas tran tail2_during_ua avg tail2_ua from=38u to=40u
meas tran clamp_during_v avg v(xmod.clamp) from=38u to=40u
meas tran tail1_after_ua avg tail1_ua from=53u to=55u
meas tran tail2_after_ua avg tail2_ua from=53u to=55u
meas tran clamp_after_v avg v(xmod.clamp) from=53u to=55u

* LARGEST COLLECTOR-EMITTER VOLTAGE
let vce_pair1p_w = v(xmod.xint1.cp) - v(xmod.xint1.ep)
meas tran vce_pair1p_v max vce_pair1p_w
let vce_pair1n_w = v(xmod.xint1.cn) - v(xmod.xint1.en)
meas tran vce_pair1n_v max vce_pair1n_w
let vce_pair2p_w = v(xmod.xint2.cp) - v(xmod.xint2.ep)
meas tran vce_pair2p_v max vce_pair2p_w
let vce_pair2n_w = v(xmod.xint2.cn) - v(xmod.xint2.en)
meas tran vce_pair2n_v max vce_pair2n_w
let vce_tail1u1_w = v(xmod.xint1.tail) - v(xmod.xint1.et1)
meas tran vce_tail1u1_v max vce_tail1u1_w
let vce_tail1u2_w = v(xmod.xint1.tail) - v(xmod.xint1.et2)
meas tran vce_tail1u2_v max vce_tail1u2_w
let vce_tail1u3_w = v(xmod.xint1.tail) - v(xmod.xint1.et3)
meas tran vce_tail1u3_v max vce_tail1u3_w
let vce_tail1u4_w = v(xmod.xint1.tail) - v(xmod.xint1.et4)
meas tran vce_tail1u4_v max vce_tail1u4_w
let vce_tail1u5_w = v(xmod.xint1.tail) - v(xmod.xint1.et5)
meas tran vce_tail1u5_v max vce_tail1u5_w
let vce_tail1u6_w = v(xmod.xint1.tail) - v(xmod.xint1.et6)
meas tran vce_tail1u6_v max vce_tail1u6_w
let vce_tail1u7_w = v(xmod.xint1.tail) - v(xmod.xint1.et7)
meas tran vce_tail1u7_v max vce_tail1u7_w
let vce_tail1u8_w = v(xmod.xint1.tail) - v(xmod.xint1.et8)
meas tran vce_tail1u8_v max vce_tail1u8_w
let vce_tail2u1_w = v(xmod.xint2.tc) - v(xmod.xint2.et1)
meas tran vce_tail2u1_v max vce_tail2u1_w
let vce_tail2u2_w = v(xmod.xint2.tc) - v(xmod.xint2.et2)
meas tran vce_tail2u2_v max vce_tail2u2_w
let vce_tail2u3_w = v(xmod.xint2.tc) - v(xmod.xint2.et3)
meas tran vce_tail2u3_v max vce_tail2u3_w
let vce_tail2u4_w = v(xmod.xint2.tc) - v(xmod.xint2.et4)
meas tran vce_tail2u4_v max vce_tail2u4_w
meas tran vce_ref_v max v(ibias)
let vce_cell1_w = v(xmod.xbias.ca) - v(xmod.xbias.ea)
meas tran vce_cell1_v max vce_cell1_w
meas tran vce_ref2_v max v(xmod.xbias.rb)
let vce_cell2_w = v(xmod.xbias.cb) - v(xmod.xbias.eb)
meas tran vce_cell2_v max vce_cell2_w
meas tran vce_ref3_v max v(xmod.vtail)
meas tran vce_detect_v max v(xmod.xbias.dc)
compose vce_all values $&vce_pair1p_v $&vce_pair1n_v $&vce_pair2p_v $&vce_pair2n_v $&vce_tail1u1_v $&vce_tail1u2_v $&vce_tail1u3_v $&vce_tail1u4_v $&vce_tail1u5_v $&vce_tail1u6_v $&vce_tail1u7_v $&vce_tail1u8_v $&vce_tail2u1_v $&vce_tail2u2_v $&vce_tail2u3_v $&vce_tail2u4_v $&vce_ref_v $&vce_cell1_v $&vce_ref2_v $&vce_cell2_v $&vce_ref3_v $&vce_detect_v
let vce_max_v = vecmax(vce_all)

* A run that stops early must not pass on the part it covered
let end_us = 1e6 * time[length(time) - 1]
print end_us
if end_us < 54.99
  let vce_max_v = 1000
end
print vce_max_v
rusage totcpu
.endc
.end
