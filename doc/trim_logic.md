# Trim through the logic

The trim count is taken by `sp_trim_timer` on VDDD (1.08 to 1.32 V), while the replica's START and TRIP live on VDDA (3.0 to 3.6 V). Two copies of one down-shifter, `sp_lshift_down`, carry TRIM_START and TRIM_TRIP to the timer. Both ends of the count therefore see the same delay, and only the difference between the two delays enters the count.

## Down-shifter

The cell is two inverters on VDDD. The first is built from sg13_hv devices, because its gates see the full VDDA swing. With the input at VDDA its pmos sits at about +2 V gate-source and is off, and with the input low its nmos is off, so neither state draws more than leakage. The second inverter uses the kit's lv core devices, restores the edge and drives the wire to the timer.

| Device | Size (W/L, um) | Reason |
| --- | --- | --- |
| XM1, sg13_hv_pmos | 2 / 0.4 | only VDDD of gate drive (1.08 V at slow_cold) |
| XM2, sg13_hv_nmos | 0.5 / 0.45 | full VDDA drive, kept small to load the replica lightly |
| XM3, sg13_lv_pmos | 1 / 0.13 | twice the nmos, for even edges |
| XM4, sg13_lv_nmos | 0.5 / 0.13 | drives the timer input and its wire |

Every MOS has its junction areas and perimeters, and the cell carries estimated wire loads of 2 fF on the inner node and 10 fF on the output. The first inverter switches near 0.5 V of input, far below VDDA/2. A rising input is therefore seen early and a falling one late, which is why the rise delays below are short and the fall delays long. The count uses rising edges on both channels.

The figures come from `benches/lshift_down/lshift_down.sp` (schematic), run by hand with `benches/hand_run` (`make -C benches/lshift_down CORNER`) on the cell and deck of commit 44c7f5a, at the three corners and at the crossing corners slow_cold_3v6 and fast_hot_3v0. Each input is driven from a VDDA pulse with 0.5 ns edges through 50 ohm, and each output is loaded with 5 fF for the timer input. Delays run from 50 % of the input to 50 % of the output. The static current is the VDDD current of both channels, averaged over a quiet window of a transient. CPU is user plus system time of each `make` from `/usr/bin/time`.

| Figure | tt | slow_cold | fast_hot | slow_cold_3v6 | fast_hot_3v0 |
| --- | --- | --- | --- | --- | --- |
| Rise delay, START and TRIP (ps) | 115 | 175 | 69 | 104 | 118 |
| Fall delay, START and TRIP (ps) | 498 | 840 | 384 | 507 | 483 |
| Output rise, 10 to 90 % (ps) | 136 | 186 | 106 | 131 | 130 |
| Output fall, 90 to 10 % (ps) | 154 | 259 | 117 | 152 | 159 |
| Output high, below VDDD (mV) | 0.000 | 0.000 | 0.001 | 0.000 | 0.001 |
| Output low, above VSSD (mV) | 0.0001 | 0.0000 | 0.0062 | 0.0000 | 0.0065 |
| VDDD current, inputs high (nA) | 0.053 | 0.005 | 1.93 | 0.010 | 1.61 |
| VDDD current, inputs low (nA) | 0.117 | 0.002 | 8.77 | 0.008 | 7.17 |
| Input load (fF) | 4.26 | 3.91 | 4.60 | 4.14 | 4.39 |
| CPU (s) | 1.9 | 2.8 | 3.1 | 3.4 | 2.4 |

The two channels give the same delays to the printed digit, since they are the same cell with the same load. The current at fast_hot is subthreshold leakage of the off devices at 85 C. The input load is the charge drawn from the input source on one rising edge, divided by VDDA.

## Macro pins

`sp_macro` instantiates the two shifters and gains two outputs. Every earlier pin is kept.

| Pin | Direction | Level | Function |
| --- | --- | --- | --- |
| `start_d` | out | VDDD | TRIM_START for the timer |
| `trip_d` | out | VDDD | TRIM_TRIP for the timer |

