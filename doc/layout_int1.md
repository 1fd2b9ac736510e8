# Drawn first integrator

`layout/sp_int1.py` draws `sp_int1` with klayout.db from the kit's PCells (rppd, cmim, the sg13_hv MOS) and the kit's npn13G2 cells, and writes `build/gds/sp_int1.gds` (`make layout`). The cell is 412.9 um wide and 509.8 um high (0.210 mm2). `layout/plot.py` makes `doc/plots/sp_int1_layout.png` from that GDS.

![sp_int1 layout](plots/sp_int1_layout.png)

## Floorplan

- The resistor block runs along the bottom edge: Rres (39 segments) and Rpos (9 segments) of each side as plain chains mirrored about the block's axis, and Rin1 and Rd1 as five equal segments a side, interdigitated PNNP with their partners. Each chain has one pin at its far end and meets its x1 node on Metal4.
- The pair array sits right of the resistors: 8 x 14 npn13G2 (56 a side) with side P where row plus column is even, inside a ring of 48 dummies tied to the substrate. A dummy is the kit's npn13G2 cell without its emitter window and emitter contact, so it matches its neighbours' surroundings but extracts as no device (`doc/failures/extracted_dummy_self_heating.md`). The two Re/2 halves of each side lie on the array's axis, PNNP, and the eight tail units (npn13G2 Nx=8) form two rows of four centred on the same axis, with their emitter resistors below.
- The cascodes and the Rc chains (two segments a side, PNNP) sit to the right of the pair array.
- The capacitor array fills the top: 8 x 10 sites of the 32.88 um unit (1.627 pF), with the 44 fixed units in both orientations, the two halves of each bit, and 6 inner dummies. The upper half is the lower half turned about the centre with the orientations and the bit halves exchanged, so both are common-centroid. A ring of dummy plates, tied to the substrate, surrounds the array.
- Bottom plates reach Metal4 tracks in the gap between rows 2k and 2k + 1, so each pair of rows shares one set of tracks. In each gap the x1p and x1n tracks lie between bank tracks and never beside each other, and every track ends at its last tab. The tracks meet Metal3 straps at the right of the array, where each x1 strap also runs between two bank straps.
- Top plates reach one TopMetal2 strap per row and net, 2 um wide, which stops at the last top plate of its net. The x1p straps join a TopMetal1 riser left of the array and the x1n straps one on the right.
- The bank switches form one row between the pair and the capacitor array. x1p and x1n reach every part through two spines on TopMetal2, 5 um apart, below the switch row.

## Wiring capacitance on x1

The aim is under 100 fF from each x1 node to VSSA. `signoff extract signoff/sinter_pair_int1.toml sp_int1` gives:

| Capacitance | Before the attempts | After the attempts | Now |
| --- | --- | --- | --- |
| Unit capacitor (pF) | 1.117 | 1.117 | 1.627 |
| x1p to VSSA (fF) | 514 | 440 | 537 |
| x1n to VSSA (fF) | 419 | 431 | 531 |
| x1p to x1n (fF) | 788 | 423 | 559 |
| Counted by the trim table (pF) | 1.14 | 0.795 | 1.008 |

The aim is not met. The trim procedure (`measure/trim.py`) counts the capacitance between x1p and x1n plus a quarter of each node's other wiring as floating capacitance, and reads it from the netlist that it simulates. The unit capacitor grew by 46 % to lower the noise at the slow process and 85 C (`doc/failures/noise_slow_process_hot.md`). The plates' own share grows with their area, and the straps with the array, but the counted wiring fell from 1.23 % to 1.07 % of C(7).

### Where it comes from

This split was made on the layout with the 1.117 pF unit and was not repeated for the larger one.

