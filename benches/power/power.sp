supply power while converting at a quarter of full scale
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
VCLK clk_s 0 pulse(0 {vdd} 10n 2n 2n 388.625n 781.25n)
RCLK clk_s clk 50

* CODE 7, TRIM REPLICA OFF
VT0 t0 0 {vdd}
VT1 t1 0 {vdd}
VT2 t2 0 {vdd}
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
save v(vdda) v(vddd) i(VDDA) i(VDDD) i(VREFP) i(VREFN) v(ibias)

* 64 CLOCKS TO SETTLE, 64 CLOCKS AVERAGED
tran 20n 100.011u 0 3n
meas tran idda avg i(VDDA) from=50.011u to=100.011u
meas tran iddd avg i(VDDD) from=50.011u to=100.011u
meas tran irefp avg i(VREFP) from=50.011u to=100.011u
meas tran irefn avg i(VREFN) from=50.011u to=100.011u

* IBIAS is counted as drawn from VDDA, and both references by magnitude
let vdda_mw = -idda * v(vdda)[0] * 1e3
let vddd_mw = -iddd * v(vddd)[0] * 1e3
let ibias_mw = 10e-6 * v(vdda)[0] * 1e3
let vref_mw = (abs(irefp) * 2.0 + abs(irefn) * 1.0) * 1e3
let total_mw = vdda_mw + vddd_mw + ibias_mw + vref_mw
print vdda_mw vddd_mw ibias_mw vref_mw total_mw
rusage totcpu
.endc
.end
