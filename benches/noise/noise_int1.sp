input-referred noise of the first integrator with its resistors

* BLOCKS AROUND THE DRAWN INTEGRATOR, AS SCHEMATICS
.include $ROOT/spice/sp_bias.spice
.include $ROOT/spice/sp_dac.spice
.include $ROOT/spice/sp_lshift.spice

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
VIN inp_s incm dc 0 ac 1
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
op
noise v(y1p,y1n) VIN dec 20 100 31.7k 1
setplot noise1
wrdata input_noise.txt inoise_spectrum
setplot noise2
* ngspice integrates over the whole sweep, to 31.7 kHz
let input_to_31k_uv = inoise_total * 1e6
print input_to_31k_uv
print all
.endc
.end
