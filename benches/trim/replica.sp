Trim replica count, swap @SWAP@
.include @HEADER@
.include @NETLIST@

* SOURCES
Vdda vdda 0 {vdd}
Vrefp refp_src 0 2.0
Rrefp refp_src vrefp 50
Vrefn refn_src 0 1.0
Rrefn refn_src vrefn 50
Ven en_src 0 pulse(0 {vdd} 1u 2n 2n 100u 200u)
Ren en_src en 50
Vstart start_src 0 pulse(0 {vdd} 3u 2n 2n 100u 200u)
Rstart start_src start 50
Vswap swap_src 0 {@SWAP@*vdd}
Rswap swap_src swap 50

* REPLICA AND TIMER INPUT LOAD
Xreplica en start swap trip vrefp vrefn vdda 0 sp_replica
Ctrip trip 0 20f

.control
set num_threads=1
option temp=27
option method=gear reltol=1e-4
save v(trip) v(start)

* Stops past 1023 counts after start, so a replica that never trips reads as saturated
tran 2n 15.8u 0 5n
meas tran t_start when v(start)=1.5 rise=1
meas tran t_trip when v(trip)=1.5 rise=1 td=2u
let start_s = t_start
let trip_s = t_trip - t_start
print start_s
print trip_s
.endc
.end
