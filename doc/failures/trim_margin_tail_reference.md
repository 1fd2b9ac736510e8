# Trim margin lost to the tail reference's mismatch

## Symptom
The trim margin bench (`benches/trim_margin/margin.py`, `signoff sim signoff/sinter_pair.toml trim_margin --corner tt -j 2`, extracted first integrator, 30 fixed-seed samples) picks code 7 in every sample, and the replica's averaged count stays within 672 to 673.5. f_u at that code still spreads from -4.28 % to +2.08 % of design (sigma 1.58 %), so the prediction error spreads from -2.89 % to +3.41 % and the worst residual reaches 5.145 % (sample 14). 13 of the 30 samples are over the 3.0 % row. With the design count moved to 672.5, the timer's own count at tt, the CI run of commit 78bee34 gave 5.067 % in the same sample and 15 samples over.

## Cause
The pair gain A of the first integrator moves with its tail current through re, which is about 45 % of the emitter branch. The tail current is a Delta-Vbe copy of one npn13G2 Nx=1 (`XQRT` in `sp_bias`), and the kit draws the area of every npn13G2 instance with a sigma of 10 %, whatever its Nx. One device sets both integrators' tails, so its 2.6 mV sigma of Vbe against 54 mV of Delta-Vbe gives about 5 % of tail current and 1.5 % of A. The replica measures R and C only and cannot see it.

Diagnostic runs of int1's fixture over 10 seeds (AC at code 7, mismatch of one device family at a time) gave a sigma of f_u of 1.63 % with all mismatch, 1.25 % from the npn13G2 alone, 0.20 % from the resistors and 0.09 % from the MOS. With the mismatch of `XQRT` alone switched off (mm_ok=0) it fell to 0.55 %, and with the eight int1 tail units off as well to 0.39 %.

## Attempts
Each attempt ran the same bench over the same 30 seeds in a scratch copy of the tree, with the design count of 672, with `spice/sp_bias.spice` changed and nothing else.

| Attempt | Tail reference | Extra VDDA current | Prediction error sigma | Worst residual | Samples over 3.0 % |
| --- | --- | --- | --- | --- | --- |
| 1, as built | one npn13G2 Nx=1 at 10 uA | | 1.61 % | 5.145 % | 13 of 30 |
| 2 | eight in parallel, each 10 uA from its own pmos | 70 uA | 1.01 % | 4.609 % | 6 of 30 |
| 3 | 32 in parallel, each 10 uA | 310 uA | 0.79 % (27 samples) | 3.864 % | 2 of 27 |
| bound | one device with its mismatch off | | 0.65 % | 3.276 % | 1 of 30 |

In attempt 3 three samples failed their operating point (gmin and source stepping), so it cannot stand as it is. Attempt 2 ran `startup` and `bias_absent` at slow_cold cleanly (1.24 us, 1.11 V). Even the bound misses in one sample, because the eight tail units inside the drawn first integrator and the rest of its spread leave a sigma of about 0.65 %, against about 0.45 % that the 3.0 % row allows at code 7 over 30 samples.

## Fix
Not made. The row needs the tail current to stop setting the gain, or both the reference and the drawn integrator's tail units built from many more instances, which is a redesign of `sp_bias` and of the drawn first integrator. The design keeps its single reference, and the row stays in `signoff/pending` with its figure.
