input offset of the first integrator before trim

* SUPPLIES AND BIAS
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
IBIAS 0 ibias 10u
VREFP vrefp_s 0 2.0
VREFN vrefn_s 0 1.0
RRP vrefp_s vrefp 50
RRN vrefn_s vrefn 50
XBIAS ibias vcas vrefp vrefn thp thn vtail clamp vdda 0 sp_bias

* DIFFERENTIAL INPUT FROM ONE SOURCE, 500 OHM A SIDE
VINCM incm 0 1.5
VIN inp_s incm dc 0
RSP inp_s inp 500
RSN incm inn 500

* CODE 7, DAC IN ZERO
VT0 t0 0 {vdd}
VT1 t1 0 {vdd}
VT2 t2 0 {vdd}
VT3 t3 0 0
VUP up 0 0
VDN dn 0 0
VZERO zero 0 {vdd}
VUPB upb 0 {vdd}
VDNB dnb 0 {vdd}
VZEROB zerob 0 0
XDAC d1p d1n vrefp vrefn up upb dn dnb zero zerob vdda 0 sp_dac

* INTEGRATOR, LEVEL SHIFT, SECOND-STAGE INPUT AS LOAD, RESONATOR INPUT AT y2' LEVEL
XINT inp inn d1p d1n y1p y1n yrp yrn xp xn outp outn t0 t1 t2 t3 vtail vcas clamp vdda 0 sp_int1
XLS outp outn y1p y1n 0 sp_lshift
XRL2P y1p x2cm 0 rppd w=0.5u l=960u b=0
XRL2N y1n x2cm 0 rppd w=0.5u l=960u b=0
VX2CM x2cm 0 1.7
VOUTR outr 0 2.31
XLSR outr outr yrp yrn 0 sp_lshift

.control
set num_threads=1

* TWO OPERATING POINTS, THEN THE INPUT THAT NULLS y1'
op
let out0 = v(y1p) - v(y1n)
let pair0 = v(xp) - v(xn)
alter VIN dc=2m
op
let out1 = v(y1p) - v(y1n)
let pair1 = v(xp) - v(xn)
let null_v = -2e-3 * op1.out0 / (out1 - op1.out0)
let input_mv = null_v * 1e3
let pair_offset_mv = (op1.pair0 + (pair1 - op1.pair0) * null_v / 2e-3) * 1e3
let gain_dc = (out1 - op1.out0) / 2e-3
print input_mv pair_offset_mv gain_dc
.endc
.end
