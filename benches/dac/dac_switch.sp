DAC switching, shoot-through between the references
.param cm=1.75 per=781.25n td=200n
.csparam high={vdd}

* SUPPLY AND CLOCK
Vdda vdda 0 {vdd}
Vclk clk_source 0 PULSE(0 {vdd} {td-1n} 2n 2n {per/2-2n} {per})
Rclk clk_source clk 50

* INPUT
* The comparators set the sequence ZERO, UP, ZERO, DN, ZERO, UP, DN, UP, ZERO.
Vstep vd 0 PWL(0 0
+ {td+0.75*per} 0m {td+0.75*per+1n} 60m
+ {td+1.75*per} 60m {td+1.75*per+1n} 0m
+ {td+2.75*per} 0m {td+2.75*per+1n} -60m
+ {td+3.75*per} -60m {td+3.75*per+1n} 0m
+ {td+4.75*per} 0m {td+4.75*per+1n} 60m
+ {td+5.75*per} 60m {td+5.75*per+1n} -60m
+ {td+6.75*per} -60m {td+6.75*per+1n} 60m
+ {td+7.75*per} 60m {td+7.75*per+1n} 0m)
Binp inp_source 0 V = {cm} + v(vd)/2
Binn inn_source 0 V = {cm} - v(vd)/2
Rinp inp_source inp 25k
Rinn inn_source inn 25k
Vtap_a tap_a_source 0 1.52
Vtap_b tap_b_source 0 1.48
Rtap_a tap_a_source tap_a 20k
Rtap_b tap_b_source tap_b 20k

* QUANTIZER
Xhi inp inn tap_a tap_b clk hi hi_b vdda 0 sp_comp
Xlo inp inn tap_b tap_a clk lo lo_b vdda 0 sp_comp
Xlogic hi lo up upb dn dnb zero zerob vdda 0 sp_qlogic
Cup up 0 50f
Cdn dn 0 50f

* DACS AND THEIR RESISTORS
Vrefp vrefp_source 0 2.0
Vrefn vrefn_source 0 1.0
Rrefp vrefp_source vrefp 50
Rrefn vrefn_source vrefn 50
Xdac1 fp1 fn1 vrefp vrefn up upb dn dnb zero zerob vdda 0 sp_dac
Xdac2 fp2 fn2 vrefp vrefn up upb dn dnb zero zerob vdda 0 sp_dac
XRd1p fp1 node 0 rppd w=1u l=384u b=0
XRd1n fn1 node 0 rppd w=1u l=384u b=0
XRd2p fp2 node 0 rppd w=0.5u l=2690u b=0
XRd2n fn2 node 0 rppd w=0.5u l=2690u b=0
Vnode node 0 1.5

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(fp1) v(fn1) i(Vrefp) i(Vrefn) v(up) v(upb) v(dn) v(dnb) v(zero) v(zerob)
tran 0.1n 7.3u 0 1n

* SHOOT-THROUGH
* A state counts as on while either of its gates is within 0.5 V of conducting, which is earlier than any switch threshold. Two states on at once join VREFP to VREFN.
let on_up = ((v(up) gt 0.5) + (v(upb) lt high - 0.5)) gt 0
let on_dn = ((v(dn) gt 0.5) + (v(dnb) lt high - 0.5)) gt 0
let on_zero = ((v(zero) gt 0.5) + (v(zerob) lt high - 0.5)) gt 0
let overlap = (on_up + on_dn + on_zero) gt 1

