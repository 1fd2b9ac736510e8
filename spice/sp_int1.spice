.subckt sp_int1 inp inn dacp dacn fbp fbn resp resn xp xn outp outn t0 t1 t2 t3 vtail vcas clamp vdda vssa

* SUMMING NODE
XRINP inp xp vssa rppd w=1u l=384u b=0          ; Rin1 100 kohm, for the noise at the slow process and 85 C
XRINN inn xn vssa rppd w=1u l=384u b=0
XRDP dacp xp vssa rppd w=1u l=384u b=0          ; Rd1 = Rin1, full scale 1.0 V
XRDN dacn xn vssa rppd w=1u l=384u b=0
XRPOSP fbp xp vssa rppd w=0.5u l=650u b=0       ; Rpos1 338 kohm, leak compensation beta near 0.84
XRPOSN fbn xn vssa rppd w=0.5u l=650u b=0
XRRESP resp xp vssa rppd w=0.5u l=4221u b=0     ; Rres 2.2 Mohm, Rin1/Rres = 0.045 puts the NTF zeros at 11.5 kHz
XRRESN resn xn vssa rppd w=0.5u l=4221u b=0

* INTEGRATING CAPACITOR
* C1 is floating, so the time constant is 2 Rin1 C1. Equal units of half an
* LSB, 44 fixed and 2 per LSB, so C(code) = C_span (44/60 + code/30), C_span = 97.6 pF.
XC1P1 xp xn cap_cmim w=32.88u l=32.88u          ; unit 1.627 pF, so that C(7) = 58 units keeps f_u at 60 kHz
XC1P2 xp xn cap_cmim w=32.88u l=32.88u
XC1P3 xp xn cap_cmim w=32.88u l=32.88u
XC1P4 xp xn cap_cmim w=32.88u l=32.88u
XC1P5 xp xn cap_cmim w=32.88u l=32.88u
XC1P6 xp xn cap_cmim w=32.88u l=32.88u
XC1P7 xp xn cap_cmim w=32.88u l=32.88u
XC1P8 xp xn cap_cmim w=32.88u l=32.88u
XC1P9 xp xn cap_cmim w=32.88u l=32.88u
XC1P10 xp xn cap_cmim w=32.88u l=32.88u
XC1P11 xp xn cap_cmim w=32.88u l=32.88u
XC1P12 xp xn cap_cmim w=32.88u l=32.88u
XC1P13 xp xn cap_cmim w=32.88u l=32.88u
XC1P14 xp xn cap_cmim w=32.88u l=32.88u
XC1P15 xp xn cap_cmim w=32.88u l=32.88u
XC1P16 xp xn cap_cmim w=32.88u l=32.88u
XC1P17 xp xn cap_cmim w=32.88u l=32.88u
XC1P18 xp xn cap_cmim w=32.88u l=32.88u
XC1P19 xp xn cap_cmim w=32.88u l=32.88u
XC1P20 xp xn cap_cmim w=32.88u l=32.88u
XC1P21 xp xn cap_cmim w=32.88u l=32.88u
XC1P22 xp xn cap_cmim w=32.88u l=32.88u
XC1N1 xn xp cap_cmim w=32.88u l=32.88u
XC1N2 xn xp cap_cmim w=32.88u l=32.88u
XC1N3 xn xp cap_cmim w=32.88u l=32.88u
XC1N4 xn xp cap_cmim w=32.88u l=32.88u
XC1N5 xn xp cap_cmim w=32.88u l=32.88u
XC1N6 xn xp cap_cmim w=32.88u l=32.88u
XC1N7 xn xp cap_cmim w=32.88u l=32.88u
XC1N8 xn xp cap_cmim w=32.88u l=32.88u
XC1N9 xn xp cap_cmim w=32.88u l=32.88u
XC1N10 xn xp cap_cmim w=32.88u l=32.88u
XC1N11 xn xp cap_cmim w=32.88u l=32.88u
XC1N12 xn xp cap_cmim w=32.88u l=32.88u
XC1N13 xn xp cap_cmim w=32.88u l=32.88u
XC1N14 xn xp cap_cmim w=32.88u l=32.88u
XC1N15 xn xp cap_cmim w=32.88u l=32.88u
XC1N16 xn xp cap_cmim w=32.88u l=32.88u
XC1N17 xn xp cap_cmim w=32.88u l=32.88u
XC1N18 xn xp cap_cmim w=32.88u l=32.88u
XC1N19 xn xp cap_cmim w=32.88u l=32.88u
XC1N20 xn xp cap_cmim w=32.88u l=32.88u
XC1N21 xn xp cap_cmim w=32.88u l=32.88u
XC1N22 xn xp cap_cmim w=32.88u l=32.88u

