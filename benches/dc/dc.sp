dc bitstream mean at a quarter of full scale
.include spice/sp_modulator.spice

* SUPPLIES
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
IBIAS 0 ibias 10u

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

* CLOCK, 1.28 MHz, 2 ns EDGES THROUGH 50 OHM
* The flat parts carry extra vertices every 1 ns for 10 ns after the rising edge, and
* 1 and 2 ns after the falling edge. Each is a breakpoint that restarts the time step
* small, so the solver never strides into a comparator decision or reset.
VCLK clk_s 0 pwl(0 0 10n 0 12n {vdd}
+ 13n {vdd} 14n {vdd} 15n {vdd} 16n {vdd} 17n {vdd} 18n {vdd} 19n {vdd} 20n {vdd} 21n {vdd} 22n {vdd}
+ 400.625n {vdd} 402.625n 0 403.625n 0 404.625n 0 781.25n 0) r=0
RCLK clk_s clk 50

* CODE 7
VT0 t0 0 {vdd}
VT1 t1 0 {vdd}
VT2 t2 0 {vdd}
VT3 t3 0 0

* LOOP WITH 50 fF ON UP AND DN
XMOD inp inn vrefp vrefn ibias clk t0 t1 t2 t3 up dn vdda 0 sp_modulator
CUP up 0 50f
CDN dn 0 50f

* QUANTIZER START
* Both SR latches start in DN, so that the operating point does not pick their state.
.ic v(xmod.hi)=0 v(xmod.lo)=0

* KLU factors this matrix several times faster than the default solver at slow_cold.
* The 1 Tohm shunts give a DC path to the nodes that have none at the first Newton
* iteration (the DAC far ends), and gmin of 10 pS, against 1 pS, lets the operating
* point of the extracted first integrator converge at fast_hot.
.options method=gear klu rshunt=1e12 gmin=1e-11
.control
set num_threads=1
save v(vdda) v(up) v(dn) v(ibias) v(xmod.x1p) v(xmod.x1n) v(xmod.x2p) v(xmod.x2n) v(xmod.y1p) v(xmod.y1n) v(xmod.y2p) v(xmod.y2n)
+ v(xmod.xint1.cp) v(xmod.xint1.ep) v(xmod.xint1.cn) v(xmod.xint1.en) v(xmod.xint1.tail) v(xmod.xint1.et1)
+ v(xmod.xint2.cp) v(xmod.xint2.ep) v(xmod.xint2.cn) v(xmod.xint2.en) v(xmod.xint2.tail) v(xmod.xint2.tc) v(xmod.xint2.et1)
+ v(xmod.xbias.ca) v(xmod.xbias.ea) v(xmod.xbias.cb) v(xmod.xbias.eb) v(xmod.xbias.rb) v(xmod.vtail) v(xmod.xbias.dc)
tran 20n 450.011u
let vdd_v = v(vdda)[0]
print vdd_v
wrdata codes.txt v(up) v(dn)

* OPERATING POINT WHILE CONVERTING
meas tran x1_cm_v avg v(xmod.x1p) from=50u to=450u
meas tran x2_cm_v avg v(xmod.x2p) from=50u to=450u
meas tran y1_cm_v avg v(xmod.y1p) from=50u to=450u
meas tran y2_cm_v avg v(xmod.y2p) from=50u to=450u
let vce_pair1_w = v(xmod.xint1.cp) - v(xmod.xint1.ep)
meas tran vce_pair1_v avg vce_pair1_w from=50u to=450u
let vce_tail1_w = v(xmod.xint1.tail) - v(xmod.xint1.et1)
meas tran vce_tail1_v avg vce_tail1_w from=50u to=450u
let vce_pair2_w = v(xmod.xint2.cp) - v(xmod.xint2.ep)
meas tran vce_pair2_v avg vce_pair2_w from=50u to=450u
let vce_tail2_w = v(xmod.xint2.tc) - v(xmod.xint2.et1)
meas tran vce_tail2_v avg vce_tail2_w from=50u to=450u
meas tran vce_ref_v avg v(ibias) from=50u to=450u
let vce_cella_w = v(xmod.xbias.ca) - v(xmod.xbias.ea)
meas tran vce_cella_v avg vce_cella_w from=50u to=450u
let vce_cellb_w = v(xmod.xbias.cb) - v(xmod.xbias.eb)
meas tran vce_cellb_v avg vce_cellb_w from=50u to=450u
meas tran vce_refb_v avg v(xmod.xbias.rb) from=50u to=450u
meas tran vce_reft_v avg v(xmod.vtail) from=50u to=450u
meas tran vce_detect_v avg v(xmod.xbias.dc) from=50u to=450u
let y1d = v(xmod.y1p) - v(xmod.y1n)
let y2d = v(xmod.y2p) - v(xmod.y2n)
wrdata integrators.txt y1d y2d
meas tran y1_peak_v max y1d from=50u to=450u
meas tran y2_peak_v max y2d from=50u to=450u
rusage totcpu
.endc
.end