The `power` deck, the one deck that holds the whole macro, loads each new output with 5 fF as an estimate of the timer input. With TRIM_EN, TRIM_START and TRIM_SWAP tied low both shifter inputs stay low. The converter, `dc`, `startup` and `bias_absent` decks hold the loop alone (`doc/cpu_time.md`).

`make cpu` (40 us of the `dc` deck at tt, schematic, `benches/cpu/cpu.py`) gave the same 170.5 time points and 724.4 to 724.6 Newton iterations per clock before and after the shifters were added. Its CPU moved with the load on the machine rather than with the circuit:

| Run | Before (commit 61f58e9) | After (commit 53d5a34) |
| --- | --- | --- |
| One at a time | 77.6 s, 1.940 s/us | 66.1 s, 1.652 s/us |
| Both at the same time | 67.0 s, 1.676 s/us | 72.9 s, 1.823 s/us |

`signoff sim signoff/sinter_pair.toml power --corner tt` (extracted first integrator) gave `total_mw` = 0.8184683 before (commit 61f58e9) and 0.8184675 after (commit 53d5a34). VDDD power rose from 1.4 pW to 0.16 nW, which is the leakage of the two shifters. The runs took 264 and 241 CPU s.

After the change, `startup` and `bias_absent` at tt (`signoff sim ... --corner tt -j 1`, commit 0ee36f0, extracted first integrator) gave the figures recorded before it: settle_us = 0 with tail currents of 80.75 and 40.36 uA, and a largest Vce of 0.9905 V. They took 159 and 296 CPU s.

## Trim testbench with the timer

`benches/trim/count.sp` holds the replica, the two down-shifters and the timer, and never the converter loop. The timer is the RTL itself, compiled by `benches/trim/trim.py` with `iverilog -g2012` into the run folder and simulated by Icarus through d_cosim (`simulation="ivlng"`). The RTL has no `timescale`, so the compile sets 1 ns units with 1 ps precision.

| Timer port | Source in the deck | Bridge |
| --- | --- | --- |
| `tclk` | 81.92 MHz pulse at VDDD, 0.3 ns edges, 50 ohm, starting 100 ns before START | adc_bridge at VDDD/2, 10 ps |
| `trst_n` | pulse at VDDD, low from 0.2 to 0.5 us, 50 ohm | adc_bridge at VDDD/2, 10 ps |
| `start` | `start_d` of the START shifter, 5 fF | adc_bridge at VDDD/2, 10 ps |
| `trip` | `trip_d` of the TRIP shifter, 5 fF | adc_bridge at VDDD/2, 10 ps |
| `count[9:0]`, `done` | d_cosim, 10 ps | dac_bridge to 0 and VDDD, 100 ps edges |

The replica is enabled at 1 us and started at 3 us, as before. The run pauses where DONE crosses 0.5 V and goes on for 5 ns, so that the COUNT bits that switch on the same clock edge have settled, and the deck then prints each COUNT pin and DONE. The procedure reads COUNT from those levels and refuses a bit that is not within a fifth of VDDD of a rail, a DONE that is not high, and a d_cosim time reversal longer than 100 ps. It runs the deck with swap low and high, averages the two counts, and fails on a saturated count (1023). The code is then picked as before, and int1's unity-gain frequency is measured on `benches/int1/ac_fixture.sp` at 27 C and at -40 and 85 C with the same code.

The model benches take their trim code from the same function, so `model` and `sndr` now run the count decks too. `signoff sim signoff/sinter_pair.toml sndr --corner tt -j 1` at commit 0ee36f0 read a count of 672.5 and gave 66.49 dB in 211 CPU s.

Three simulator details matter:

