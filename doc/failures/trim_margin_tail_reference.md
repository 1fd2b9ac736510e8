# Trim margin lost to the tail reference's mismatch

## Symptom
The trim margin bench (`benches/trim_margin/margin.py`, `signoff sim signoff/sinter_pair.toml trim_margin --corner tt -j 2`, extracted first integrator, 30 fixed-seed samples) picks code 7 in every sample, and the replica's averaged count stays within 672 to 673.5. f_u at that code still spreads from -4.28 % to +2.08 % of design (sigma 1.58 %), so the prediction error spreads from -2.89 % to +3.41 % and the worst residual reaches 5.145 % (sample 14). 13 of the 30 samples are over the 3.0 % row. With the design count moved to 672.5, the timer's own count at tt, the CI run of commit 78bee34 gave 5.067 % in the same sample and 15 samples over.

## Cause
The pair gain A of the first integrator moves with its tail current through re, which is about 45 % of the emitter branch. The tail current is a Delta-Vbe copy of one npn13G2 Nx=1 (`XQRT` in `sp_bias`), and the kit draws the area of every npn13G2 instance with a sigma of 10 %, whatever its Nx. One device sets both integrators' tails, so its 2.6 mV sigma of Vbe against 54 mV of Delta-Vbe gives about 5 % of tail current and 1.5 % of A. The replica measures R and C only and cannot see it.

Diagnostic runs of int1's fixture over 10 seeds (AC at code 7, mismatch of one device family at a time) gave a sigma of f_u of 1.63 % with all mismatch, 1.25 % from the npn13G2 alone, 0.20 % from the resistors and 0.09 % from the MOS. With the mismatch of `XQRT` alone switched off (mm_ok=0) it fell to 0.55 %, and with the eight int1 tail units off as well to 0.39 %.

## Attempts
Each run drew the same 30 seeds in a scratch copy of the tree with `signoff sim signoff/sinter_pair.toml trim_margin --corner tt`. Only `spice/sp_bias.spice` and, in the last attempt, the schematic of `spice/sp_int1.spice` were changed. The runs on the extracted integrator used the design count of 672, and those on the schematic (`--schematic`) the count of 672.5.

| Run | Tail reference and tail units | Extra VDDA current | Prediction error, mean and sigma | Worst residual | Samples over 3.0 % |
| --- | --- | --- | --- | --- | --- |
| as built, extracted | one npn13G2 Nx=1 at 10 uA, eight Nx=8 units | | -0.37 %, 1.61 % | 5.145 % | 13 of 30 |
| attempt 1, extracted | eight Nx=1 in parallel, each 10 uA from its own pmos | 70 uA | 1.01 % sigma | 4.609 % | 6 of 30 |
| attempt 2, extracted | 32 Nx=1 in parallel, each 10 uA | 310 uA | 0.79 % sigma (27 samples) | 3.864 % | 2 of 27 |
| bound, extracted | one device with its mismatch off (mm_ok=0) | | 0.65 % sigma | 3.276 % | 1 of 30 |
| as built, schematic | as built | | -0.20 %, 1.61 % | 5.386 % | 12 of 30 |
| attempt 3, schematic | eight in parallel, and 32 tail units of Nx=2 at 2.5 uA with 21.5 kohm each in int1 | 70 uA | +1.00 %, 0.76 % | 4.690 % | 10 of 30 |

In attempt 2 three samples failed their operating point (gmin and source stepping), so it cannot stand as it is. Attempt 1 ran `startup` and `bias_absent` at slow_cold cleanly (1.24 us, 1.11 V). Attempt 3 halves the spread, but its nominal f_u moved by +1.0 %, and re-centred on that mean its worst residual is still 3.67 % with 3 samples over. Even the bound misses in one sample, because the rest of the first integrator's spread leaves a sigma of about 0.65 %, against about 0.45 % that the 3.0 % row allows at code 7 over 30 samples.

## Fix
Not made. The row needs a pair gain that the tail current does not set, so that re no longer carries the Delta-Vbe error, which is a redesign of the first integrator's degeneration, of `sp_bias` and of the drawn layout. More devices in the reference and the tail units alone did not reach it. The design keeps its single reference, and the row stays in `signoff/pending` with its figure.
