DAC switch resistance, Rd1 and reference for the model
.csparam half={vdd/2}

* SUPPLY
Vdda vdda 0 {vdd}

* DECODE INPUTS, UP FIRST
Vhi hi_s 0 {vdd}
Vlo lo_s 0 {vdd}
Rhi hi_s hi 1k
Rlo lo_s lo 1k
Xlogic hi lo up upb dn dnb zero zerob vdda 0 sp_qlogic
Cup up 0 50f
Cdn dn 0 50f

* REFERENCE THROUGH 50 OHM
VREFP vrefp_s 0 2.0
VREFN vrefn_s 0 1.0
RRP vrefp_s vrefp 50
RRN vrefn_s vrefn 50

* DACS WITH Rd1 AND Rd2 AS IN sp_int1 AND sp_int2, SUMMING NODES HELD AT 1.5 V
* Vsense carries the current of one Rd1. The test currents, off at first, load
* the far ends of the first DAC to read each switch path.
Xdac1 fp1 fn1 vrefp vrefn up upb dn dnb zero zerob vdda 0 sp_dac
Xdac2 fp2 fn2 vrefp vrefn up upb dn dnb zero zerob vdda 0 sp_dac
XRd1p fp1 sense 0 rppd w=1u l=384u b=0
Vsense sense node 0
XRd1n fn1 node 0 rppd w=1u l=384u b=0
XRd2p fp2 node 0 rppd w=0.5u l=2438u b=0
XRd2n fn2 node 0 rppd w=0.5u l=2438u b=0
Vnode node 0 1.5
Itest_p fp1 0 0
Itest_n fn1 0 0

.control
set num_threads=1
let test = 100u

* REFERENCE AND Rd1 IN UP
op
let vref_v = v(vrefp) - v(vrefn)
let r_d1_ohm = (v(fp1) - v(sense)) / i(vsense)
print vref_v r_d1_ohm

* SWITCH PATHS IN UP, EACH AT ITS OWN REFERENCE
alter itest_p dc = 100u
alter itest_n dc = 100u
op
let ron_up_p_ohm = (v(vrefn) - v(fp1)) / test
let ron_up_n_ohm = (v(vrefp) - v(fn1)) / test
let up_decoded = (v(up) gt half) * (v(dn) lt half) * (v(zero) lt half)
print ron_up_p_ohm ron_up_n_ohm up_decoded

* SWITCH PATHS IN DN
alter vhi dc = 0
alter vlo dc = 0
op
let ron_dn_p_ohm = (v(vrefp) - v(fp1)) / test
let ron_dn_n_ohm = (v(vrefn) - v(fn1)) / test
let dn_decoded = (v(dn) gt half) * (v(up) lt half) * (v(zero) lt half)
print ron_dn_p_ohm ron_dn_n_ohm dn_decoded
.endc
.end
