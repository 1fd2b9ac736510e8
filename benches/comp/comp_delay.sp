Comparator and decode delay, kickback and supply current
.param cm=1.4 per=781.25n td=200n
.csparam vhalf={vdd/2}

* SUPPLY AND CLOCK
Vdda vdda 0 {vdd}
Vsupply_hi vdda vdda_hi 0
Vclk clk_source 0 PULSE(0 {vdd} {td-1n} 2n 2n {per/2-2n} {per})
Rclk clk_source clk 50

* INPUT
* The input steps half-way through each reset phase. Overdrive is 5 mV on either side of each threshold.
Vstep vd 0 PWL(0 35m
+ {td+0.75*per} 35m {td+0.75*per+1n} 45m
+ {td+1.75*per} 45m {td+1.75*per+1n} 35m
+ {td+2.75*per} 35m {td+2.75*per+1n} 45m
+ {td+3.75*per} 45m {td+3.75*per+1n} 35m
+ {td+4.75*per} 35m {td+4.75*per+1n} -45m
+ {td+5.75*per} -45m {td+5.75*per+1n} -35m
+ {td+6.75*per} -35m {td+6.75*per+1n} -45m
+ {td+7.75*per} -45m {td+7.75*per+1n} -35m
+ {td+8.75*per} -35m {td+8.75*per+1n} 45m
+ {td+9.75*per} 45m {td+9.75*per+1n} -45m
+ {td+10.75*per} -45m {td+10.75*per+1n} 45m)
Binp inp_source 0 V = {cm} + v(vd)/2
Binn inn_source 0 V = {cm} - v(vd)/2
Rinp inp_source inp_meter 25k
Rinn inn_source inn_meter 25k
Vkick_p inp_meter inp 0
Vkick_n inn_meter inn 0

* THRESHOLD TAPS
Vtap_a tap_a_source 0 1.52
Vtap_b tap_b_source 0 1.48
Rtap_a tap_a_source tap_a 20k
Rtap_b tap_b_source tap_b 20k

* QUANTIZER
Xhi inp inn tap_a tap_b clk hi hi_b vdda_hi 0 sp_comp
Xlo inp inn tap_b tap_a clk lo lo_b vdda 0 sp_comp
Xlogic hi lo up upb dn dnb zero zerob vdda 0 sp_qlogic

