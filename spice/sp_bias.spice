.subckt sp_bias ibias vcas vrefp vrefn thp thn vdda vssa

* MIRROR REFERENCE
* The tails in sp_int1 and sp_int2 share this base and carry their own emitter
* resistors, so each tail unit gives Vt ln(8) / 5.38 kohm.
XQREF ibias ibias vssa vssa npn13G2 Nx=1 selft=0 ; 10 uA from the bench, Vbe near 0.73 V
XCREF ibias vssa cap_cmim w=26u l=26u           ; 1 pF, holds the tail bases against base-current steps

* CASCODE GATE
* A divider of VDDA, so that the loads and the cascode sources move together
* with the supply and the pair keeps Vce between 0.45 and 1.1 V from 3.0 to 3.6 V.
XRCT vdda vcas vssa rppd w=0.5u l=203u b=0      ; 106 kohm, with the bottom 5 uA at 3.3 V
XRCB vcas vssa vssa rppd w=0.5u l=1066u b=0     ; 555 kohm, vcas = 0.84 VDDA
XCCAS vcas vssa cap_cmim w=20u l=20u            ; 0.6 pF, holds vcas against cascode gate kick

* QUANTIZER THRESHOLD
* Taps at the VREF common mode plus and minus 20 mV, so Vth = 0.04 (VREFP - VREFN)
* and full scale and threshold move together.
XRTHT vrefp thp vssa rppd w=1u l=148u b=0       ; 38.4 kohm
XRTHM thp thn vssa rppd w=2u l=24.6u b=0        ; 3.2 kohm
XRTHB thn vrefn vssa rppd w=1u l=148u b=0       ; 38.4 kohm
.ends
