Quantizer trip points, hysteresis, decision delay, preamp lag and DAC edges for the model
.param cm=1.74 per=781.25n td=200n step=0.5m
.param ha=35.25m la=-35.25m
.param hb={ha+17*step} lb={la-17*step}

* SUPPLIES, BIAS AND THRESHOLD TAPS
VDDA vdda 0 {vdd}
IBIAS 0 ibias 10u
VREFP vrefp_s 0 2.0
VREFN vrefn_s 0 1.0
RRP vrefp_s vrefp 50
RRN vrefn_s vrefn 50
XBIAS ibias vcas vrefp vrefn thp thn vtail clamp vdda 0 sp_bias

* CLOCK, 1.28 MHz, 2 ns EDGES THROUGH 50 OHM
Vclk clk_s 0 PULSE(0 {vdd} {td-1n} 2n 2n {per/2-2n} {per})
Rclk clk_s clk 50

* INPUTS
* Edges 0 to 35 ramp each comparator's own input across its threshold, up by one
* step a clock and back down. From edge 36 both take the same input, 5 mV past a
* threshold, in the order ZERO UP ZERO DN ZERO UP DN UP ZERO. Each input moves
* half-way through a reset phase.
Vhi vdhi 0 PWL(0 {ha} {td} {ha} {td+17*per} {hb} {td+18*per} {hb} {td+35*per} {ha}
+ {td+35.75*per} {ha} {td+35.75*per+1n} 35m
+ {td+36.75*per} 35m {td+36.75*per+1n} 45m
+ {td+37.75*per} 45m {td+37.75*per+1n} 35m
+ {td+38.75*per} 35m {td+38.75*per+1n} -45m
+ {td+39.75*per} -45m {td+39.75*per+1n} -35m
+ {td+40.75*per} -35m {td+40.75*per+1n} 45m
+ {td+41.75*per} 45m {td+41.75*per+1n} -45m
+ {td+42.75*per} -45m {td+42.75*per+1n} 45m
+ {td+43.75*per} 45m {td+43.75*per+1n} -35m)
Vlo vdlo 0 PWL(0 {la} {td} {la} {td+17*per} {lb} {td+18*per} {lb} {td+35*per} {la}
+ {td+35.75*per} {la} {td+35.75*per+1n} 35m
+ {td+36.75*per} 35m {td+36.75*per+1n} 45m
+ {td+37.75*per} 45m {td+37.75*per+1n} 35m
+ {td+38.75*per} 35m {td+38.75*per+1n} -45m
+ {td+39.75*per} -45m {td+39.75*per+1n} -35m
+ {td+40.75*per} -35m {td+40.75*per+1n} 45m
+ {td+41.75*per} 45m {td+41.75*per+1n} -45m
+ {td+42.75*per} -45m {td+42.75*per+1n} 45m
+ {td+43.75*per} 45m {td+43.75*per+1n} -35m)

* y2' FROM ABOUT THE LEVEL SHIFT'S SOURCE RESISTANCE
Bhip hip_s 0 V = {cm} + v(vdhi)/2
Bhin hin_s 0 V = {cm} - v(vdhi)/2
Blop lop_s 0 V = {cm} + v(vdlo)/2
Blon lon_s 0 V = {cm} - v(vdlo)/2
Rhip hip_s hip 29k
Rhin hin_s hin 29k
Rlop lop_s lop 29k
Rlon lon_s lon 29k

* QUANTIZER
Xhi hip hin thp thn clk hi hib vdda 0 sp_comp
Xlo lop lon thn thp clk lo lob vdda 0 sp_comp
Xlogic hi lo up upb dn dnb zero zerob vdda 0 sp_qlogic
Cup up 0 50f
Cdn dn 0 50f

* DACS WITH Rd1 AND Rd2 AS IN sp_int1 AND sp_int2, SUMMING NODES HELD AT 1.5 V
Xdac1 fp1 fn1 vrefp vrefn up upb dn dnb zero zerob vdda 0 sp_dac
Xdac2 fp2 fn2 vrefp vrefn up upb dn dnb zero zerob vdda 0 sp_dac
XRd1p fp1 node 0 rppd w=1u l=384u b=0
XRd1n fn1 node 0 rppd w=1u l=384u b=0
XRd2p fp2 node 0 rppd w=0.5u l=2438u b=0
XRd2n fn2 node 0 rppd w=0.5u l=2438u b=0
Vnode node 0 1.5

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(clk) v(hi) v(lo) v(upb) v(dnb) v(zerob) v(fp1) v(fn1) v(xhi.pre_p) v(xhi.pre_n) v(vdhi)
tran 0.5n 35.36u 0 5n
let far = v(fp1) - v(fn1)
let preamp = v(xhi.pre_p) - v(xhi.pre_n)
wrdata quantizer.txt v(clk) v(hi) v(lo) v(upb) v(dnb) v(zerob) far preamp
.endc
.end
