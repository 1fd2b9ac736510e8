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
@ANALYSIS@
.endc
.end
