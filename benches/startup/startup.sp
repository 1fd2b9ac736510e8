bias start-up with VDDA and IBIAS ramping together
.include spice/sp_modulator.spice

* SUPPLIES
VDDA vdda 0 pwl(0 0 10u {vdd})
VDDD vddd 0 {vddd}
IBIAS 0 ibias pwl(0 0 10u 10u)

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
VCLK clk_s 0 pulse(0 {vdd} 10.01u 2n 2n 388.625n 781.25n)
RCLK clk_s clk 50

* CODE 7, TRIM REPLICA OFF
VT0 t0 0 pwl(0 0 10u {vdd})
VT1 t1 0 pwl(0 0 10u {vdd})
VT2 t2 0 pwl(0 0 10u {vdd})
VT3 t3 0 0
VTEN ten 0 0

* MODULATOR WITH 50 fF ON UP AND DN
XMOD inp inn vrefp vrefn ibias clk t0 t1 t2 t3 up dn ten ten ten trip vdda 0 vddd 0 sp_modulator
CUP up 0 50f
CDN dn 0 50f

* Tight tolerance and a 3 ns step limit carry Newton through each comparator decision
.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vdda) v(xmod.xint1.et1) v(xmod.xint2.et1)
tran 20n 60u 0 3n
let vdd_v = v(vdda)[length(v(vdda)) - 1]
print vdd_v
wrdata tails.txt v(xmod.xint1.et1) v(xmod.xint2.et1)
rusage totcpu
.endc
.end