We split each x1 net at its vias only, labelled every piece, and extracted that copy with `signoff extract` (its LVS fails by construction, so only Magic's capacitances were read). The pieces add up to within 2 % of the real nets.

| Part (final layout) | x1p to VSSA (fF) | x1n to VSSA (fF) |
| --- | --- | --- |
| cap_cmim bottom plates, Metal5 over substrate (22 a node) | 160 | 160 |
| cap_cmim top plates, fringe through the gaps | 52 | 52 |
| TopMetal2 top-plate straps | 107 | 112 |
| Spine and TopMetal1 riser | 44 | 34 |
| Pair base straps on Metal2 | 40 | 33 |
| Bottom-plate tracks on Metal4 | 27 | 31 |
| Metal3 straps, resistor and switch risers | 16 | 16 |

The bottom and top plates are the devices themselves, about 210 fF a node, so no wiring can bring a node under 100 fF while 22 bottom plates sit on it. Meeting the aim would need a different C1 construction. Between x1p and x1n about 195 fF is intrinsic: 78 fF of fringe from each top plate to its own bottom plate and 118 fF between the plates of neighbouring units across the 2.4 um gaps. The remaining 227 fF is wiring, mostly the TopMetal2 straps running over the other net's top plates (155 fF) and the pair base straps (33 fF).

In the drawn layout before these attempts the largest wiring terms were the TopMetal2 straps (127 and 131 fF to VSSA), the Metal4 tracks of x1p (96 fF to VSSA) and the x1p and x1n tracks side by side at 0.5 um (246 fF between them).

### Attempts

Every figure comes from `signoff extract signoff/sinter_pair.toml sp_int1` of the drawn layout. Each attempt keeps the ones before it.

| Attempt | Change | x1p to VSSA (fF) | x1n to VSSA (fF) | x1p to x1n (fF) |
| --- | --- | --- | --- | --- |
| before | layout of commit bd8c602 | 514 | 419 | 788 |
| 1 | x1p track first and x1n track last in each gap, tracks spread over the gap and started at their first tab | 517 | 510 | 538 |
| 2 | one set of tracks for each pair of rows, x1 bottom-plate straps through the middle of the array | 469 | 459 | 515 |
| 3a | TopMetal2 straps 2 um wide and stopped at the last top plate, spines on TopMetal2, x1p base straps 1.6 um from the x1n ones | 455 | 444 | 425 |
| 3b | x1 bottom-plate straps back at the right, each between two bank straps | 452 | 437 | 426 |
| 3c | bank tracks on both sides of each x1 track | 429 | 423 | 414 |
| final | pair array of 56 a side (next section), so base straps 27 um longer | 440 | 431 | 423 |

Attempt 1 moved the x1p to x1n coupling away, but the x1n track lost the bank tracks that had shielded it and its capacitance to VSSA rose. Attempt 2 halved the number of tracks. Its middle straps ran unshielded through the array, which attempt 3b undid. Attempt 3c moves fringe from the tracks to the bank tracks, and a bank node is a node of C1 itself, so it loads the common mode less than VSSA does. It raises the capacitance from x1 to other nets, mostly bank nodes, from about 0.49 to 0.59 pF in all. The x1n node ends 12 fF above its start, because its tracks no longer lie between those of x1p and a bank, while the sum over both nodes falls from 933 to 871 fF.

## Offset

The offset aim is a sigma of at most 1.5 mV at tt over 30 fixed-seed samples (the row's limit is 2 mV). The drawn layout with 40 pair devices a side gave 1.5003 mV (`signoff sim signoff/sinter_pair.toml offset --corner tt`, extracted integrator).

The kit draws an area sigma of 10 % for each npn13G2 instance whatever its Nx, so the pair's offset falls only with the number of instances. At the pair that gives Vt times 0.1 sqrt(2/N) for N instances a side (0.58 mV with 40), and the input sees 2.4 times as much, the ratio of Rin1 to the parallel resistors that meet at x1.

We split the budget by hand runs of the offset deck on copies of the extracted netlist from that run, with the kit's `mm_ok=0` on every device outside one group. Each group's 30 samples draw different numbers, because the random sequence follows the devices left with mismatch, so each figure carries its own 13 % error.

| Group with mismatch | Input offset sigma (mV) |
| --- | --- |
| Pair npn13G2 | 1.00 |
| Level shift after int1 (`sp_lshift` and its loads) | 0.29 |
| Rc | 0.23 |
| Re/2 | 0.19 |
| Rpos1 | 0.065 |
| Rin1 and Rd1 | 0.060 |
| Rres, tail, cascodes, switches, bias, DAC | under 0.005 each |

Hand runs of the schematic at tt with the kit's mismatch libraries (`benches/hand_run` with `tt_mismatch`, seeds 1 to 400) pin the pair's share down:

| Pair instances a side | Pair mismatch alone, 400 seeds (mV) |
| --- | --- |
| 40 | 1.38 |
| 48 | 1.23 |
| 56 | 1.17 |

Everything but the pair gave 0.48 mV over 120 seeds, so 56 a side leaves about 1.26 mV in expectation against 1.46 mV with 40. We chose 56 rather than 48 (1.32 mV), because a 30-sample sigma spreads by about 13 %, and 48 a side would miss the aim in about one draw of seven against one of fourteen with 56.

The change puts 56 instances a side at 0.71 uA each, with the tail, Re and the gain unchanged (mean gain_dc 22.6 and 22.5 over 120 schematic seeds at 40 and 56). `signoff sim signoff/sinter_pair.toml offset --corner tt` on the extracted integrator gives 1.314 mV with the fixed seeds. That sigma of 30 samples carries about 13 % standard error (about 0.17 mV). The array is 26.8 um wider and adds about 10 fF of base strap to each x1 node.

With Rin1 at 100 kohm and the 1.627 pF unit the same command gives 1.561 mV, over the aim. The ratio of input to pair offset is 2.39 against 2.32 before, and the pair's own spread in this draw is 0.65 mV against 0.51 mV. The extracted netlist lists its devices in another order than before, so the fixed seeds draw other numbers. Hand runs of the schematic offset deck (`benches/hand_run` with `tt_mismatch`, seeds 1 to 150, one run of each design per seed, 149 pairs where both ran) gave 1.343 mV before the rescale and 1.340 mV after, with a slope of 0.997 between the paired samples, so the design's offset did not move. The aim stays listed in `signoff/pending` (`offset_aim`).

## Results on the extracted integrator

The models configuration simulates this extracted integrator with the other blocks as schematics.

| Figure | tt | slow_cold | fast_hot |
| --- | --- | --- | --- |
| Noise, 100 Hz to 20 kHz, estimate from .noise (uV rms) | 13.3 | 12.2 | 13.7 |
| Noise, worst of -40 and 85 C, 3.0 and 3.6 V at the corner's process (uV rms) | 15.2 | 17.6 | 13.7 |
| Offset, sigma of 30 samples (mV) | 1.56 | | |
| Trim code | 7 | 2 | 13 |
| f_u after trim at 27 C (%) | -1.42 | -2.08 | +0.80 |
| f_u untrimmed at 27 C (%) | -1.42 | -18.58 | +21.39 |
| f_u at -40 C with the 27 C code (%) | -0.16 | -0.58 | +1.93 |
| f_u at 85 C with the 27 C code (%) | -2.73 | -3.60 | -0.41 |

Every figure comes from the `.ci/run` of commit d54af50 on a clean clone. `signoff run signoff/sinter_pair_int1.toml` passed drc, lvs, pex and the noise row on this layout in the same run. Codes 2 and 13 leave two spare codes on each side, as they did with Rin1 at 150 kohm, and the worst residual after trim at slow_cold fell from 2.999 to 2.851 %, because the procedure's prediction error there fell from -0.92 to -0.77 %.

## Planted layout fault

`tests/faults/pair_unit_wrong_side.patch` wires one side-N unit of the pair array (row 4, column 5) to side P, so side P has 57 devices and side N 55. LVS must fail on it, and the int1 run above reports it caught by lvs.
