Down-shifter delay, levels and static current, two channels

* SUPPLIES
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* INPUTS AT VDDA, 0.5 ns EDGES THROUGH 50 OHM
* The trip channel switches 10 ns after the start channel, so that the edges never overlap.
VSTART start_s 0 pulse(0 {vdd} 20n 0.5n 0.5n 100n 200n)
RSTART start_s start 50
VTRIP trip_s 0 pulse(0 {vdd} 30n 0.5n 0.5n 100n 200n)
RTRIP trip_s trip 50

* SHIFTERS WITH AN ESTIMATED TIMER INPUT ON EACH
XSTART start start_d vddd 0 sp_lshift_down
XTRIP trip trip_d vddd 0 sp_lshift_down
CSTART start_d 0 5f
CTRIP trip_d 0 5f

.options method=gear
.control
set num_threads=1
save v(vdda) v(vddd) v(start) v(trip) v(start_d) v(trip_d) i(VDDD) i(VSTART) i(VTRIP)
tran 20p 400n

* DELAY, 50 % IN TO 50 % OUT
let vdda_v = v(vdda)[0]
let vddd_v = v(vddd)[0]
let in_half = vdda_v/2
let out_half = vddd_v/2
let out_lo = vddd_v*0.1
let out_hi = vddd_v*0.9
meas tran start_rise_in when v(start)=in_half rise=1
meas tran start_rise_out when v(start_d)=out_half rise=1
meas tran start_fall_in when v(start)=in_half fall=1
meas tran start_fall_out when v(start_d)=out_half fall=1
meas tran trip_rise_in when v(trip)=in_half rise=1
meas tran trip_rise_out when v(trip_d)=out_half rise=1
meas tran trip_fall_in when v(trip)=in_half fall=1
meas tran trip_fall_out when v(trip_d)=out_half fall=1
let start_rise_ps = (start_rise_out - start_rise_in)*1e12
let start_fall_ps = (start_fall_out - start_fall_in)*1e12
let trip_rise_ps = (trip_rise_out - trip_rise_in)*1e12
let trip_fall_ps = (trip_fall_out - trip_fall_in)*1e12
print start_rise_ps start_fall_ps trip_rise_ps trip_fall_ps

* OUTPUT EDGES, 10 TO 90 %
meas tran rise_10 when v(start_d)=out_lo rise=1
meas tran rise_90 when v(start_d)=out_hi rise=1
meas tran fall_90 when v(start_d)=out_hi fall=1
meas tran fall_10 when v(start_d)=out_lo fall=1
let out_rise_ps = (rise_90 - rise_10)*1e12
let out_fall_ps = (fall_10 - fall_90)*1e12
print out_rise_ps out_fall_ps

* OUTPUT LEVELS IN BOTH STATES
meas tran start_high_v min v(start_d) from=80n to=120n
meas tran start_low_v max v(start_d) from=180n to=215n
meas tran trip_high_v min v(trip_d) from=80n to=130n
meas tran trip_low_v max v(trip_d) from=190n to=225n
let high_drop_mv = (vddd_v - min(vecmin(start_high_v), vecmin(trip_high_v)))*1e3
let low_rise_mv = max(vecmax(start_low_v), vecmax(trip_low_v))*1e3
print high_drop_mv low_rise_mv

* STATIC CURRENT OF BOTH CHANNELS, INPUTS HIGH THEN LOW
meas tran iddd_high avg i(VDDD) from=80n to=120n
meas tran iddd_low avg i(VDDD) from=180n to=215n
let static_high_na = -iddd_high*1e9
let static_low_na = -iddd_low*1e9
print static_high_na static_low_na

* INPUT LOAD, CHARGE DRAWN ON ONE RISING EDGE
meas tran start_charge integ i(VSTART) from=19n to=60n
let input_ff = -start_charge/vdda_v*1e15
print input_ff
rusage totcpu
.endc
.end
