.subckt sp_bias ibias vcas vrefp vrefn thp thn vtail clamp vdda vssa

* MIRROR REFERENCE
* selft=0 on every npn13G2, as in int2 (see the pair of sp_int2).
XQREF ibias ibias vssa vssa npn13G2 Nx=1 selft=0 ; 10 uA from the bench, Vbe near 0.73 V
XCREF ibias vssa cap_cmim w=26u l=26u           ; 1 pF, holds the bases against base-current steps

* FIRST DELTA-VBE CELL
* Three cells in cascade, each giving about Vt ln(n Iin/Iout)/R. A constant IBIAS moves
* the log argument of the first cell with temperature and rppd, and each later cell
* divides that error by about 1 + its own log term, so the tails follow Vt/rppd.
XQA1 ca ibias ea vssa npn13G2 Nx=8 selft=0      ; n = 32 in all, 1.25 uA
XQA2 ca ibias ea vssa npn13G2 Nx=8 selft=0
XQA3 ca ibias ea vssa npn13G2 Nx=8 selft=0
XQA4 ca ibias ea vssa npn13G2 Nx=8 selft=0
XRA ea vssa vssa rppd w=0.5u l=224u b=0         ; 114 kohm, Vt ln(256) at 1.25 uA
XMCA pa vlow ca vssa sg13_hv_nmos w=20u l=1u ng=2 ad=4.8p as=9.6p pd=20.96u ps=41.92u ; holds ca below vlow
XMPA pa pa vdda vdda sg13_hv_pmos w=4u l=4u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u ; mirror unit, long for matching
XCPA vdda pa cap_cmim w=15u l=15u             ; 0.34 pF, gate follows VDDA steps

* SECOND DELTA-VBE CELL
XMPB rb pa vdda vdda sg13_hv_pmos w=4u l=4u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
XQRB rb rb vssa vssa npn13G2 Nx=1 selft=0
XQB1 cb rb eb vssa npn13G2 Nx=8 selft=0      ; n = 32 in all
XQB2 cb rb eb vssa npn13G2 Nx=8 selft=0
XQB3 cb rb eb vssa npn13G2 Nx=8 selft=0
XQB4 cb rb eb vssa npn13G2 Nx=8 selft=0
XRB eb vssa vssa rppd w=0.5u l=146u b=0         ; 74 kohm, sets the tail units to 10 uA at tt
XMCB pb vlow cb vssa sg13_hv_nmos w=20u l=1u ng=2 ad=4.8p as=9.6p pd=20.96u ps=41.92u
XMPC pb pb vdda vdda sg13_hv_pmos w=4u l=4u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
XCPB vdda pb cap_cmim w=15u l=15u

* TAIL REFERENCE
* The tails in sp_int1 and sp_int2 are the third cell, npn13G2 Nx=8 with 5.38 kohm
* against XQRT, 10 uA a unit from 10 uA here.
XMPT1 vtail pb vdda vdda sg13_hv_pmos w=4u l=4u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
XMPT2 vtail pb vdda vdda sg13_hv_pmos w=4u l=4u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
XMPT3 vtail pb vdda vdda sg13_hv_pmos w=4u l=4u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
XMPT4 vtail pb vdda vdda sg13_hv_pmos w=4u l=4u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
XMPT5 vtail pb vdda vdda sg13_hv_pmos w=4u l=4u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
XMPT6 vtail pb vdda vdda sg13_hv_pmos w=4u l=4u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
XMPT7 vtail pb vdda vdda sg13_hv_pmos w=4u l=4u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
XMPT8 vtail pb vdda vdda sg13_hv_pmos w=4u l=4u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
XQRT vtail vtail vssa vssa npn13G2 Nx=1 selft=0
XCTAIL vtail vssa cap_cmim w=26u l=26u          ; 1 pF, holds the tail bases against base-current steps

* BIAS DETECTOR
* dn is pulled low only while IBIAS flows in XQD and the second cell already drives
* det. Otherwise clamp goes to VDDA and parks both integrators with their tail nodes
* and vcas at VSSA, because a pair left without tail current lets its tail node follow
* the summing node up to about 1.8 V, and a cascode left on lets the collector of a
* pair side that is off rise towards vcas.
XMPD det pb vdda vdda sg13_hv_pmos w=4u l=4u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
XRD det vssa vssa rppd w=0.5u l=2880u b=0       ; 1.46 Mohm, det near 1.8 V at tt
XQD dc ibias vssa vssa npn13G2 Nx=1 selft=0     ; copy of IBIAS, trips near 1 uA
XMCD dx vlow dc vssa sg13_hv_nmos w=8u l=1u ng=1 ad=3.84p as=3.84p pd=16.96u ps=16.96u ; holds XQD below vlow, wide for its Vce at 10 uA
XMKD vdda vlow dx vssa sg13_hv_nmos w=8u l=1u ng=1 ad=3.84p as=3.84p pd=16.96u ps=16.96u ; takes the excess of IBIAS over the pull-up, so XQD stays out of saturation
XMND dn det dx vssa sg13_hv_nmos w=2u l=1u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u
XRPU vdda dn vssa rppd w=0.5u l=3840u b=0       ; 1.95 Mohm, 1.7 uA while biased
XMP1 run dn vdda vdda sg13_hv_pmos w=1u l=1u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMN1 run dn vssa vssa sg13_hv_nmos w=1u l=1u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMP2 clamp run vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u
XMN2 clamp run vssa vssa sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XMCV vcas clamp vssa vssa sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u ; 35 uA from the divider while parked

* CASCODE GATE
* A divider of VDDA, so that the loads and the cascode sources move together
* with the supply and the pair keeps Vce between 0.45 and 1.1 V from 3.0 to 3.6 V.
XRCT vdda vcas vssa rppd w=0.5u l=203u b=0      ; 106 kohm, with the bottom 5 uA at 3.3 V
XRCB vcas vssa vssa rppd w=0.5u l=1066u b=0     ; 555 kohm, vcas = 0.84 VDDA
XCCAS vcas vssa cap_cmim w=20u l=20u            ; 0.6 pF, holds vcas against cascode gate kick

* CELL CASCODE GATE
* A divider of its own, because vcas is pulled to VSSA while parked and the cells
* must still start when IBIAS arrives.
XRLT vdda vlow vssa rppd w=0.5u l=2908u b=0     ; 1.48 Mohm
XRLB vlow vssa vssa rppd w=0.5u l=1708u b=0     ; 0.87 Mohm, vlow = 0.37 VDDA keeps the cell Vce under 1.4 V
XCLOW vlow vssa cap_cmim w=15u l=15u

* QUANTIZER THRESHOLD
* Taps at the VREF common mode plus and minus 20 mV, so Vth = 0.04 (VREFP - VREFN)
* and full scale and threshold move together.
XRTHT vrefp thp vssa rppd w=1u l=148u b=0       ; 38.4 kohm
XRTHM thp thn vssa rppd w=2u l=24.6u b=0        ; 3.2 kohm
XRTHB thn vrefn vssa rppd w=1u l=148u b=0       ; 38.4 kohm
.ends
