int2 gain, leak and unity-gain frequency

* SUPPLIES AND BIAS
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
IBIAS 0 ibias 10u
VREFP vrefp_s 0 2.0
VREFN vrefn_s 0 1.0
RRP vrefp_s vrefp 50
RRN vrefn_s vrefn 50
XBIAS ibias vcas vrefp vrefn thp thn vtail clamp vdda 0 sp_bias

* y1' DRIVE THROUGH A LEVEL SHIFT, MODULATOR INPUT AT ITS COMMON MODE
VO1 o1cm 0 2.31
VO1P o1p o1cm dc 0 ac 0.66
VO1N o1n o1cm dc 0 ac -0.66
XLS1 o1p o1n y1p y1n 0 sp_lshift
VINCM incm 0 1.5

* CODE 7
VT0 t0 0 {vdd}
VT1 t1 0 {vdd}
VT2 t2 0 {vdd}
VT3 t3 0 0

* INTEGRATOR WITH ITS OWN LEVEL SHIFT, DAC IN ZERO, COMPARATOR INPUTS NOT LOADED
XINT y1p y1n incm incm dz dz y2p y2n xp xn outp outn t0 t1 t2 t3 vtail vcas clamp vdda 0 sp_int2
XLS outp outn y2p y2n 0 sp_lshift

* SAME INTEGRATOR WITH THE LEAK COMPENSATION OPEN
XOPEN y1p y1n incm incm dzo dzo ycp ycn xop xon outop outon t0 t1 t2 t3 vtail vcas clamp vdda 0 sp_int2
XLSO outop outon yop yon 0 sp_lshift
XLSC o1cm o1cm ycp ycn 0 sp_lshift

.control
set num_threads=1
op
print v(xp) v(y2p) v(outp) v(xint.ep) v(xint.tail) v(xint.cp) v(xint.et1)
ac dec 20 10 10meg
let h = (v(y2p) - v(y2n)) / (v(y1p) - v(y1n))
let a = (v(y2p) - v(y2n)) / (v(xp) - v(xn))
let hopen = (v(yop) - v(yon)) / (v(y1p) - v(y1n))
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
