int1 gain, leak, weights, output pole and pair transfer for the model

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

* INTEGRATOR WITH ITS OWN LEVEL SHIFT, LOADED BY Rin2
* The DAC far ends are joined at DC as in ZERO, and VDZ drives them apart for
* the DAC weight. The resonator input sits at y2' level, and VRP and VRN drive
* it for the feedback weight.
XINT inp inn dzp dzn y1p y1n yrp yrn xp xn outp outn t0 t1 t2 t3 vtail vcas clamp vdda 0 sp_int1
VDZ dzp dzn dc 0 ac 0
XLS outp outn y1p y1n 0 sp_lshift
XRL2P y1p x2cm 0 rppd w=0.5u l=960u b=0
XRL2N y1n x2cm 0 rppd w=0.5u l=960u b=0
VX2CM x2cm 0 1.7
VOUTR outr 0 2.31
VRP outrp outr dc 0 ac 0
VRN outrn outr dc 0 ac 0
XLSR outrp outrn yrp yrn 0 sp_lshift

* SAME INTEGRATOR WITH THE LEAK COMPENSATION OPEN
XOPEN inp inn dzo dzo ycp ycn yrp yrn xop xon outop outon t0 t1 t2 t3 vtail vcas clamp vdda 0 sp_int1
XLSO outop outon yop yon 0 sp_lshift
XLSC outr outr ycp ycn 0 sp_lshift

* PAIR SWEEP COPY
* x is forced about the common mode that the first copy settles at, and y' keeps
* its Rpos and Rin2 loads.
* It has a bias block of its own. On the shared one, the operating point after
* VXCM moved found no Newton solution and fell back to a transient op, at which
* the extracted int1 read beta 0.61 in place of 0.85 (tt).
IBIASS 0 ibiass 10u
XBIASS ibiass vcass vrefp vrefn thps thns vtails clamps vdda 0 sp_bias
XSW incm incm dsw dsw ysp ysn ycp ycn xsp xsn osp osn t0 t1 t2 t3 vtails vcass clamps vdda 0 sp_int1
XLSS osp osn ysp ysn 0 sp_lshift
XRS2P ysp x2cm 0 rppd w=0.5u l=960u b=0
XRS2N ysn x2cm 0 rppd w=0.5u l=960u b=0
VXCM xcm 0 1.5
VXD xd 0 0
BXP xsp 0 V = v(xcm) + v(xd)/2
BXN xsn 0 V = v(xcm) - v(xd)/2

* 10 pS on every junction, as in the loop decks, and 500 Newton iterations before gmin
* stepping. With either alone the operating point after VXCM moves to x1's common mode
* failed gmin and source stepping at fast_hot or at slow_cold.
.options gmin=1e-11 itl1=500

.control
set num_threads=1
op
let x_cm_v = (v(xp) + v(xn)) / 2
let y_cm_v = (v(y1p) + v(y1n)) / 2
print x_cm_v y_cm_v
alter vxcm dc = $&x_cm_v

* MAIN INPUT
ac dec 20 10 1g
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
let anorm = amag / gain_a
meas ac pole_hz when anorm=0.70710678 fall=1
let beta = 1 - gain_open / gain_dc
let leak_hz = ugf_hz / gain_dc
print beta leak_hz

* WEIGHTS AT 1 kHz, EACH AGAINST THE MAIN INPUT
* Every input is driven without source resistance here, so that each weight is a
* ratio of the resistors alone. The 500 ohm source is a parameter of its own.
alter rsp = 1m
alter rsn = 1m
ac lin 1 1k 1k
let main = (v(y1p) - v(y1n)) / (v(inp) - v(inn))
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vdz[acmag] = 1
ac lin 1 1k 1k
let dac = (v(y1p) - v(y1n)) / (v(dzp) - v(dzn))
alter @vdz[acmag] = 0
alter @vrp[acmag] = 0.5
alter @vrn[acmag] = -0.5
ac lin 1 1k 1k
let feedback = (v(y1p) - v(y1n)) / (v(yrp) - v(yrn))
let weight_dac = real(ac3.dac / ac2.main)
let weight_feedback = real(ac4.feedback / ac2.main)
let weight_dac_imag = imag(ac3.dac / ac2.main)
let weight_feedback_imag = imag(ac4.feedback / ac2.main)
print weight_dac weight_feedback weight_dac_imag weight_feedback_imag

* PAIR TRANSFER
dc VXD -0.4 0.4 2m
let ysweep = v(ysp) - v(ysn)
wrdata pair_sweep.txt ysweep
.endc
.end
