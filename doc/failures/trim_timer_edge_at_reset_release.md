# Trim timer counts from the release of TRST_N

## Symptom
In the first run of `benches/logic/logic.py` (Icarus 13.0, RTL), three of 337 cases failed, all with TRST_N pulsed while START was still high. With a reset in the middle of a count and TRIP rising 190 periods after the release, the timer raised DONE with a count of 190, which the trim procedure would have taken as a valid replica time. With TRIP or START still high after a finished count, a reset started a new count that ran on to 1023.

## Cause
Both synchronisers were reset to zeros. The edge detector then saw a START that was high through the reset as a new rising edge two periods after the release, so the count ran from the release of TRST_N and not from START.

## Fix
The synchroniser registers of START and TRIP reset to ones. A level that is high when TRST_N is released gives no edge, and the timer waits until START has been sampled low and then high. START low at the release behaves as before. The rerun of `logic.py` gives `failures = 0` in 337 cases and `unknown_outputs = 0`.

The six registers now need a set, so synthesis must map them to a flop with an asynchronous set or to a reset flop with inverted data.