* TRIM BANK
* Each bit is split into two halves of opposite orientation, so that x1p and x1n
* see the same plates and switch junctions. An open unit leaves its plate floating,
* because grounding it would add the same differential load as a closed one.
XCB0P1 xp b0p cap_cmim w=32.88u l=32.88u          ; bit 0 half, 1 unit
XMB0P b0p t0 xn vssa sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u ; 2u per unit switched, far below a unit's 1.6 Mohm at 60 kHz
XCB0N1 xn b0n cap_cmim w=32.88u l=32.88u
XMB0N b0n t0 xp vssa sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u
XCB1P1 xp b1p cap_cmim w=32.88u l=32.88u          ; bit 1 half, 2 units
XCB1P2 xp b1p cap_cmim w=32.88u l=32.88u
XMB1P b1p t1 xn vssa sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
XCB1N1 xn b1n cap_cmim w=32.88u l=32.88u
XCB1N2 xn b1n cap_cmim w=32.88u l=32.88u
XMB1N b1n t1 xp vssa sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
XCB2P1 xp b2p cap_cmim w=32.88u l=32.88u          ; bit 2 half, 4 units
XCB2P2 xp b2p cap_cmim w=32.88u l=32.88u
XCB2P3 xp b2p cap_cmim w=32.88u l=32.88u
XCB2P4 xp b2p cap_cmim w=32.88u l=32.88u
XMB2P b2p t2 xn vssa sg13_hv_nmos w=8u l=0.45u ng=1 ad=3.84p as=3.84p pd=16.96u ps=16.96u
XCB2N1 xn b2n cap_cmim w=32.88u l=32.88u
XCB2N2 xn b2n cap_cmim w=32.88u l=32.88u
XCB2N3 xn b2n cap_cmim w=32.88u l=32.88u
XCB2N4 xn b2n cap_cmim w=32.88u l=32.88u
XMB2N b2n t2 xp vssa sg13_hv_nmos w=8u l=0.45u ng=1 ad=3.84p as=3.84p pd=16.96u ps=16.96u
XCB3P1 xp b3p cap_cmim w=32.88u l=32.88u          ; bit 3 half, 8 units
XCB3P2 xp b3p cap_cmim w=32.88u l=32.88u
XCB3P3 xp b3p cap_cmim w=32.88u l=32.88u
XCB3P4 xp b3p cap_cmim w=32.88u l=32.88u
XCB3P5 xp b3p cap_cmim w=32.88u l=32.88u
XCB3P6 xp b3p cap_cmim w=32.88u l=32.88u
XCB3P7 xp b3p cap_cmim w=32.88u l=32.88u
XCB3P8 xp b3p cap_cmim w=32.88u l=32.88u
XMB3P b3p t3 xn vssa sg13_hv_nmos w=16u l=0.45u ng=2 ad=3.84p as=7.68p pd=17.92u ps=35.84u
XCB3N1 xn b3n cap_cmim w=32.88u l=32.88u
XCB3N2 xn b3n cap_cmim w=32.88u l=32.88u
XCB3N3 xn b3n cap_cmim w=32.88u l=32.88u
XCB3N4 xn b3n cap_cmim w=32.88u l=32.88u
XCB3N5 xn b3n cap_cmim w=32.88u l=32.88u
XCB3N6 xn b3n cap_cmim w=32.88u l=32.88u
XCB3N7 xn b3n cap_cmim w=32.88u l=32.88u
XCB3N8 xn b3n cap_cmim w=32.88u l=32.88u
XMB3N b3n t3 xp vssa sg13_hv_nmos w=16u l=0.45u ng=2 ad=3.84p as=7.68p pd=17.92u ps=35.84u

