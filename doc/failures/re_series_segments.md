# Emitter resistors split in series

## Symptom
With Re/2 drawn as two 5.865 um segments in series a side, LVS failed: `XREP is rppd W=4 L=12 in the schematic and W=4 L=11.73 in the layout`, and the same for XREN.

## Cause
Every rppd segment carries two end resistances of 35 ohm um / w. The long chains (Rres, Rpos, Rin1, Rd1, Rc) are drawn 0.269 um shorter per extra segment, so that the chain simulates at the schematic's value, and the merged length stays within 1% of it. Re/2 is only three squares long, so the same correction takes 2.25% off its length and LVS refuses it. Without the correction the two ends would add 2.2% to Re and move the pair gain by about as much.

## Fix
Re/2 is now two halves of w = 2 um and l = 12 um in parallel, PNNP on the axis. Parallel halves have the same end resistance as the single resistor, and LVS merges them to W = 4, L = 12.
