bias start-up with VDDA and IBIAS ramping together, then 104 clocks at +0.25 FS
.include spice/sp_modulator.spice

* SUPPLIES
* Both ramps carry a vertex every 0.5 us. Each is a breakpoint, where the time step and
* the integration order start again. Without them the run stopped at tt during the ramp,
* after a tail unit's thermal node went to NaN, and a 20 ns step limit did not help.
VDDA vdda 0 pwl(0 0
+ 0.5u {0.05*vdd} 1u {0.10*vdd} 1.5u {0.15*vdd} 2u {0.20*vdd} 2.5u {0.25*vdd}
+ 3u {0.30*vdd} 3.5u {0.35*vdd} 4u {0.40*vdd} 4.5u {0.45*vdd} 5u {0.50*vdd}
+ 5.5u {0.55*vdd} 6u {0.60*vdd} 6.5u {0.65*vdd} 7u {0.70*vdd} 7.5u {0.75*vdd}
+ 8u {0.80*vdd} 8.5u {0.85*vdd} 9u {0.90*vdd} 9.5u {0.95*vdd} 10u {vdd})
IBIAS 0 ibias pwl(0 0
+ 0.5u 0.5u 1u 1u 1.5u 1.5u 2u 2u 2.5u 2.5u
+ 3u 3u 3.5u 3.5u 4u 4u 4.5u 4.5u 5u 5u
+ 5.5u 5.5u 6u 6u 6.5u 6.5u 7u 7u 7.5u 7.5u
+ 8u 8u 8.5u 8.5u 9u 9u 9.5u 9.5u 10u 10u)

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

* QUANTIZER START
* No .ic on the SR latches, unlike the dc deck. The operating point is taken with VDDA
* at 0 V, where both latches sit at 0 V whatever the solver does, and the first decision
* at 10 us overwrites the state that the ramp leaves.

* Solver settings of the dc deck
.options method=gear klu rshunt=1e12 gmin=1e-11
.control
set num_threads=1
save v(vdda) v(up) v(dn) v(xmod.xint1.et1) v(xmod.xint2.et1)
tran 20n 91.261u
let vdd_v = v(vdda)[length(v(vdda)) - 1]
print vdd_v
wrdata tails.txt v(xmod.xint1.et1) v(xmod.xint2.et1)
wrdata codes.txt v(up) v(dn)
rusage totcpu
.endc
.end
