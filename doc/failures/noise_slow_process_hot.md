# Noise over the row at the slow process and 85 C

## Symptom

The noise row was judged at tt, slow_cold and fast_hot only, and the crossings paired 85 C with the fast transistors alone. The noise deck at the slow process (ss MOS, npn13G2, rppd and cap_cmim at wcs) and 85 C gave 23.01 uV rms at 3.0 V and at 3.6 V on the extracted first integrator, against 20 uV (`signoff sim signoff/sinter_pair.toml noise` with the row `noise_crossings`). The schematic first integrator gave the same figure. At tt the deck gave 16.64 uV.

## Cause

ngspice's noise summary of hand runs of the noise deck (`benches/hand_run`, schematic, sweep from 100 Hz to 20 kHz) splits the input-referred noise as follows:

| Part (uV rms) | tt, before | slow, 85 C, before | slow, 85 C, after |
| --- | --- | --- | --- |
| Rin1 and Rd1, both sides | 14.3 | 16.5 | 13.5 |
| Rpos1 and Rres | 5.5 | 6.3 | 5.0 |
| Pair npn13G2, base-current 1/f | 4.9 | 12.7 | 8.6 |
| Pair npn13G2, base shot | 4.3 | 7.6 | 5.1 |
| Everything else | 3.3 | 4.1 | 4.0 |
| Total | 17.0 | 23.4 | 17.9 |

The wcs npn13G2 at 85 C has the lowest current gain, and the Delta-Vbe tails run 19 % above their 27 C value, so the pair's base current is largest there. Its 1/f noise goes as the base current to the power 1.8 and is about seven times the tt power. The base-current noise reaches the input through Rin1, and the thermal noise of Rin1 and Rd1 rises with temperature and with rppd at wcs, so both grow at the same corner. The sums differ from the integrated figures of the bench (23.01 and 17.61 uV) because ngspice integrates its own sweep.

## Fix

Rin1, Rd1, Rpos1 and Rres were scaled to about two thirds and C1 up by 46 %, so the integrator's time constant, its loop coefficients and the trim bank's ratios stay as they were. The resistors' noise power falls with their value and the base-current noise voltage with Rin1. Rin1 and Rd1 are 100 kohm, Rpos1 338 kohm and Rres 2.2 Mohm, and the unit capacitor is 32.88 um square (1.627 pF). Rpos1 was set on `benches/int1/ac_fixture.sp` to keep beta at 0.848 at tt. The level shift's source resistance is now a larger share of Rpos1, so the pair gain A measured from x1 to y1' fell from 7.33 to 7.12, and the unit capacitor was sized for 60.0 kHz at code 7 with that gain.

The DAC switches were widened from 12 and 32 um to 16 and 44 um, because the 0.3 % budget of Rd1 fell from 450 to 300 ohm and the old switches gave 340 ohm at slow_cold (`benches/dac/dac_ron.sp`, 249 ohm after).

The drawn first integrator keeps its floorplan. Rres has 39 segments a side instead of 59, the other chains keep their segment counts, and the capacitor array keeps its 8 x 10 sites with the larger unit. The worst point of `noise_crossings` is now 17.61 uV at the slow process, 85 C and 3.6 V on the extracted integrator.

Raising the number of pair devices was not chosen. It cuts only the 1/f part (by about the count to the power 0.8), leaves the base shot noise and the resistors' 17 uV floor at that corner, and adds devices to every transient of the loop.