* REFERENCE CURRENT SPIKES
* Current that leaves VREFP and enters VREFN at the same time, which also counts the recharge of the far ends. The DAC resistors alone carry about 4 uA.
let out_p = -i(Vrefp)
let in_n = i(Vrefn)
let both = (out_p + in_n - abs(out_p - in_n))/2
let through = (both + abs(both))/2
let above = through gt 20u
let overlap_worst = 0
let time_worst = 0
let peak_worst = 0
meas tran overlap_1 integ overlap from=9.7925e-07 to=1.12925e-06
let overlap_worst = max(overlap_worst, overlap_1)
meas tran above_1 integ above from=9.7925e-07 to=1.12925e-06
meas tran peak_1 max through from=9.7925e-07 to=1.12925e-06
let time_worst = max(time_worst, above_1)
let peak_worst = max(peak_worst, peak_1)
meas tran overlap_2 integ overlap from=1.7605e-06 to=1.9105e-06
let overlap_worst = max(overlap_worst, overlap_2)
meas tran above_2 integ above from=1.7605e-06 to=1.9105e-06
meas tran peak_2 max through from=1.7605e-06 to=1.9105e-06
let time_worst = max(time_worst, above_2)
let peak_worst = max(peak_worst, peak_2)
meas tran overlap_3 integ overlap from=2.54175e-06 to=2.69175e-06
let overlap_worst = max(overlap_worst, overlap_3)
meas tran above_3 integ above from=2.54175e-06 to=2.69175e-06
meas tran peak_3 max through from=2.54175e-06 to=2.69175e-06
let time_worst = max(time_worst, above_3)
let peak_worst = max(peak_worst, peak_3)
meas tran overlap_4 integ overlap from=3.323e-06 to=3.473e-06
let overlap_worst = max(overlap_worst, overlap_4)
meas tran above_4 integ above from=3.323e-06 to=3.473e-06
meas tran peak_4 max through from=3.323e-06 to=3.473e-06
let time_worst = max(time_worst, above_4)
let peak_worst = max(peak_worst, peak_4)
meas tran overlap_5 integ overlap from=4.10425e-06 to=4.25425e-06
let overlap_worst = max(overlap_worst, overlap_5)
meas tran above_5 integ above from=4.10425e-06 to=4.25425e-06
meas tran peak_5 max through from=4.10425e-06 to=4.25425e-06
let time_worst = max(time_worst, above_5)
let peak_worst = max(peak_worst, peak_5)
meas tran overlap_6 integ overlap from=4.8855e-06 to=5.0355e-06
let overlap_worst = max(overlap_worst, overlap_6)
meas tran above_6 integ above from=4.8855e-06 to=5.0355e-06
meas tran peak_6 max through from=4.8855e-06 to=5.0355e-06
let time_worst = max(time_worst, above_6)
let peak_worst = max(peak_worst, peak_6)
meas tran overlap_7 integ overlap from=5.66675e-06 to=5.81675e-06
let overlap_worst = max(overlap_worst, overlap_7)
meas tran above_7 integ above from=5.66675e-06 to=5.81675e-06
meas tran peak_7 max through from=5.66675e-06 to=5.81675e-06
let time_worst = max(time_worst, above_7)
let peak_worst = max(peak_worst, peak_7)
meas tran overlap_8 integ overlap from=6.448e-06 to=6.598e-06
let overlap_worst = max(overlap_worst, overlap_8)
meas tran above_8 integ above from=6.448e-06 to=6.598e-06
meas tran peak_8 max through from=6.448e-06 to=6.598e-06
let time_worst = max(time_worst, above_8)
let peak_worst = max(peak_worst, peak_8)

* FINAL STATES
* Far end fp1 sits near VREFN in UP, near VREFP in DN and with fn1 in ZERO.
let p_1 = -1
meas tran p_1 find v(fp1) at=1.45e-06
meas tran n_1 find v(fn1) at=1.45e-06
if abs(p_1 - 1.0) > 0.05 or abs(n_1 - 2.0) > 0.05
  echo "ERROR: wrong DAC state after edge 1"
  quit 1
end
let p_2 = -1
meas tran p_2 find v(fp1) at=2.23125e-06
meas tran n_2 find v(fn1) at=2.23125e-06
if abs(p_2 - n_2) > 0.05 or p_2 < 1.2 or p_2 > 1.8
  echo "ERROR: wrong DAC state after edge 2"
  quit 1
end
let p_3 = -1
meas tran p_3 find v(fp1) at=3.0125e-06
meas tran n_3 find v(fn1) at=3.0125e-06
if abs(p_3 - 2.0) > 0.05 or abs(n_3 - 1.0) > 0.05
  echo "ERROR: wrong DAC state after edge 3"
  quit 1
end
let p_4 = -1
meas tran p_4 find v(fp1) at=3.79375e-06
meas tran n_4 find v(fn1) at=3.79375e-06
if abs(p_4 - n_4) > 0.05 or p_4 < 1.2 or p_4 > 1.8
  echo "ERROR: wrong DAC state after edge 4"
  quit 1
end
let p_5 = -1
meas tran p_5 find v(fp1) at=4.575e-06
meas tran n_5 find v(fn1) at=4.575e-06
if abs(p_5 - 1.0) > 0.05 or abs(n_5 - 2.0) > 0.05
  echo "ERROR: wrong DAC state after edge 5"
  quit 1
end
let p_6 = -1
meas tran p_6 find v(fp1) at=5.35625e-06
meas tran n_6 find v(fn1) at=5.35625e-06
if abs(p_6 - 2.0) > 0.05 or abs(n_6 - 1.0) > 0.05
  echo "ERROR: wrong DAC state after edge 6"
  quit 1
end
let p_7 = -1
meas tran p_7 find v(fp1) at=6.1375e-06
meas tran n_7 find v(fn1) at=6.1375e-06
if abs(p_7 - 1.0) > 0.05 or abs(n_7 - 2.0) > 0.05
  echo "ERROR: wrong DAC state after edge 7"
  quit 1
end
let p_8 = -1
meas tran p_8 find v(fp1) at=6.91875e-06
meas tran n_8 find v(fn1) at=6.91875e-06
if abs(p_8 - n_8) > 0.05 or p_8 < 1.2 or p_8 > 1.8
  echo "ERROR: wrong DAC state after edge 8"
  quit 1
end

let shoot_ns = 1e9*overlap_worst
let spike_ns = 1e9*time_worst
let spike_peak_ua = 1e6*peak_worst
echo "shoot_ns = $&shoot_ns"
echo "spike_ns = $&spike_ns"
echo "spike_peak_ua = $&spike_peak_ua"
quit 0
.endc
.end
