Trim replica count through the shifters and the timer logic, swap @SWAP@
.include @HEADER@
.include @NETLIST@

* SUPPLIES AND REFERENCE
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vrefp refp_src 0 2.0
Rrefp refp_src vrefp 50
Vrefn refn_src 0 1.0
Rrefn refn_src vrefn 50

* REPLICA CONTROL AT VDDA
Ven en_src 0 pulse(0 {vdd} 1u 2n 2n 100u 200u)
Ren en_src en 50
Vstart start_src 0 pulse(0 {vdd} 3u 2n 2n 100u 200u)
Rstart start_src start 50
Vswap swap_src 0 {@SWAP@*vdd}
Rswap swap_src swap 50

* TEST CLOCK AND RESET AT VDDD, 300 ps EDGES THROUGH 50 OHM
* TRST_N starts high and falls at 0.2 us. A reset held low from time zero gives the
* timer's asynchronous reset no edge in simulation and leaves its registers unknown.
Vtrst trst_src 0 pwl(0 {vddd} 0.2u {vddd} 0.2003u 0 0.5u 0 0.5003u {vddd})
Rtrst trst_src trst_n 50

* TCLK (81.92 MHz) starts 100 ns before START, since earlier edges would only cost
* time steps while the timer idles. START lands 2.3 ns after a rising edge.
Vtclk tclk_src 0 pulse(0 {vddd} 2.9u 0.3n 0.3n 5.8035n 12.207031n)
Rtclk tclk_src tclk 50

* REPLICA AND DOWN-SHIFTERS
Xreplica en start swap trip vrefp vrefn vdda 0 sp_replica
Xshift_start start start_d vddd 0 sp_lshift_down
Xshift_trip trip trip_d vddd 0 sp_lshift_down
Ctrip trip 0 10f                                ; wire to the shifter, estimate

* TIMER INPUTS
* Every bridge and the timer get 10 ps delays, since the XSPICE default is 1 ns.
Ain [tclk trst_n start_d trip_d] [tclk_l trst_l start_l trip_l] to_logic
.model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
Ctclk tclk 0 5f                                 ; timer clock pin and wire, estimate
Ctrst trst_n 0 5f
Cstart_d start_d 0 5f
Ctrip_d trip_d 0 5f

* TIMER
Atimer [tclk_l trst_l start_l trip_l] [c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done_l] timer
.model timer d_cosim simulation="ivlng" sim_args=["sp_trim_timer.vvp"] delay=10p

* COUNT AND DONE AT VDDD
Aout [c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done_l] [count9 count8 count7 count6 count5 count4 count3
+ count2 count1 count0 done] to_pins
.model to_pins dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=100p t_fall=100p

.control
set num_threads=1

* ngspice lowers trtol from 7 to 1 for the whole circuit once an XSPICE device is
* present. xtrtol keeps the default that the replica has always run with, which at tt
* moved the trip times by 10 ps, left the counts alone and took a third less CPU.
set xtrtol=7
option temp=27
option method=gear reltol=1e-4
save v(vddd) v(start) v(trip) v(done) v(count0) v(count1) v(count2) v(count3) v(count4)
+ v(count5) v(count6) v(count7) v(count8) v(count9)

* DONE ENDS THE RUN
* The run pauses where DONE crosses 0.5 V and resumes for 5 ns, so that the count bits
* that switch on DONE's clock edge have settled. A replica that never trips
* saturates the count at 1023, near 15.5 us.
stop when v(done) > 0.5
tran 2n 15.8u 0 5n
meas tran t_done when v(done)=0.5 rise=1
let t_read = t_done + 5n
delete all
stop when time > $&t_read
resume

* TRIP TIME AND COUNT
meas tran t_start when v(start)=1.5 rise=1
meas tran t_trip when v(trip)=1.5 rise=1 td=2u
let start_s = t_start
let trip_s = t_trip - t_start
let done_s = t_done - t_start
let vddd_v = v(vddd)[0]
print start_s
print trip_s
print done_s
print vddd_v
meas tran done_v find v(done) at=t_read
meas tran count_bit0_v find v(count0) at=t_read
meas tran count_bit1_v find v(count1) at=t_read
meas tran count_bit2_v find v(count2) at=t_read
meas tran count_bit3_v find v(count3) at=t_read
meas tran count_bit4_v find v(count4) at=t_read
meas tran count_bit5_v find v(count5) at=t_read
meas tran count_bit6_v find v(count6) at=t_read
meas tran count_bit7_v find v(count7) at=t_read
meas tran count_bit8_v find v(count8) at=t_read
meas tran count_bit9_v find v(count9) at=t_read
rusage totcpu
.endc
.end
