int2 gain, leak, weights, output pole and pair transfer for the model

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
* XLSU is an unloaded copy of the shift, whose output is the drive's open-circuit
* voltage, so the weights count the shift's source resistance in Rin2.
VO1 o1cm 0 2.31
VO1P o1p o1cm dc 0 ac 0.66
VO1N o1n o1cm dc 0 ac -0.66
XLS1 o1p o1n y1p y1n 0 sp_lshift
XLSU o1p o1n yup yun 0 sp_lshift
VINCM incm 0 1.5
VBP bp incm dc 0 ac 0
VBN bn incm dc 0 ac 0

* CODE 7
VT0 t0 0 {vdd}
VT1 t1 0 {vdd}
VT2 t2 0 {vdd}
VT3 t3 0 0

* INTEGRATOR WITH ITS OWN LEVEL SHIFT, COMPARATOR INPUTS NOT LOADED
* The DAC far ends are joined at DC as in ZERO, and VDZ drives them apart for
* the DAC weight.
XINT y1p y1n bp bn dzp dzn y2p y2n xp xn outp outn t0 t1 t2 t3 vtail vcas clamp vdda 0 sp_int2
VDZ dzp dzn dc 0 ac 0
XLS outp outn y2p y2n 0 sp_lshift

* SAME INTEGRATOR WITH THE LEAK COMPENSATION OPEN, ON A SHIFT OF ITS OWN
XLS1O o1p o1n y1op y1on 0 sp_lshift
XOPEN y1op y1on incm incm dzo dzo ycp ycn xop xon outop outon t0 t1 t2 t3 vtail vcas clamp vdda 0 sp_int2
XLSO outop outon yop yon 0 sp_lshift
XLSC o1cm o1cm ycp ycn 0 sp_lshift

* PAIR SWEEP COPY
* x is forced about the common mode that the first copy settles at, and y' keeps
* its Rpos load.
* It has a bias block of its own. On the shared one, the operating point after
* VXCM moved found no Newton solution and fell back to a transient op, at which
* the extracted int1 read beta 0.61 in place of 0.85 (tt).
IBIASS 0 ibiass 10u
XBIASS ibiass vcass vrefp vrefn thps thns vtails clamps vdda 0 sp_bias
XSW ycp ycn incm incm dsw dsw ysp ysn xsp xsn osp osn t0 t1 t2 t3 vtails vcass clamps vdda 0 sp_int2
XLSS osp osn ysp ysn 0 sp_lshift
VXCM xcm 0 1.5
VXD xd 0 0
BXP xsp 0 V = v(xcm) + v(xd)/2
BXN xsn 0 V = v(xcm) - v(xd)/2

.control
set num_threads=1
op
let x_cm_v = (v(xp) + v(xn)) / 2
let y_cm_v = (v(y2p) + v(y2n)) / 2
print x_cm_v y_cm_v
alter vxcm dc = $&x_cm_v

* MAIN INPUT
ac dec 20 10 1g
let h = (v(y2p) - v(y2n)) / (v(y1p) - v(y1n))
let a = (v(y2p) - v(y2n)) / (v(xp) - v(xn))
let hopen = (v(yop) - v(yon)) / (v(y1op) - v(y1on))
let hmag = mag(h)
let hopenmag = mag(hopen)
let amag = mag(a)
meas ac gain_dc find hmag at=10
meas ac gain_open find hopenmag at=10
meas ac gain_a find amag at=1k
meas ac ugf_hz when vdb(h)=0
let anorm = amag / gain_a
meas ac pole_hz when anorm=0.70710678 fall=1
let beta = 1 - gain_open / gain_dc
let leak_hz = ugf_hz / gain_dc
print beta leak_hz

* WEIGHTS AT 1 kHz, EACH AGAINST y1' AT THE SHIFT'S OPEN-CIRCUIT OUTPUT
ac lin 1 1k 1k
let main = (v(y2p) - v(y2n)) / (v(yup) - v(yun))
alter @vo1p[acmag] = 0
alter @vo1n[acmag] = 0
alter @vbp[acmag] = 0.5
alter @vbn[acmag] = -0.5
ac lin 1 1k 1k
let input = (v(y2p) - v(y2n)) / (v(bp) - v(bn))
alter @vbp[acmag] = 0
alter @vbn[acmag] = 0
alter @vdz[acmag] = 1
ac lin 1 1k 1k
let dac = (v(y2p) - v(y2n)) / (v(dzp) - v(dzn))
let weight_input = real(ac3.input / ac2.main)
let weight_dac = real(ac4.dac / ac2.main)
let weight_input_imag = imag(ac3.input / ac2.main)
let weight_dac_imag = imag(ac4.dac / ac2.main)
print weight_input weight_dac weight_input_imag weight_dac_imag

* PAIR TRANSFER
dc VXD -0.4 0.4 2m
let ysweep = v(ysp) - v(ysn)
wrdata pair_sweep.txt ysweep
.endc
.end