* PAIR
* 56 separate instances a side, because the kit draws area mismatch per instance
* and m= or a large Nx would not average it. 0.71 uA each.
* Self-heating is the kit's default, as in the extracted layout, which has no selft.
XQP1 cp xp ep vssa npn13G2 Nx=1
XQP2 cp xp ep vssa npn13G2 Nx=1
XQP3 cp xp ep vssa npn13G2 Nx=1
XQP4 cp xp ep vssa npn13G2 Nx=1
XQP5 cp xp ep vssa npn13G2 Nx=1
XQP6 cp xp ep vssa npn13G2 Nx=1
XQP7 cp xp ep vssa npn13G2 Nx=1
XQP8 cp xp ep vssa npn13G2 Nx=1
XQP9 cp xp ep vssa npn13G2 Nx=1
XQP10 cp xp ep vssa npn13G2 Nx=1
XQP11 cp xp ep vssa npn13G2 Nx=1
XQP12 cp xp ep vssa npn13G2 Nx=1
XQP13 cp xp ep vssa npn13G2 Nx=1
XQP14 cp xp ep vssa npn13G2 Nx=1
XQP15 cp xp ep vssa npn13G2 Nx=1
XQP16 cp xp ep vssa npn13G2 Nx=1
XQP17 cp xp ep vssa npn13G2 Nx=1
XQP18 cp xp ep vssa npn13G2 Nx=1
XQP19 cp xp ep vssa npn13G2 Nx=1
XQP20 cp xp ep vssa npn13G2 Nx=1
XQP21 cp xp ep vssa npn13G2 Nx=1
XQP22 cp xp ep vssa npn13G2 Nx=1
XQP23 cp xp ep vssa npn13G2 Nx=1
XQP24 cp xp ep vssa npn13G2 Nx=1
XQP25 cp xp ep vssa npn13G2 Nx=1
XQP26 cp xp ep vssa npn13G2 Nx=1
XQP27 cp xp ep vssa npn13G2 Nx=1
XQP28 cp xp ep vssa npn13G2 Nx=1
XQP29 cp xp ep vssa npn13G2 Nx=1
XQP30 cp xp ep vssa npn13G2 Nx=1
XQP31 cp xp ep vssa npn13G2 Nx=1
XQP32 cp xp ep vssa npn13G2 Nx=1
XQP33 cp xp ep vssa npn13G2 Nx=1
XQP34 cp xp ep vssa npn13G2 Nx=1
XQP35 cp xp ep vssa npn13G2 Nx=1
XQP36 cp xp ep vssa npn13G2 Nx=1
XQP37 cp xp ep vssa npn13G2 Nx=1
XQP38 cp xp ep vssa npn13G2 Nx=1
XQP39 cp xp ep vssa npn13G2 Nx=1
XQP40 cp xp ep vssa npn13G2 Nx=1
XQP41 cp xp ep vssa npn13G2 Nx=1
XQP42 cp xp ep vssa npn13G2 Nx=1
XQP43 cp xp ep vssa npn13G2 Nx=1
XQP44 cp xp ep vssa npn13G2 Nx=1
XQP45 cp xp ep vssa npn13G2 Nx=1
XQP46 cp xp ep vssa npn13G2 Nx=1
XQP47 cp xp ep vssa npn13G2 Nx=1
XQP48 cp xp ep vssa npn13G2 Nx=1
XQP49 cp xp ep vssa npn13G2 Nx=1
XQP50 cp xp ep vssa npn13G2 Nx=1
XQP51 cp xp ep vssa npn13G2 Nx=1
XQP52 cp xp ep vssa npn13G2 Nx=1
XQP53 cp xp ep vssa npn13G2 Nx=1
XQP54 cp xp ep vssa npn13G2 Nx=1
XQP55 cp xp ep vssa npn13G2 Nx=1
XQP56 cp xp ep vssa npn13G2 Nx=1

