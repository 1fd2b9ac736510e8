# Replica trip pulse at enable

## Symptom
In the first replica run at tt with swap low, TRIP rose 21 ns after EN, long before START. The deck's first rising edge of TRIP therefore came 2 us before START and the trip time read as negative. With swap high the same run gave 8.19 us as expected.

## Cause
While EN is low the comparator is held off with its second-stage output pulled to VSSA. With swap low that level reads as "ramp above threshold", so the output gate, which was enabled by EN alone, passed a high level until the first stage had biased up and flipped the decision back. The trim timer would take such a pulse as a trip if its count started early.

## Fix
The output gate is now enabled by EN and START together (the `started` node, the inverse of the NAND that also drives the charge and discharge switches). TRIP stays below 1 mV before START in the replica deck at tt, slow_cold and fast_hot (`glitch_v`), and the trip times are unchanged.
