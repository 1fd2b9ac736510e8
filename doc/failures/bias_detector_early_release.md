# Park released before the tails were up

## Symptom

With the IBIAS copy (XQD) alone deciding, the bias-absent transient at slow_cold released the park about 1 us before the tail reference had come up, while IBIAS rose at 2 uA/us. In that time the tails were nearly off and the cascodes were on again, so the int2 tail node rose to 1.21 V and that tail reached 1.32 V collector-emitter.

## Cause

At -40 C the delta-Vbe cells start slowly, because 1.25 uA has to pull each pmos gate node and its capacitor to VDDA down by about 1 V, while XQD switches as soon as IBIAS passes about 1 uA. A partial tail current is the same hazard as none. In a transient at fast_hot with the clamps held off and the tail reference driven from a current ramp, the int2 tail exceeded 1.5 V below about 22% of its design current, sat near 1.3 V from 35% to 60% and fell to 1.1 V at full current.

## Fix

The pull-down of dn runs through XMND as well, whose gate det is a copy of the tail reference current (one pmos unit into 1.46 Mohm). The park releases only when XQD conducts and det has passed about 0.7 V, which is 38%, 54% and 28% of its biased value at tt, slow_cold and fast_hot (a DC sweep of det in sp_bias). With that, the same transient at slow_cold gives 0.77 V as the largest Vce of the int2 tail.