XQN1 cn xn en vssa npn13G2 Nx=1
XQN2 cn xn en vssa npn13G2 Nx=1
XQN3 cn xn en vssa npn13G2 Nx=1
XQN4 cn xn en vssa npn13G2 Nx=1
XQN5 cn xn en vssa npn13G2 Nx=1
XQN6 cn xn en vssa npn13G2 Nx=1
XQN7 cn xn en vssa npn13G2 Nx=1
XQN8 cn xn en vssa npn13G2 Nx=1
XQN9 cn xn en vssa npn13G2 Nx=1
XQN10 cn xn en vssa npn13G2 Nx=1
XQN11 cn xn en vssa npn13G2 Nx=1
XQN12 cn xn en vssa npn13G2 Nx=1
XQN13 cn xn en vssa npn13G2 Nx=1
XQN14 cn xn en vssa npn13G2 Nx=1
XQN15 cn xn en vssa npn13G2 Nx=1
XQN16 cn xn en vssa npn13G2 Nx=1
XQN17 cn xn en vssa npn13G2 Nx=1
XQN18 cn xn en vssa npn13G2 Nx=1
XQN19 cn xn en vssa npn13G2 Nx=1
XQN20 cn xn en vssa npn13G2 Nx=1
XQN21 cn xn en vssa npn13G2 Nx=1
XQN22 cn xn en vssa npn13G2 Nx=1
XQN23 cn xn en vssa npn13G2 Nx=1
XQN24 cn xn en vssa npn13G2 Nx=1
XQN25 cn xn en vssa npn13G2 Nx=1
XQN26 cn xn en vssa npn13G2 Nx=1
XQN27 cn xn en vssa npn13G2 Nx=1
XQN28 cn xn en vssa npn13G2 Nx=1
XQN29 cn xn en vssa npn13G2 Nx=1
XQN30 cn xn en vssa npn13G2 Nx=1
XQN31 cn xn en vssa npn13G2 Nx=1
XQN32 cn xn en vssa npn13G2 Nx=1
XQN33 cn xn en vssa npn13G2 Nx=1
XQN34 cn xn en vssa npn13G2 Nx=1
XQN35 cn xn en vssa npn13G2 Nx=1
XQN36 cn xn en vssa npn13G2 Nx=1
XQN37 cn xn en vssa npn13G2 Nx=1
XQN38 cn xn en vssa npn13G2 Nx=1
XQN39 cn xn en vssa npn13G2 Nx=1
XQN40 cn xn en vssa npn13G2 Nx=1
XQN41 cn xn en vssa npn13G2 Nx=1
XQN42 cn xn en vssa npn13G2 Nx=1
XQN43 cn xn en vssa npn13G2 Nx=1
XQN44 cn xn en vssa npn13G2 Nx=1
XQN45 cn xn en vssa npn13G2 Nx=1
XQN46 cn xn en vssa npn13G2 Nx=1
XQN47 cn xn en vssa npn13G2 Nx=1
XQN48 cn xn en vssa npn13G2 Nx=1
XQN49 cn xn en vssa npn13G2 Nx=1
XQN50 cn xn en vssa npn13G2 Nx=1
XQN51 cn xn en vssa npn13G2 Nx=1
XQN52 cn xn en vssa npn13G2 Nx=1
XQN53 cn xn en vssa npn13G2 Nx=1
XQN54 cn xn en vssa npn13G2 Nx=1
XQN55 cn xn en vssa npn13G2 Nx=1
XQN56 cn xn en vssa npn13G2 Nx=1
XREP ep tail vssa rppd w=4u l=12u b=0           ; Re/2 0.8 kohm, gain with re = 2 R_E / ln 8 is a resistor ratio
XREN en tail vssa rppd w=4u l=12u b=0

* TAIL
* Eight units of npn13G2 Nx=8 with 5.38 kohm each against the Nx=1 reference,
* 10 uA a unit and 80 uA in all, proportional to absolute temperature.
XQT1 tail vtail et1 vssa npn13G2 Nx=8
XRT1 et1 vssa vssa rppd w=1u l=20.4u b=0
XQT2 tail vtail et2 vssa npn13G2 Nx=8
XRT2 et2 vssa vssa rppd w=1u l=20.4u b=0
XQT3 tail vtail et3 vssa npn13G2 Nx=8
XRT3 et3 vssa vssa rppd w=1u l=20.4u b=0
XQT4 tail vtail et4 vssa npn13G2 Nx=8
XRT4 et4 vssa vssa rppd w=1u l=20.4u b=0
XQT5 tail vtail et5 vssa npn13G2 Nx=8
XRT5 et5 vssa vssa rppd w=1u l=20.4u b=0
XQT6 tail vtail et6 vssa npn13G2 Nx=8
XRT6 et6 vssa vssa rppd w=1u l=20.4u b=0
XQT7 tail vtail et7 vssa npn13G2 Nx=8
XRT7 et7 vssa vssa rppd w=1u l=20.4u b=0
XQT8 tail vtail et8 vssa npn13G2 Nx=8
XRT8 et8 vssa vssa rppd w=1u l=20.4u b=0

* TAIL CLAMP
XMCL tail clamp vssa vssa sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u ; parks the tail node while IBIAS is absent

* CASCODES AND LOADS
* The cascode holds the pair's Vce near 0.8 V, so the npn13G2 never sees the
* supply span. outp is taken from the n side, so that outp - outn follows xp - xn.
XMCP outn vcas cp vssa sg13_hv_nmos w=20u l=1u ng=2 ad=4.8p as=9.6p pd=20.96u ps=41.92u
XMCN outp vcas cn vssa sg13_hv_nmos w=20u l=1u ng=2 ad=4.8p as=9.6p pd=20.96u ps=41.92u
XRCP vdda outn vssa rppd w=2u l=138u b=0          ; Rc 18 kohm, Ic Rc near 0.95 V with the divider current
XRCN vdda outp vssa rppd w=2u l=138u b=0
.ends
