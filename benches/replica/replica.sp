Replica trip time, supply current and both swap states
* SOURCES
.param swap_level=0
Vdda vdda 0 {vdd}
Vrefp refp_src 0 2.0
Rrefp refp_src vrefp 50
Vrefn refn_src 0 1.0
Rrefn refn_src vrefn 50
Ven en_src 0 pulse(0 {vdd} 1u 2n 2n 100u 200u)
Ren en_src en 50
Vstart start_src 0 pulse(0 {vdd} 3u 2n 2n 100u 200u)
Rstart start_src start 50
Vswap swap_src 0 {swap_level*vdd}
Rswap swap_src swap 50

* REPLICA AND TIMER INPUT LOAD
Xreplica en start swap trip vrefp vrefn vdda 0 sp_replica
Ctrip trip 0 20f

.control
set num_threads=1
option method=gear reltol=1e-4
save v(trip) v(start) v(xreplica.ramp) v(xreplica.thresh) i(vdda) i(vrefp) i(vrefn)

* SWAP LOW
tran 2n 16u 0 5n
meas tran idd_off avg i(vdda) from=0.2u to=0.9u
meas tran irefp_off avg i(vrefp) from=0.2u to=0.9u
meas tran irefn_off avg i(vrefn) from=0.2u to=0.9u
meas tran idd_on avg i(vdda) from=2u to=2.9u
meas tran trip_max_before max v(trip) from=0 to=2.99u
meas tran t_start when v(start)=1.5 rise=1
meas tran t_trip when v(trip)=1.5 rise=1
meas tran ramp_at_trip find v(xreplica.ramp) at=t_trip
meas tran thresh_at_trip find v(xreplica.thresh) at=t_trip
let trip_low_us = (t_trip - t_start) * 1e6
let overdrive_low_mv = (ramp_at_trip - thresh_at_trip) * 1e3
let idd_off_na = -idd_off * 1e9
let iref_off_na = (abs(irefp_off) + abs(irefn_off)) * 1e9
let idd_on_ua = -idd_on * 1e6
let glitch_v = trip_max_before
print trip_low_us overdrive_low_mv idd_off_na iref_off_na idd_on_ua glitch_v

* SWAP HIGH
alterparam swap_level=1
reset
tran 2n 16u 0 5n
meas tran t_start when v(start)=1.5 rise=1
meas tran t_trip when v(trip)=1.5 rise=1
meas tran ramp_at_trip find v(xreplica.ramp) at=t_trip
meas tran thresh_at_trip find v(xreplica.thresh) at=t_trip
let trip_high_us = (t_trip - t_start) * 1e6
let overdrive_high_mv = (ramp_at_trip - thresh_at_trip) * 1e3
print trip_high_us overdrive_high_mv
.endc
.end
