.subckt sp_int1 inp inn dacp dacn fbp fbn resp resn xp xn outp outn t0 t1 t2 t3 vtail vcas clamp vdda vssa

* SUMMING NODE
XRINP inp xp vssa rppd w=1u l=576u b=0          ; Rin1 150 kohm, sets the thermal noise floor
XRINN inn xn vssa rppd w=1u l=576u b=0
XRDP dacp xp vssa rppd w=1u l=576u b=0          ; Rd1 = Rin1, full scale 1.0 V
XRDN dacn xn vssa rppd w=1u l=576u b=0
XRPOSP fbp xp vssa rppd w=0.5u l=991u b=0       ; Rpos1 510 kohm, leak compensation beta near 0.84
XRPOSN fbn xn vssa rppd w=0.5u l=991u b=0
XRRESP resp xp vssa rppd w=0.5u l=6360u b=0     ; Rres 3.3 Mohm, Rin1/Rres = 0.045 puts the NTF zeros at 11.5 kHz
XRRESN resn xn vssa rppd w=0.5u l=6360u b=0
XCWXP xp vssa cparasitic c=75f                  ; wire load estimate
XCWXN xn vssa cparasitic c=75f

* INTEGRATING CAPACITOR
* C1 is floating, so the time constant is 2 Rin1 C1. Fixed part 0.75 C_span,
* bank C_span/30 per LSB, C_span = 65.8 pF.
XC1A xp xn cap_cmim w=90.66u l=90.66u           ; 12.3 pF each, 49.3 pF in all
XC1B xn xp cap_cmim w=90.66u l=90.66u
XC1C xp xn cap_cmim w=90.66u l=90.66u
XC1D xn xp cap_cmim w=90.66u l=90.66u

* TRIM BANK
* Each bit is split into two halves of opposite orientation, so that x1p and x1n
* see the same plates and switch junctions. An open unit leaves its plate floating,
* because grounding it would add the same differential load as a closed one.
XCB0P xp b0p cap_cmim w=27.06u l=27.06u         ; bit 0 half, 1.1 pF
XMB0P b0p t0 xn vssa sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u
XCB0N xn b0n cap_cmim w=27.06u l=27.06u
XMB0N b0n t0 xp vssa sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u
XCB1P xp b1p cap_cmim w=38.24u l=38.24u         ; bit 1 half, 2.2 pF
XMB1P b1p t1 xn vssa sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
XCB1N xn b1n cap_cmim w=38.24u l=38.24u
XMB1N b1n t1 xp vssa sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
XCB2P xp b2p cap_cmim w=54.12u l=54.12u             ; bit 2 half, 4.4 pF
XMB2P b2p t2 xn vssa sg13_hv_nmos w=8u l=0.45u ng=1 ad=3.84p as=3.84p pd=16.96u ps=16.96u
XCB2N xn b2n cap_cmim w=54.12u l=54.12u
XMB2N b2n t2 xp vssa sg13_hv_nmos w=8u l=0.45u ng=1 ad=3.84p as=3.84p pd=16.96u ps=16.96u
XCB3P xp b3p cap_cmim w=76.48u l=76.48u         ; bit 3 half, 8.8 pF
XMB3P b3p t3 xn vssa sg13_hv_nmos w=16u l=0.45u ng=2 ad=3.84p as=7.68p pd=17.92u ps=35.84u
XCB3N xn b3n cap_cmim w=76.48u l=76.48u
XMB3N b3n t3 xp vssa sg13_hv_nmos w=16u l=0.45u ng=2 ad=3.84p as=7.68p pd=17.92u ps=35.84u