- TRST_N must fall after time zero. A reset held low from time zero gives the timer's asynchronous reset no edge in simulation (`doc/failures/trim_count_reset_edge.md`).
- An XSPICE device makes ngspice lower trtol from 7 to 1 for the whole circuit. The deck sets `xtrtol=7`, so the replica is stepped as it was without the logic. At tt this moved the trip times by 10 ps, left both counts unchanged and cut the CPU of a count deck from about 35 to 22 s (hand runs).
- ngspice 45 reports the pause at DONE as "Too many iterations without convergence". The fast_hot deck with swap high, run through to 9.7 us without the pause, gave the same DONE time (9.675175 us), the same count (544) and no such report. The bench lets pass only the report that directly follows that pause.

The design count is the mean of the timer's counts at tt (675 and 670), so `REPLICA_DESIGN_COUNT` in `measure/trim.py` is 672.5. The counts from the trip time alone, in whole TCLK periods, were 674 and 670 (672) in the bench of commit 61f58e9. The timer counts the clock edges between the sampled START and TRIP, which is the floor of the trip time in periods or one more, depending on where TRIP falls against the clock. The extracted first integrator does not enter the count.

## Results per corner

Each column is one run of `signoff sim signoff/sinter_pair.toml trim --corner CORNER -j 1` at commit e84657c. The replica and the shifters are schematics, the timer is the RTL in Icarus, and int1's figures come from its extracted layout (`make layout`).

| Figure | tt | slow_cold | fast_hot |
| --- | --- | --- | --- |
| `trip_low_us` | 8.2369 | 9.9528 | 6.686 |
| `trip_high_us` | 8.1877 | 9.899 | 6.6412 |
| `count_low` | 675 | 815 | 547 |
| `count_high` | 670 | 811 | 544 |
| `count` | 672.5 | 813 | 545.5 |
| `x1_wiring_pf` | 0.795 | 0.795 | 0.795 |
| `code` | 7 | 2 | 13 |
| `predicted_error_signed_pct` | -1.212 | -1.509 | 1.119 |
| `ugf_hz` | 59032 | 58550 | 60408 |
| `untrimmed_ugf_hz` | 59032 | 48742 | 72693 |
| `pair_gain` | 7.3399 | 7.3179 | 7.3453 |
| `ugf_error_signed_pct` | -1.614 | -2.418 | 0.68 |
| `ugf_error_pct` (at most 3) | 1.614 | 2.418 | 0.68 |
| `untrimmed_error_signed_pct` | -1.614 | -18.763 | 21.155 |
| `prediction_error_signed_pct` | -0.406 | -0.922 | -0.435 |
| `prediction_error_pct` | 0.406 | 0.922 | 0.435 |
| `worst_residual_pct` | 2.132 | 2.999 | 1.863 |
| `ugf_m40_hz` | 59795 | 59469 | 61093 |
| `ugf_m40_error_pct` | -0.341 | -0.885 | 1.821 |
| `ugf_85_hz` | 58232 | 57613 | 59671 |
| `ugf_85_error_pct` | -2.947 | -3.978 | -0.548 |
| CPU of the run (s) | 62.7 | 68.1 | 46.4 |

CPU is user plus system time of the whole `signoff sim` command from `/usr/bin/time -v`, with other simulations running on the machine. The same bench at commit 61f58e9, which counted from the trip time in Python, gave the same codes and unity-gain frequencies in 18.2, 17.4 and 15.6 CPU s. A count deck costs about 22 CPU s at tt against 2.5 s for the replica deck without the logic (hand runs of the decks from those runs), because every TCLK edge sets time steps of the whole replica.

The row holds at every corner. The worst residual at slow_cold is 2.999 %, at the edge of 3 %, because code 2 has the widest steps of the bank and the prediction there is 0.92 % low.

At tt with swap high, TRIP crossed VDDD/2 at the timer 10 ps before a TCLK edge (a hand run of the same deck), and ivlng reported two time reversals of 7.8 and 4.0 ps there. Icarus keeps its later time, so an input edge inside such a window reaches the timer late and can pass one clock edge. This count can therefore go either way by one, as a real synchroniser with TRIP in its aperture can, and the trim budget holds two counts for the count and synchroniser. The bench fails a run with a reversal over 100 ps.
