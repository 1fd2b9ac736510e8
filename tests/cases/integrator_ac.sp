Transconductance integrator with f_u of 60 kHz
Vin in 0 dc 0 ac 1
G1 0 out in 0 377u
C1 out 0 1n
R1 out 0 1meg
.control
set num_threads=1
ac dec 10 100 10meg
let hmag = mag(v(out))
wrdata integrator_ac.txt hmag
.endc
.end
