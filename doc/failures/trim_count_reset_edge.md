# Trim count lost with the reset held from time zero

## Symptom
The first run of the trim count deck through d_cosim at tt never raised DONE, so the count could not be read, although the replica tripped at 8.24 us. COUNT stayed at zero while TCLK toggled. In that deck TRST_N was low from time zero and TCLK started 5 ns after START.

## Cause
`sp_trim_timer` resets on the falling edge of TRST_N. A reset that is low from time zero gives the simulator no edge, so every register of the timer stayed unknown. The first clock edges then shifted START into a synchroniser still holding unknown bits, the edge detector gave an unknown value instead of a one, and the count never started. A plain Icarus testbench with the same sequence ends with COUNT and DONE unknown. When TCLK ran a few periods before START, the synchroniser filled with zeros first and the count worked, which is why the small d_cosim decks tried before had counted. The RTL is correct for silicon, where the flops see the reset level.

## Fix
The count deck drives TRST_N high at time zero and pulls it low from 0.2 to 0.5 us, so the timer resets on a real edge. TCLK also starts 100 ns before START, as a tester would leave it running. In both the Icarus testbench and a small d_cosim deck the count then runs whether or not TCLK starts before START.
