# Trim residual from the pair gain spread

## Symptom
The trim bench (27 C, hand runs of `benches/trim/trim.py`) leaves int1's unity-gain frequency at -2.15% of design at fast_hot after code 14, although the replica count alone predicts -0.34% at that code. The 3% row holds, but the residual is well past the 0.4% that the trim budget allows for the pair gain.

| Corner | Count | Code | Pair gain A | f_u after trim | Predicted from the count |
| --- | --- | --- | --- | --- | --- |
| tt | 672 | 7 | 7.329 | -0.45% | 0.00% |
| slow_cold | 812.5 | 2 | 7.413 | +0.18% | -0.41% |
| fast_hot | 545 | 14 | 7.219 | -2.15% | -0.34% |

## Cause
The replica measures R C alone, so the procedure assumes that A holds still over process. At 27 C, A moves +1.15% at slow_cold and -1.5% at fast_hot against tt, and f_u follows it one for one. The -0.45% at tt is the offset of int1's code-7 f_u from INT1_UGF_HZ, which the procedure cannot see because the design count is the tt count.

## Fix
Not fixed yet. The architecture sets the limit at 0.5% for A over process at 27 C. Either the ΔVbe tail and degeneration of sp_int1 are brought within it, or the replica takes a copy of the degenerated stage so that the count measures Rin C/A. At fast_hot such a replica would pick code 13, which gives about +0.6% by the bank ratio between codes 13 and 14.