* PAIR
* 40 separate instances a side, because the kit draws area mismatch per instance
* and m= or a large Nx would not average it. 1 uA each.
XQP1 cp xp ep vssa npn13G2 Nx=1 selft=0
XQP2 cp xp ep vssa npn13G2 Nx=1 selft=0
XQP3 cp xp ep vssa npn13G2 Nx=1 selft=0
XQP4 cp xp ep vssa npn13G2 Nx=1 selft=0
XQP5 cp xp ep vssa npn13G2 Nx=1 selft=0
XQP6 cp xp ep vssa npn13G2 Nx=1 selft=0
XQP7 cp xp ep vssa npn13G2 Nx=1 selft=0
XQP8 cp xp ep vssa npn13G2 Nx=1 selft=0
XQP9 cp xp ep vssa npn13G2 Nx=1 selft=0
XQP10 cp xp ep vssa npn13G2 Nx=1 selft=0
XQP11 cp xp ep vssa npn13G2 Nx=1 selft=0
XQP12 cp xp ep vssa npn13G2 Nx=1 selft=0
XQP13 cp xp ep vssa npn13G2 Nx=1 selft=0
XQP14 cp xp ep vssa npn13G2 Nx=1 selft=0
XQP15 cp xp ep vssa npn13G2 Nx=1 selft=0
XQP16 cp xp ep vssa npn13G2 Nx=1 selft=0
XQP17 cp xp ep vssa npn13G2 Nx=1 selft=0
XQP18 cp xp ep vssa npn13G2 Nx=1 selft=0
XQP19 cp xp ep vssa npn13G2 Nx=1 selft=0
XQP20 cp xp ep vssa npn13G2 Nx=1 selft=0
XQP21 cp xp ep vssa npn13G2 Nx=1 selft=0
XQP22 cp xp ep vssa npn13G2 Nx=1 selft=0
XQP23 cp xp ep vssa npn13G2 Nx=1 selft=0
XQP24 cp xp ep vssa npn13G2 Nx=1 selft=0
XQP25 cp xp ep vssa npn13G2 Nx=1 selft=0
XQP26 cp xp ep vssa npn13G2 Nx=1 selft=0
XQP27 cp xp ep vssa npn13G2 Nx=1 selft=0
XQP28 cp xp ep vssa npn13G2 Nx=1 selft=0
XQP29 cp xp ep vssa npn13G2 Nx=1 selft=0
XQP30 cp xp ep vssa npn13G2 Nx=1 selft=0
XQP31 cp xp ep vssa npn13G2 Nx=1 selft=0
XQP32 cp xp ep vssa npn13G2 Nx=1 selft=0
XQP33 cp xp ep vssa npn13G2 Nx=1 selft=0
XQP34 cp xp ep vssa npn13G2 Nx=1 selft=0
XQP35 cp xp ep vssa npn13G2 Nx=1 selft=0
XQP36 cp xp ep vssa npn13G2 Nx=1 selft=0
XQP37 cp xp ep vssa npn13G2 Nx=1 selft=0
XQP38 cp xp ep vssa npn13G2 Nx=1 selft=0
XQP39 cp xp ep vssa npn13G2 Nx=1 selft=0
XQP40 cp xp ep vssa npn13G2 Nx=1 selft=0

