int1 gain, leak and unity-gain frequency

* SUPPLIES AND BIAS
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
IBIAS 0 ibias 10u
VREFP vrefp_s 0 2.0
VREFN vrefn_s 0 1.0
RRP vrefp_s vrefp 50
RRN vrefn_s vrefn 50
XBIAS ibias vcas vrefp vrefn thp thn vtail clamp vdda 0 sp_bias

* INPUT, 1.5 V COMMON MODE THROUGH 500 OHM
VINCM incm 0 1.5
VINP inp_s incm dc 0 ac 0.5
VINN inn_s incm dc 0 ac -0.5
RSP inp_s inp 500
RSN inn_s inn 500

* CODE 7
VT0 t0 0 {vdd}
VT1 t1 0 {vdd}
VT2 t2 0 {vdd}
VT3 t3 0 0

* INTEGRATOR WITH ITS OWN LEVEL SHIFT, DAC IN ZERO, RESONATOR INPUT AT y2' LEVEL
XINT inp inn dz dz y1p y1n yrp yrn xp xn outp outn t0 t1 t2 t3 vtail vcas clamp vdda 0 sp_int1
XLS outp outn y1p y1n 0 sp_lshift
XLSR outr outr yrp yrn 0 sp_lshift
XRL2P y1p x2cm 0 rppd w=0.5u l=960u b=0
XRL2N y1n x2cm 0 rppd w=0.5u l=960u b=0
VX2CM x2cm 0 1.7
VOUTR outr 0 2.31

* SAME INTEGRATOR WITH THE LEAK COMPENSATION OPEN
XOPEN inp inn dzo dzo ycp ycn yrp yrn xop xon outop outon t0 t1 t2 t3 vtail vcas clamp vdda 0 sp_int1
XLSO outop outon yop yon 0 sp_lshift
XLSC outr outr ycp ycn 0 sp_lshift

.control
set num_threads=1
op
print v(xp) v(xn) v(y1p) v(y1n) v(outp) v(xint.ep) v(xint.tail) v(xint.cp) v(vcas) v(ibias) v(xint.et1)
ac dec 20 10 10meg
let h = (v(y1p) - v(y1n))
let a = (v(y1p) - v(y1n)) / (v(xp) - v(xn))
let hopen = (v(yop) - v(yon))
let hmag = mag(h)
let hopenmag = mag(hopen)
let amag = mag(a)
meas ac gain_dc find hmag at=10
meas ac gain_open find hopenmag at=10
meas ac gain_a find amag at=1k
meas ac ugf_hz when vdb(h)=0
let beta = 1 - gain_open / gain_dc
let leak_hz = ugf_hz / gain_dc
print beta leak_hz
.endc
.end
