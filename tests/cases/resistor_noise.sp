Input-referred noise of one 10 kohm resistor
Vin in 0 dc 0 ac 1
R1 in out 10k
.control
set num_threads=1
option temp=27
noise v(out) Vin dec 10 10 100k
setplot noise1
wrdata resistor_noise.txt inoise_spectrum
.endc
.end
