# Comparator kickback from a dynamic input pair

## Symptom

The first comparator was a StrongARM with the signal pair and the threshold pair (20u/2u each, sized for offset) working straight into the latch. With both comparators on one 25 kohm source, each decision drew about 360 fC through the source resistor and the reset returned it. The input node dipped by about 0.3 V at the clock edge and was kicked up to 4.1 V at reset.

## Cause

A StrongARM input device is cut off during reset and fully inverted once its drain and source collapse at the end of the decision. Its whole channel charge, about Cox W L (Vgs - Vt), therefore moves through the input source twice per period. At the gate area that the offset needs, this is a few hundred fC. At reset the source node follows the rising drain, and the gate is pulled up with it.

## Fix

Dummy devices with their source and drain on the clock took the net charge down to about 25 fC per node, but they did nothing for the trip-point error (see `comp_trip_common_mode.md`). We moved to a static preamplifier in front of a small StrongARM instead. Its input devices hold one operating point, so the charge per decision fell to about 0.2 fC per node (`comp_delay.sp`, `kick_fc`).
