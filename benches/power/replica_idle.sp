disabled trim replica, load on the reference and supply pins
* SOURCES
Vdda vdda 0 {vdd}
Vrefp vrefp 0 2.0
Vrefn vrefn 0 dc 1.0 ac 1
Ven en 0 pwl(0 0 20u 0 20.002u {vdd})
Vstart start 0 0
Vswap swap 0 0
Xreplica en start swap trip vrefp vrefn vdda 0 sp_replica
Ctrip trip 0 20f
.options method=gear rshunt=1e12
.control
set num_threads=1
op
let irefn_op = -i(Vrefn)
let irefp_op = -i(Vrefp)
let idda_op = -i(Vdda)
let ramp_op = v(xreplica.ramp)
let stack_op = v(xreplica.stack_discharge)
print irefn_op irefp_op idda_op ramp_op stack_op
ac lin 1 1.28meg 1.28meg
let crefn_pf = abs(imag(i(Vrefn)))/(2*pi*1.28e6)*1e12
print crefn_pf
tran 1n 24u 0 5n
meas tran irefn_idle avg i(Vrefn) from=10u to=20u
meas tran irefn_peak min i(Vrefn) from=20u to=24u
meas tran irefn_peak_in max i(Vrefn) from=20u to=24u
meas tran ramp_idle avg v(xreplica.ramp) from=10u to=20u
meas tran ramp_at_2us find v(xreplica.ramp) at=22u
meas tran ramp_max max v(xreplica.ramp) from=0 to=24u
meas tran ramp_min min v(xreplica.ramp) from=0 to=24u
.endc
.end