XQN1 cn xn en vssa npn13G2 Nx=1 selft=0
XQN2 cn xn en vssa npn13G2 Nx=1 selft=0
XQN3 cn xn en vssa npn13G2 Nx=1 selft=0
XQN4 cn xn en vssa npn13G2 Nx=1 selft=0
XQN5 cn xn en vssa npn13G2 Nx=1 selft=0
XQN6 cn xn en vssa npn13G2 Nx=1 selft=0
XQN7 cn xn en vssa npn13G2 Nx=1 selft=0
XQN8 cn xn en vssa npn13G2 Nx=1 selft=0
XQN9 cn xn en vssa npn13G2 Nx=1 selft=0
XQN10 cn xn en vssa npn13G2 Nx=1 selft=0
XQN11 cn xn en vssa npn13G2 Nx=1 selft=0
XQN12 cn xn en vssa npn13G2 Nx=1 selft=0
XQN13 cn xn en vssa npn13G2 Nx=1 selft=0
XQN14 cn xn en vssa npn13G2 Nx=1 selft=0
XQN15 cn xn en vssa npn13G2 Nx=1 selft=0
XQN16 cn xn en vssa npn13G2 Nx=1 selft=0
XQN17 cn xn en vssa npn13G2 Nx=1 selft=0
XQN18 cn xn en vssa npn13G2 Nx=1 selft=0
XQN19 cn xn en vssa npn13G2 Nx=1 selft=0
XQN20 cn xn en vssa npn13G2 Nx=1 selft=0
XQN21 cn xn en vssa npn13G2 Nx=1 selft=0
XQN22 cn xn en vssa npn13G2 Nx=1 selft=0
XQN23 cn xn en vssa npn13G2 Nx=1 selft=0
XQN24 cn xn en vssa npn13G2 Nx=1 selft=0
XQN25 cn xn en vssa npn13G2 Nx=1 selft=0
XQN26 cn xn en vssa npn13G2 Nx=1 selft=0
XQN27 cn xn en vssa npn13G2 Nx=1 selft=0
XQN28 cn xn en vssa npn13G2 Nx=1 selft=0
XQN29 cn xn en vssa npn13G2 Nx=1 selft=0
XQN30 cn xn en vssa npn13G2 Nx=1 selft=0
XQN31 cn xn en vssa npn13G2 Nx=1 selft=0
XQN32 cn xn en vssa npn13G2 Nx=1 selft=0
XQN33 cn xn en vssa npn13G2 Nx=1 selft=0
XQN34 cn xn en vssa npn13G2 Nx=1 selft=0
XQN35 cn xn en vssa npn13G2 Nx=1 selft=0
XQN36 cn xn en vssa npn13G2 Nx=1 selft=0
XQN37 cn xn en vssa npn13G2 Nx=1 selft=0
XQN38 cn xn en vssa npn13G2 Nx=1 selft=0
XQN39 cn xn en vssa npn13G2 Nx=1 selft=0
XQN40 cn xn en vssa npn13G2 Nx=1 selft=0
XREP ep tail vssa rppd w=4u l=12u b=0           ; Re/2 0.8 kohm, gain with re = 2 R_E / ln 8 is a resistor ratio
XREN en tail vssa rppd w=4u l=12u b=0

* TAIL
* Eight units of npn13G2 Nx=8 with 5.38 kohm each against the Nx=1 reference,
* 10 uA a unit and 80 uA in all, proportional to absolute temperature.
XQT1 tail vtail et1 vssa npn13G2 Nx=8 selft=0
XRT1 et1 vssa vssa rppd w=1u l=20.4u b=0
XQT2 tail vtail et2 vssa npn13G2 Nx=8 selft=0
XRT2 et2 vssa vssa rppd w=1u l=20.4u b=0
XQT3 tail vtail et3 vssa npn13G2 Nx=8 selft=0
XRT3 et3 vssa vssa rppd w=1u l=20.4u b=0
XQT4 tail vtail et4 vssa npn13G2 Nx=8 selft=0
XRT4 et4 vssa vssa rppd w=1u l=20.4u b=0
XQT5 tail vtail et5 vssa npn13G2 Nx=8 selft=0
XRT5 et5 vssa vssa rppd w=1u l=20.4u b=0
XQT6 tail vtail et6 vssa npn13G2 Nx=8 selft=0
XRT6 et6 vssa vssa rppd w=1u l=20.4u b=0
XQT7 tail vtail et7 vssa npn13G2 Nx=8 selft=0
XRT7 et7 vssa vssa rppd w=1u l=20.4u b=0
XQT8 tail vtail et8 vssa npn13G2 Nx=8 selft=0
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
XCWOP outp vssa cparasitic c=50f                ; wire load estimate
XCWON outn vssa cparasitic c=50f
.ends
