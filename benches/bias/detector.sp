bias detector operating point and trip current
VDDA vdda 0 {vdd}
IBIAS 0 ibias 10u
VREFP vrefp 0 2.0
VREFN vrefn 0 1.0
XBIAS ibias vcas vrefp vrefn thp thn vtail clamp vdda 0 sp_bias
RTAIL vtail 0 1e9

.control
set num_threads=1

* XQD WHILE BIASED
op
let xqd_vce_v = v(xbias.dc)
let xqd_beta = @q.xbias.xqd.qnpn13g2[ic] / @q.xbias.xqd.qnpn13g2[ib]
let xqd_ic_ua = 1e6 * @q.xbias.xqd.qnpn13g2[ic]
print xqd_vce_v xqd_beta xqd_ic_ua

* TRIP, CLAMP FALLING AS IBIAS RISES
dc IBIAS 0 4u 0.025u
meas dc trip_ua when v(clamp)=1.5 fall=1
let trip_ua = 1e6 * trip_ua
print trip_ua
.endc
.end
