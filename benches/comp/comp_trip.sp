Comparator trip points at both input common modes
.param cm=1.4 per=781.25n td=200n step=0.5m span=48
.param va=-52m vb=28m tb={td+span*per}
.csparam vhalf={vdd/2}

* SUPPLY AND CLOCK
Vdda vdda 0 {vdd}
Vclk clk_source 0 PULSE(0 {vdd} {td-1n} 2n 2n {per/2-2n} {per})
Rclk clk_source clk 50

* INPUT
* Two linear ramps, one across each threshold. At the n-th clock edge of a ramp the input is its start plus n steps.
Vramp vd 0 PWL(0 {va} {td} {va} {tb-per/4} {va+(span-0.25)*step}
+ {tb-per/4+1n} {vb-0.25*step} {tb+span*per} {vb+span*step})
Binp inp_source 0 V = {cm} + v(vd)/2
Binn inn_source 0 V = {cm} - v(vd)/2
Rinp inp_source inp 25k
Rinn inn_source inn 25k

* THRESHOLD TAPS
Vtap_a tap_a_source 0 1.52
Vtap_b tap_b_source 0 1.48
Rtap_a tap_a_source tap_a 20k
Rtap_b tap_b_source tap_b 20k

* QUANTIZER
Xhi inp inn tap_a tap_b clk hi hi_b vdda 0 sp_comp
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
save v(hi) v(lo)
let threshold = 1.52 - 1.48
let worst = 0
foreach mode 1.4 2.15
  alterparam cm = $mode
  reset
  tran 1n 75.3u 0 5n
  let t_lo = -1
  let t_hi = -1
  meas tran t_lo when v(lo)=$&vhalf rise=1 from=201n
  meas tran t_hi when v(hi)=$&vhalf rise=1 from=37.3u
  if t_lo < 0 or t_hi < 0
    echo "ERROR: no trip found at cm $mode"
    quit 1
  end
  let edge_lo = floor((t_lo - 200n)/781.25n)
  let edge_hi = floor((t_hi - 200n - 48*781.25n)/781.25n)
  let trip_lo = -52m + (edge_lo - 0.5)*0.5m
  let trip_hi = 28m + (edge_hi - 0.5)*0.5m
  if edge_lo < 1 or edge_lo > 47 or edge_hi < 1 or edge_hi > 47
    echo "ERROR: trip outside the ramp at cm $mode"
    quit 1
  end
  let error_lo = 100*abs(trip_lo/(-threshold) - 1)
  let error_hi = 100*abs(trip_hi/threshold - 1)
  let worst = max(worst, max(error_lo, error_hi))
  let trip_lo_mv = 1000*trip_lo
  let trip_hi_mv = 1000*trip_hi
  if $mode = 1.4
    echo "trip_pos_cm140_mv = $&trip_hi_mv"
    echo "trip_neg_cm140_mv = $&trip_lo_mv"
  else
    echo "trip_pos_cm215_mv = $&trip_hi_mv"
    echo "trip_neg_cm215_mv = $&trip_lo_mv"
  end
end
echo "trip_error_pct = $&worst"
quit 0
.endc
.end