* DAC LOAD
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
Cup up 0 50f
Cdn dn 0 50f

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(clk) v(hi) v(lo) v(upb) v(dnb) v(zerob) i(Vkick_p) i(Vkick_n) i(Vsupply_hi) v(xhi.pre_p) v(xhi.pre_n)
let comp_worst = 0
let logic_worst = 0
let kick_worst = 0
let kick_diff_worst = 0
let current_worst = 0
let lag_worst = 0
foreach mode 1.4 2.15
  alterparam cm = $mode
  reset
  tran 0.2n 9.2u 0 2n

  * COMPARATOR DELAY
  let comp_1 = -1
  meas tran comp_1 trig v(clk) val=$&vhalf td=9.7825e-07 rise=1 targ v(hi) val=$&vhalf td=9.7825e-07 rise=1
  let comp_2 = -1
  meas tran comp_2 trig v(clk) val=$&vhalf td=1.7595e-06 rise=1 targ v(hi) val=$&vhalf td=1.7595e-06 fall=1
  let comp_3 = -1
  meas tran comp_3 trig v(clk) val=$&vhalf td=2.54075e-06 rise=1 targ v(hi) val=$&vhalf td=2.54075e-06 rise=1
  let comp_4 = -1
  meas tran comp_4 trig v(clk) val=$&vhalf td=3.322e-06 rise=1 targ v(hi) val=$&vhalf td=3.322e-06 fall=1
  let comp_5 = -1
  meas tran comp_5 trig v(clk) val=$&vhalf td=4.10325e-06 rise=1 targ v(lo) val=$&vhalf td=4.10325e-06 fall=1
  let comp_6 = -1
  meas tran comp_6 trig v(clk) val=$&vhalf td=4.8845e-06 rise=1 targ v(lo) val=$&vhalf td=4.8845e-06 rise=1
  let comp_7 = -1
  meas tran comp_7 trig v(clk) val=$&vhalf td=5.66575e-06 rise=1 targ v(lo) val=$&vhalf td=5.66575e-06 fall=1
  let comp_8 = -1
  meas tran comp_8 trig v(clk) val=$&vhalf td=6.447e-06 rise=1 targ v(lo) val=$&vhalf td=6.447e-06 rise=1
  foreach name comp_1 comp_2 comp_3 comp_4 comp_5 comp_6 comp_7 comp_8
    if $name < 0
      echo "ERROR: $name not measured at cm $mode"
      quit 1
    end
    let comp_worst = max(comp_worst, $name)
  end

  * DECODE DELAY
  * From the comparator output to the complement gate of the state that turns on, which switches last.
  let logic_1 = -1
  meas tran logic_1 trig v(hi) val=$&vhalf td=9.7825e-07 rise=1 targ v(upb) val=$&vhalf td=9.7825e-07 fall=1
  let logic_2 = -1
  meas tran logic_2 trig v(hi) val=$&vhalf td=1.7595e-06 fall=1 targ v(zerob) val=$&vhalf td=1.7595e-06 fall=1
  let logic_3 = -1
  meas tran logic_3 trig v(hi) val=$&vhalf td=2.54075e-06 rise=1 targ v(upb) val=$&vhalf td=2.54075e-06 fall=1
  let logic_4 = -1
  meas tran logic_4 trig v(hi) val=$&vhalf td=3.322e-06 fall=1 targ v(zerob) val=$&vhalf td=3.322e-06 fall=1
  let logic_5 = -1
  meas tran logic_5 trig v(lo) val=$&vhalf td=4.10325e-06 fall=1 targ v(dnb) val=$&vhalf td=4.10325e-06 fall=1
  let logic_6 = -1
  meas tran logic_6 trig v(lo) val=$&vhalf td=4.8845e-06 rise=1 targ v(zerob) val=$&vhalf td=4.8845e-06 fall=1
  let logic_7 = -1
  meas tran logic_7 trig v(lo) val=$&vhalf td=5.66575e-06 fall=1 targ v(dnb) val=$&vhalf td=5.66575e-06 fall=1
  let logic_8 = -1
  meas tran logic_8 trig v(lo) val=$&vhalf td=6.447e-06 rise=1 targ v(zerob) val=$&vhalf td=6.447e-06 fall=1
  let logic_9 = -1
  meas tran logic_9 trig v(hi) val=$&vhalf td=7.22825e-06 rise=1 targ v(upb) val=$&vhalf td=7.22825e-06 fall=1
  let logic_10 = -1
  meas tran logic_10 trig v(hi) val=$&vhalf td=8.0095e-06 fall=1 targ v(dnb) val=$&vhalf td=8.0095e-06 fall=1
  let logic_11 = -1
  meas tran logic_11 trig v(lo) val=$&vhalf td=8.79075e-06 rise=1 targ v(upb) val=$&vhalf td=8.79075e-06 fall=1
  foreach name logic_1 logic_2 logic_3 logic_4 logic_5 logic_6 logic_7 logic_8 logic_9 logic_10 logic_11
    if $name < 0
      echo "ERROR: $name not measured at cm $mode"
      quit 1
    end
    let logic_worst = max(logic_worst, $name)
  end

  * KICKBACK
  * Charge drawn through each 25 kohm source during every decision phase, both comparators on the node.
  meas tran kick_p_1 integ i(Vkick_p) from=9.8125e-07 to=1.36888e-06
  meas tran kick_n_1 integ i(Vkick_n) from=9.8125e-07 to=1.36888e-06
  let kick_worst = max(kick_worst, max(abs(kick_p_1), abs(kick_n_1)))
  let kick_diff_worst = max(kick_diff_worst, abs(kick_p_1 - kick_n_1))
  meas tran kick_p_2 integ i(Vkick_p) from=1.7625e-06 to=2.15013e-06
  meas tran kick_n_2 integ i(Vkick_n) from=1.7625e-06 to=2.15013e-06
  let kick_worst = max(kick_worst, max(abs(kick_p_2), abs(kick_n_2)))
  let kick_diff_worst = max(kick_diff_worst, abs(kick_p_2 - kick_n_2))
  meas tran kick_p_3 integ i(Vkick_p) from=2.54375e-06 to=2.93138e-06
  meas tran kick_n_3 integ i(Vkick_n) from=2.54375e-06 to=2.93138e-06
  let kick_worst = max(kick_worst, max(abs(kick_p_3), abs(kick_n_3)))
  let kick_diff_worst = max(kick_diff_worst, abs(kick_p_3 - kick_n_3))
  meas tran kick_p_4 integ i(Vkick_p) from=3.325e-06 to=3.71263e-06
  meas tran kick_n_4 integ i(Vkick_n) from=3.325e-06 to=3.71263e-06
  let kick_worst = max(kick_worst, max(abs(kick_p_4), abs(kick_n_4)))
  let kick_diff_worst = max(kick_diff_worst, abs(kick_p_4 - kick_n_4))
  meas tran kick_p_5 integ i(Vkick_p) from=4.10625e-06 to=4.49388e-06
  meas tran kick_n_5 integ i(Vkick_n) from=4.10625e-06 to=4.49388e-06
  let kick_worst = max(kick_worst, max(abs(kick_p_5), abs(kick_n_5)))
  let kick_diff_worst = max(kick_diff_worst, abs(kick_p_5 - kick_n_5))
  meas tran kick_p_6 integ i(Vkick_p) from=4.8875e-06 to=5.27513e-06
  meas tran kick_n_6 integ i(Vkick_n) from=4.8875e-06 to=5.27513e-06
  let kick_worst = max(kick_worst, max(abs(kick_p_6), abs(kick_n_6)))
  let kick_diff_worst = max(kick_diff_worst, abs(kick_p_6 - kick_n_6))
  meas tran kick_p_7 integ i(Vkick_p) from=5.66875e-06 to=6.05638e-06
  meas tran kick_n_7 integ i(Vkick_n) from=5.66875e-06 to=6.05638e-06
  let kick_worst = max(kick_worst, max(abs(kick_p_7), abs(kick_n_7)))
  let kick_diff_worst = max(kick_diff_worst, abs(kick_p_7 - kick_n_7))
  meas tran kick_p_8 integ i(Vkick_p) from=6.45e-06 to=6.83763e-06
  meas tran kick_n_8 integ i(Vkick_n) from=6.45e-06 to=6.83763e-06
  let kick_worst = max(kick_worst, max(abs(kick_p_8), abs(kick_n_8)))
  let kick_diff_worst = max(kick_diff_worst, abs(kick_p_8 - kick_n_8))
  meas tran kick_p_9 integ i(Vkick_p) from=7.23125e-06 to=7.61888e-06
  meas tran kick_n_9 integ i(Vkick_n) from=7.23125e-06 to=7.61888e-06
  let kick_worst = max(kick_worst, max(abs(kick_p_9), abs(kick_n_9)))
  let kick_diff_worst = max(kick_diff_worst, abs(kick_p_9 - kick_n_9))
  meas tran kick_p_10 integ i(Vkick_p) from=8.0125e-06 to=8.40012e-06
  meas tran kick_n_10 integ i(Vkick_n) from=8.0125e-06 to=8.40012e-06
  let kick_worst = max(kick_worst, max(abs(kick_p_10), abs(kick_n_10)))
  let kick_diff_worst = max(kick_diff_worst, abs(kick_p_10 - kick_n_10))
  meas tran kick_p_11 integ i(Vkick_p) from=8.79375e-06 to=9.18137e-06
  meas tran kick_n_11 integ i(Vkick_n) from=8.79375e-06 to=9.18137e-06
  let kick_worst = max(kick_worst, max(abs(kick_p_11), abs(kick_n_11)))
  let kick_diff_worst = max(kick_diff_worst, abs(kick_p_11 - kick_n_11))

  * SUPPLY CURRENT
  let supply = -1
  meas tran supply avg i(Vsupply_hi) from=9.8125e-07 to=7.23125e-06
  if supply < 0
    echo "ERROR: supply current not measured at cm $mode"
    quit 1
  end
  let current_worst = max(current_worst, supply)

  * PREAMP LAG
  * Time from the 80 mV input step before edge 5 to half of the preamp output change.
  let preamp = v(xhi.pre_p) - v(xhi.pre_n)
  let before = 0
  let after = 0
  meas tran before find preamp at=3.90994e-06
  meas tran after find preamp at=4.10094e-06
  let middle = (before + after)/2
  let lag = -1
  meas tran lag when preamp=$&middle td=3.91094e-06
  if lag < 0 or abs(after - before) < 0.1
    echo "ERROR: preamp step not seen at cm $mode"
    quit 1
  end
  let lag_worst = max(lag_worst, lag - 3.91094e-06)
end

let comp_delay_ns = 1e9*comp_worst
let logic_delay_ns = 1e9*logic_worst
let kick_fc = 1e15*kick_worst
let kick_diff_fc = 1e15*kick_diff_worst
let supply_ua = 1e6*current_worst
let preamp_lag_ns = 1e9*lag_worst
echo "comp_delay_ns = $&comp_delay_ns"
echo "logic_delay_ns = $&logic_delay_ns"
echo "kick_fc = $&kick_fc"
echo "kick_diff_fc = $&kick_diff_fc"
echo "supply_ua = $&supply_ua"
echo "preamp_lag_ns = $&preamp_lag_ns"
quit 0
.endc
.end
