Trim margin, replica and first integrator in one mismatch draw
.include @HEADER@
.include @NETLIST@

* REPLICA SOURCES
Vrep_en en_src 0 pulse(0 {vdd} 1u 2n 2n 100u 200u)
Rrep_en en_src en 50
Vrep_start start_src 0 pulse(0 {vdd} 3u 2n 2n 100u 200u)
Rrep_start start_src start 50
Vrep_swap swap_src 0 0
Rrep_swap swap_src swap 50

* REPLICA ON THE FIXTURE'S REFERENCES
Xreplica en start swap trip vrefp vrefn vdda 0 sp_replica
Ctrip trip 0 20f

@FIXTURE@

.control
set num_threads=1
option temp=27
option method=gear reltol=1e-4
save v(trip) v(start)

* REPLICA, SWAP LOW AND HIGH
tran 2n 13.5u 0 20n
meas tran start_low when v(start)=1.5 rise=1
meas tran trip_low when v(trip)=1.5 rise=1 td=2u
let trip_low_s = trip_low - start_low
print trip_low_s
alter vrep_swap dc = @VDD@
tran 2n 13.5u 0 20n
meas tran start_high when v(start)=1.5 rise=1
meas tran trip_high when v(trip)=1.5 rise=1 td=2u
let trip_high_s = trip_high - start_high
print trip_high_s

* FIRST INTEGRATOR AT EVERY CODE
delete all
save v(y1p) v(y1n)
@CODES@
.endc
.end
