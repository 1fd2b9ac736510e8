DAC switch on-resistance and leakage
.param node=1.5
.csparam high={vdd}

* SUPPLY
Vdda vdda 0 {vdd}

* DECODE INPUTS
Vhi hi_source 0 {vdd}
Vlo lo_source 0 {vdd}
Rhi hi_source hi 1k
Rlo lo_source lo 1k
Xlogic hi lo up upb dn dnb zero zerob vdda 0 sp_qlogic
Cup up 0 50f
Cdn dn 0 50f

* SERIES PATHS
* Both references sit at the node voltage, so only the path under test carries current.
Vrefp_a vrefp_a_source 0 {node}
Vrefn_a vrefn_a_source 0 {node}
Rrefp_a vrefp_a_source vrefp_a 50
Rrefn_a vrefn_a_source vrefn_a 50
Xdac_a fp_a fn_a vrefp_a vrefn_a up upb dn dnb zero zerob vdda 0 sp_dac
Itest_p fp_a 0 100u
Itest_n fn_a 0 100u

* ZERO PATH AND LEAKAGE
Vrefp_b vrefp_b_source 0 2.0
Vrefn_b vrefn_b_source 0 1.0
Rrefp_b vrefp_b_source vrefp_b 50
Rrefn_b vrefn_b_source vrefn_b 50
Xdac_b fp_b fn_b vrefp_b vrefn_b up upb dn dnb zero zerob vdda 0 sp_dac
Vforce fn_b 0 {node}
Itest_zero fp_b 0 100u

.control
set num_threads=1
let up_p_worst = 0
let up_n_worst = 0
let dn_p_worst = 0
let dn_n_worst = 0
let zero_worst = 0
let test = 100u
let open_worst = 0
let through_worst = 0

* ON-RESISTANCE
* States 1, 2 and 3 are UP, DN and ZERO. Each path is measured at switched-node voltages from 1.0 V to 2.0 V.
foreach state 1 2 3
  if $state = 1
    alter Vhi dc = $&high
    alter Vlo dc = $&high
    alter Itest_p dc = 100u
    alter Itest_n dc = 100u
  end
  if $state = 2
    alter Vhi dc = 0
    alter Vlo dc = 0
    alter Itest_p dc = 100u
    alter Itest_n dc = 100u
  end
  if $state = 3
    alter Vhi dc = 0
    alter Vlo dc = $&high
    alter Itest_p dc = 0
    alter Itest_n dc = 0
  end
  foreach level 1.0 1.25 1.5 1.75 2.0
    alter Vrefp_a dc = $level
    alter Vrefn_a dc = $level
    alter Vforce dc = $level
    alter Itest_zero dc = 100u
    op
    let decoded = -1
    let decoded = (v(up) gt high/2) + 2*(v(dn) gt high/2) + 3*(v(zero) gt high/2)
    if decoded ne $state
      echo "ERROR: decode did not reach state $state"
      quit 1
    end
    if $state = 1
      let path_p = (v(vrefn_a) - v(fp_a))/test
      let path_n = (v(vrefp_a) - v(fn_a))/test
      let up_p_worst = max(up_p_worst, path_p)
      let up_n_worst = max(up_n_worst, path_n)
    end
    if $state = 2
      let path_p = (v(vrefp_a) - v(fp_a))/test
      let path_n = (v(vrefn_a) - v(fn_a))/test
      let dn_p_worst = max(dn_p_worst, path_p)
      let dn_n_worst = max(dn_n_worst, path_n)
    end
    if $state = 3
      let path_zero = (v(fn_b) - v(fp_b))/test
      let zero_worst = max(zero_worst, path_zero)
    end
  end
end

* IMPOSSIBLE INPUT
* hi without lo must decode to ZERO.
alter Vhi dc = $&high
alter Vlo dc = 0
op
let decoded = -1
let decoded = (v(up) gt high/2) + 2*(v(dn) gt high/2) + 3*(v(zero) gt high/2)
if decoded ne 3
  echo "ERROR: hi without lo did not decode to ZERO"
  quit 1
end

* LEAKAGE
* Far ends open from the references in ZERO, at either end of their range.
alter Vhi dc = 0
alter Vlo dc = $&high
alter Itest_zero dc = 0
foreach level 1.0 2.0
  alter Vforce dc = $level
  op
  let open_worst = max(open_worst, max(abs(i(Vrefp_b)), abs(i(Vrefn_b))))
end

* Reference to reference through the open switches in UP (1) and DN (2).
alter Vrefp_a dc = 2.0
alter Vrefn_a dc = 1.0
alter Itest_p dc = 0
alter Itest_n dc = 0
foreach state 1 2
  if $state = 1
    alter Vhi dc = $&high
    alter Vlo dc = $&high
  else
    alter Vhi dc = 0
    alter Vlo dc = 0
  end
  op
  let through_worst = max(through_worst, abs(i(Vrefp_a)))
end

if up_p_worst <= 0 or up_n_worst <= 0 or dn_p_worst <= 0 or dn_n_worst <= 0 or zero_worst <= 0
  echo "ERROR: a switch path did not conduct"
  quit 1
end
let ron_worst = max(max(max(up_p_worst, up_n_worst), max(dn_p_worst, dn_n_worst)), zero_worst)
echo "ron_up_fp_ohm = $&up_p_worst"
echo "ron_up_fn_ohm = $&up_n_worst"
echo "ron_dn_fp_ohm = $&dn_p_worst"
echo "ron_dn_fn_ohm = $&dn_n_worst"
echo "ron_zero_ohm = $&zero_worst"
echo "ron_max_ohm = $&ron_worst"
let leak_open_na = 1e9*open_worst
let leak_through_na = 1e9*through_worst
echo "leak_open_na = $&leak_open_na"
echo "leak_through_na = $&leak_through_na"
quit 0
.endc
.end
