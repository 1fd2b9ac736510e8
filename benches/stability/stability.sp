leak-compensation loop gain and leak pole of both integrators

* SUPPLIES AND BIAS
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
IBIAS 0 ibias 10u
VREFP vrefp_s 0 2.0
VREFN vrefn_s 0 1.0
RRP vrefp_s vrefp 50
RRN vrefn_s vrefn 50
XBIAS ibias vcas vrefp vrefn thp thn vtail clamp vdda 0 sp_bias

* CODE 7
VT0 t0 0 {vdd}
VT1 t1 0 {vdd}
VT2 t2 0 {vdd}
VT3 t3 0 0

* LOOP BREAK
* Each Rpos loop is broken at the level-shift output by a 0 V source and a current
* source, and the voltage and current returns are combined (Middlebrook's double
* injection), so the level shift keeps its Rpos load and x keeps its source. An
* open copy of the integrator would draw its own mismatch and leave its level
* shift unloaded, which reads beta about 0.02 low.

* FIRST INTEGRATOR INPUT, 1.5 V COMMON MODE THROUGH 500 OHM
VINCM incm 0 1.5
VINP inp_s incm dc 0 ac 0.5
VINN inn_s incm dc 0 ac -0.5
RSP inp_s inp 500
RSN inn_s inn 500

* FIRST INTEGRATOR, DAC IN ZERO, LOADED BY Rin2, RESONATOR INPUT AT y2' LEVEL
XINT1 inp inn dz1 dz1 fb1p fb1n yrp yrn x1p x1n o1p o1n t0 t1 t2 t3 vtail vcas clamp vdda 0 sp_int1
XLS1 o1p o1n y1p y1n 0 sp_lshift
VJ1P fb1p y1p dc 0 ac 0
VJ1N fb1n y1n dc 0 ac 0
IJ1P 0 fb1p dc 0 ac 0
IJ1N 0 fb1n dc 0 ac 0
XRL2P y1p x2cm 0 rppd w=0.5u l=960u b=0
XRL2N y1n x2cm 0 rppd w=0.5u l=960u b=0
VX2CM x2cm 0 1.7
VOUTR outr 0 2.31
XLSR outr outr yrp yrn 0 sp_lshift

* SECOND INTEGRATOR INPUT, y1' THROUGH A LEVEL SHIFT
VO1 o1cm 0 2.31
VO1P d1p o1cm dc 0 ac 0.5
VO1N d1n o1cm dc 0 ac -0.5
XLSD d1p d1n w1p w1n 0 sp_lshift

* SECOND INTEGRATOR, DAC IN ZERO
* The comparators load y2' with gates only, which move neither beta nor the leak
* pole, so they are left out.
XINT2 w1p w1n incm incm dz2 dz2 fb2p fb2n x2p x2n o2p o2n t0 t1 t2 t3 vtail vcas clamp vdda 0 sp_int2
XLS2 o2p o2n y2p y2n 0 sp_lshift
VJ2P fb2p y2p dc 0 ac 0
VJ2N fb2n y2n dc 0 ac 0
IJ2P 0 fb2p dc 0 ac 0
IJ2N 0 fb2n dc 0 ac 0

.control
set num_threads=1

* CLOSED LOOP, LEAK POLE
ac dec 50 10 100k
let h1 = mag((v(y1p) - v(y1n)) / (v(inp) - v(inn)))
let h2 = mag((v(y2p) - v(y2n)) / (v(w1p) - v(w1n)))
let h1norm = h1 / h1[0]
let h2norm = h2 / h2[0]
meas ac leak1_hz when h1norm=0.70710678 fall=1
meas ac leak2_hz when h2norm=0.70710678 fall=1
let gain1_dc = h1[0]
let gain2_dc = h2[0]

* VOLTAGE INJECTION
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vo1p[acmag] = 0
alter @vo1n[acmag] = 0
alter @vj1p[acmag] = 0.5
alter @vj1n[acmag] = -0.5
alter @vj2p[acmag] = 0.5
alter @vj2n[acmag] = -0.5
ac lin 1 10 10
let return1_v = (v(y1p) - v(y1n)) / (v(fb1p) - v(fb1n))
let return2_v = (v(y2p) - v(y2n)) / (v(fb2p) - v(fb2n))

* CURRENT INJECTION
alter @vj1p[acmag] = 0
alter @vj1n[acmag] = 0
alter @vj2p[acmag] = 0
alter @vj2n[acmag] = 0
alter @ij1p[acmag] = 0.5
alter @ij1n[acmag] = -0.5
alter @ij2p[acmag] = 0.5
alter @ij2n[acmag] = -0.5
ac lin 1 10 10
* The Rpos side carries the level-shift current plus the 1 A injected.
let drive1 = -(i(vj1p) - i(vj1n))
let drive2 = -(i(vj2p) - i(vj2n))
let return1_i = drive1 / (drive1 + 1)
let return2_i = drive2 / (drive2 + 1)

* LOOP GAIN
* Middlebrook's double injection, with the voltage and current returns Rv and Ri
* taken with their own sign because the loop is positive: beta = (Rv Ri - 1)/(Rv + Ri - 2).
let loop1 = (ac2.return1_v * return1_i - 1) / (ac2.return1_v + return1_i - 2)
let loop2 = (ac2.return2_v * return2_i - 1) / (ac2.return2_v + return2_i - 2)
let beta1 = real(loop1)
let beta2 = real(loop2)
let beta_max = max(beta1, beta2)
let beta_min = min(beta1, beta2)
let leak_mean_hz = (ac1.leak1_hz + ac1.leak2_hz) / 2
let gain1_dc = ac1.gain1_dc
let gain2_dc = ac1.gain2_dc
print gain1_dc gain2_dc leak_mean_hz
print beta1 beta2 beta_max beta_min
.endc
.end
