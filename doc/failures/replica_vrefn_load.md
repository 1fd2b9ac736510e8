# Replica load on VREFN while disabled

## Symptom
With TRIM_EN low, the replica's discharge switch XM12 is on (its gate, the start NAND, is high) and holds the 24.8 pF ramp on VREFN. The loop's DAC references therefore carried the idle ramp, and the converter decks could not leave the replica out. A small-signal run of the disabled replica alone (`benches/hand_run benches/power/replica_idle.sp CORNER DIR` with the former `sp_replica` given as an extra netlist, VREFN at 1.0 V, 1.28 MHz) saw 24.7 pF at tt and 22.3 pF at fast_hot into the VREFN pin.

## Cause
The discharge path had no switch of its own on EN. The start NAND holds XM12 on whenever the replica is idle, because the ramp must start from VREFN.

## Fix
XM48, an nmos gated by EN, now sits between XM12 and VREFN. With EN low the ramp is cut from VREFN, and XM49 (gate ENB) holds it at VSSA.

A series switch alone left the ramp floating. In the same hand run it settled at 0.19 V at tt and 1.45 V at fast_hot, set by junction leakage against the 1 Tohm node shunts, so the charge that the ramp returns to VREFN when EN rises depended on corner and history (up to 57 pC with the ramp near VDDA). Held at VSSA it always draws the same 25 pC from VREFN, with a peak of 1.03 mA for about 50 ns at tt, and it sits at VREFN again 2 us later, before START. Every device stays within the supply span.

| Disabled replica, `replica_idle.sp` on the schematic | tt | fast_hot |
| --- | --- | --- |
| Capacitance into VREFN at 1.28 MHz, before | 24.7 pF | 22.3 pF |
| Capacitance into VREFN at 1.28 MHz, after | 8.9 fF | 8.7 fF |
| DC current from VREFN, after | 1.1 pA | 32 pA |
| DC current from VREFP, after | 24 pA | 49 pA |
| DC current from VDDA, after | 0.41 nA | 1.3 nA |

The `trim` bench (`signoff sim signoff/sinter_pair.toml trim --corner CORNER`, extracted first integrator, schematic replica) gave the UGF errors after the change that the README lists for the extracted integrator before it (-1.61, -2.42 and +0.68 %):

| Corner | Counts, swap low and high | Code | UGF error |
| --- | --- | --- | --- |
| tt | 674, 670 | 7 | -1.614 % |
| slow_cold | 815, 810 | 2 | -2.418 % |
| fast_hot | 547, 544 | 13 | +0.680 % |

`power` at tt (`signoff sim signoff/sinter_pair.toml power --corner tt`, whole macro, replica disabled) gave 0.8185 mW after the change, the 0.818 mW that the README lists before it.
