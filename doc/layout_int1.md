# Drawn first integrator

`layout/sp_int1.py` draws `sp_int1` with klayout.db from the kit's PCells (rppd, cmim, the sg13_hv MOS) and the kit's npn13G2 cells, and writes `build/gds/sp_int1.gds` (`make layout`). The cell is 370.7 um wide and 464.6 um high (0.172 mm2). `layout/plot.py` makes `doc/plots/sp_int1_layout.png` from that GDS.

![sp_int1 layout](plots/sp_int1_layout.png)

## Floorplan

- The resistor block runs along the bottom edge: Rres and Rpos of each side as plain chains mirrored about the block's axis, and Rin1 and Rd1 as five equal segments a side, interdigitated PNNP with their partners. Each chain has one pin at its far end and meets its x1 node on Metal4.
- The pair array sits right of the resistors: 8 x 10 npn13G2 with side P where row plus column is even, inside a ring of 40 dummies tied to the substrate. A dummy is the kit's npn13G2 cell without its emitter window and emitter contact, so it matches its neighbours' surroundings but extracts as no device (`doc/failures/extracted_dummy_self_heating.md`). The two Re/2 halves of each side lie on the array's axis, PNNP, and the eight tail units (npn13G2 Nx=8) form two rows of four centred on the same axis, with their emitter resistors below.
- The cascodes and the Rc chains (two segments a side, PNNP) sit to the right of the pair array.
- The capacitor array fills the top: 8 x 10 sites of the 27.235 um unit (1.117 pF), with the 44 fixed units in both orientations, the two halves of each bit, and 6 inner dummies. The upper half is the lower half turned about the centre with the orientations and the bit halves exchanged, so both are common-centroid. A ring of dummy plates, tied to the substrate, surrounds the array.
- The bank switches form one row between the pair and the capacitor array, and x1p and x1n reach every part through two spines on TopMetal1.

## Extraction

`signoff extract signoff/sinter_pair.toml sp_int1` of this layout gives 0.79 pF between x1p and x1n, and 0.51 pF (x1p) and 0.42 pF (x1n) to VSSA, beside smaller couplings to the bank's switch nodes. That is well over the aim of 100 fF on each x1 node. The trim procedure (`measure/trim.py`) reads the wiring from the netlist that the run simulates and counts the capacitance between x1p and x1n plus a quarter of each node's other wiring as floating capacitance, 1.14 pF in all. That moves the code picked at tt from 7 to 6. The schematic has no such wiring.

## Results on the extracted integrator

The models configuration simulates this extracted integrator with the other blocks as schematics. These figures come from the `.ci/run` on a clean clone of commit ed43042.

| Figure | tt | slow_cold | fast_hot |
| --- | --- | --- | --- |
| Noise, 100 Hz to 20 kHz, estimate from .noise (uV rms) | 16.8 | 15.3 | 17.1 |
| Offset, sigma of 30 samples (mV) | 1.50 | | |
| Trim code | 6 | 1 | 13 |
| f_u after trim at 27 C (%) | +0.78 | +0.67 | +0.02 |
| f_u untrimmed at 27 C (%) | -2.6 | -19.5 | +19.8 |
| f_u at -40 C with the 27 C code (%) | +2.08 | +2.24 | +1.15 |
| f_u at 85 C with the 27 C code (%) | -0.59 | -0.94 | -1.20 |

Code 1 at slow_cold leaves one spare code below it. The offset sigma is 1.5003 mV, a hair over the aim of 1.5 mV, while the specification's 2 mV is met. With the shorted dummies still extracted as devices, an earlier `signoff sim` gave 1.60 mV, because the mismatch draws follow the devices in the netlist. DRC, LVS and extraction are judged by `signoff run signoff/sinter_pair_int1.toml`, which passed in the same run.

## Planted layout fault

`tests/faults/pair_unit_wrong_side.patch` wires one side-N unit of the pair array (row 4, column 5) to side P, so side P has 41 devices and side N 39. LVS must fail on it.
