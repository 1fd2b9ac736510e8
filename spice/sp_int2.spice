.subckt sp_int2 inp inn bp bn dacp dacn fbp fbn xp xn outp outn t0 t1 t2 t3 vtail vcas clamp vdda vssa

* SUMMING NODE
XRINP inp xp vssa rppd w=0.5u l=960u b=0        ; Rin2 500 kohm from y1'
XRINN inn xn vssa rppd w=0.5u l=960u b=0
XRBP bp xp vssa rppd w=0.5u l=2438u b=0         ; Rb2 = Rd2, so that y1' carries no DC
XRBN bn xn vssa rppd w=0.5u l=2438u b=0
XRDP dacp xp vssa rppd w=0.5u l=2438u b=0       ; Rd2 1.27 Mohm, Rin2/Rd2 = 0.416 with the level-shift source
XRDN dacn xn vssa rppd w=0.5u l=2438u b=0
XRPOSP fbp xp vssa rppd w=0.5u l=4010u b=0      ; Rpos2 2.1 Mohm, beta near 0.84
XRPOSN fbn xn vssa rppd w=0.5u l=4010u b=0
XCWXP xp vssa cparasitic c=50f                  ; wire load estimate
XCWXN xn vssa cparasitic c=50f

* INTEGRATING CAPACITOR
* Floating, with units of half an LSB as in sp_int1, 44 fixed and 2 per LSB,
* so C(code) = C_span (44/60 + code/30), C_span = 27.75 pF.
XC2P1 xp xn cap_cmim w=17.505u l=17.505u        ; unit 0.4625 pF, C(7) = 58 units
XC2P2 xp xn cap_cmim w=17.505u l=17.505u
XC2P3 xp xn cap_cmim w=17.505u l=17.505u
XC2P4 xp xn cap_cmim w=17.505u l=17.505u
XC2P5 xp xn cap_cmim w=17.505u l=17.505u
XC2P6 xp xn cap_cmim w=17.505u l=17.505u
XC2P7 xp xn cap_cmim w=17.505u l=17.505u
XC2P8 xp xn cap_cmim w=17.505u l=17.505u
XC2P9 xp xn cap_cmim w=17.505u l=17.505u
XC2P10 xp xn cap_cmim w=17.505u l=17.505u
XC2P11 xp xn cap_cmim w=17.505u l=17.505u
XC2P12 xp xn cap_cmim w=17.505u l=17.505u
XC2P13 xp xn cap_cmim w=17.505u l=17.505u
XC2P14 xp xn cap_cmim w=17.505u l=17.505u
XC2P15 xp xn cap_cmim w=17.505u l=17.505u
XC2P16 xp xn cap_cmim w=17.505u l=17.505u
XC2P17 xp xn cap_cmim w=17.505u l=17.505u
XC2P18 xp xn cap_cmim w=17.505u l=17.505u
XC2P19 xp xn cap_cmim w=17.505u l=17.505u
XC2P20 xp xn cap_cmim w=17.505u l=17.505u
XC2P21 xp xn cap_cmim w=17.505u l=17.505u
XC2P22 xp xn cap_cmim w=17.505u l=17.505u
XC2N1 xn xp cap_cmim w=17.505u l=17.505u
XC2N2 xn xp cap_cmim w=17.505u l=17.505u
XC2N3 xn xp cap_cmim w=17.505u l=17.505u
XC2N4 xn xp cap_cmim w=17.505u l=17.505u
XC2N5 xn xp cap_cmim w=17.505u l=17.505u
XC2N6 xn xp cap_cmim w=17.505u l=17.505u
XC2N7 xn xp cap_cmim w=17.505u l=17.505u
XC2N8 xn xp cap_cmim w=17.505u l=17.505u
XC2N9 xn xp cap_cmim w=17.505u l=17.505u
XC2N10 xn xp cap_cmim w=17.505u l=17.505u
XC2N11 xn xp cap_cmim w=17.505u l=17.505u
XC2N12 xn xp cap_cmim w=17.505u l=17.505u
XC2N13 xn xp cap_cmim w=17.505u l=17.505u
XC2N14 xn xp cap_cmim w=17.505u l=17.505u
XC2N15 xn xp cap_cmim w=17.505u l=17.505u
XC2N16 xn xp cap_cmim w=17.505u l=17.505u
XC2N17 xn xp cap_cmim w=17.505u l=17.505u
XC2N18 xn xp cap_cmim w=17.505u l=17.505u
XC2N19 xn xp cap_cmim w=17.505u l=17.505u
XC2N20 xn xp cap_cmim w=17.505u l=17.505u
XC2N21 xn xp cap_cmim w=17.505u l=17.505u
XC2N22 xn xp cap_cmim w=17.505u l=17.505u

* TRIM BANK
* Same split halves as in sp_int1, so one code moves both time constants alike.
XCB0P1 xp b0p cap_cmim w=17.505u l=17.505u          ; bit 0 half, 1 unit
XMB0P b0p t0 xn vssa sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u ; 1u per unit switched, half of sp_int1 for a unit of 0.41 times its size
XCB0N1 xn b0n cap_cmim w=17.505u l=17.505u
XMB0N b0n t0 xp vssa sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XCB1P1 xp b1p cap_cmim w=17.505u l=17.505u          ; bit 1 half, 2 units
XCB1P2 xp b1p cap_cmim w=17.505u l=17.505u
XMB1P b1p t1 xn vssa sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u
XCB1N1 xn b1n cap_cmim w=17.505u l=17.505u
XCB1N2 xn b1n cap_cmim w=17.505u l=17.505u
XMB1N b1n t1 xp vssa sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u
XCB2P1 xp b2p cap_cmim w=17.505u l=17.505u          ; bit 2 half, 4 units
XCB2P2 xp b2p cap_cmim w=17.505u l=17.505u
XCB2P3 xp b2p cap_cmim w=17.505u l=17.505u
XCB2P4 xp b2p cap_cmim w=17.505u l=17.505u
XMB2P b2p t2 xn vssa sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
XCB2N1 xn b2n cap_cmim w=17.505u l=17.505u
XCB2N2 xn b2n cap_cmim w=17.505u l=17.505u
XCB2N3 xn b2n cap_cmim w=17.505u l=17.505u
XCB2N4 xn b2n cap_cmim w=17.505u l=17.505u
XMB2N b2n t2 xp vssa sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
XCB3P1 xp b3p cap_cmim w=17.505u l=17.505u          ; bit 3 half, 8 units
XCB3P2 xp b3p cap_cmim w=17.505u l=17.505u
XCB3P3 xp b3p cap_cmim w=17.505u l=17.505u
XCB3P4 xp b3p cap_cmim w=17.505u l=17.505u
XCB3P5 xp b3p cap_cmim w=17.505u l=17.505u
XCB3P6 xp b3p cap_cmim w=17.505u l=17.505u
XCB3P7 xp b3p cap_cmim w=17.505u l=17.505u
XCB3P8 xp b3p cap_cmim w=17.505u l=17.505u
XMB3P b3p t3 xn vssa sg13_hv_nmos w=8u l=0.45u ng=1 ad=3.84p as=3.84p pd=16.96u ps=16.96u
XCB3N1 xn b3n cap_cmim w=17.505u l=17.505u
XCB3N2 xn b3n cap_cmim w=17.505u l=17.505u
XCB3N3 xn b3n cap_cmim w=17.505u l=17.505u
XCB3N4 xn b3n cap_cmim w=17.505u l=17.505u
XCB3N5 xn b3n cap_cmim w=17.505u l=17.505u
XCB3N6 xn b3n cap_cmim w=17.505u l=17.505u
XCB3N7 xn b3n cap_cmim w=17.505u l=17.505u
XCB3N8 xn b3n cap_cmim w=17.505u l=17.505u
XMB3N b3n t3 xp vssa sg13_hv_nmos w=8u l=0.45u ng=1 ad=3.84p as=3.84p pd=16.96u ps=16.96u

* PAIR
* Eight instances a side at 2.5 uA each. Offset and noise here are divided by
* the first integrator's gain.
* selft=0 on every npn13G2 here, because the block decks' operating points did not
* converge with self-heating in int2 and the bias. The rise is below 0.1 K.
XQP1 cp xp ep vssa npn13G2 Nx=1 selft=0
XQP2 cp xp ep vssa npn13G2 Nx=1 selft=0
XQP3 cp xp ep vssa npn13G2 Nx=1 selft=0
XQP4 cp xp ep vssa npn13G2 Nx=1 selft=0
XQP5 cp xp ep vssa npn13G2 Nx=1 selft=0
XQP6 cp xp ep vssa npn13G2 Nx=1 selft=0
XQP7 cp xp ep vssa npn13G2 Nx=1 selft=0
XQP8 cp xp ep vssa npn13G2 Nx=1 selft=0

XQN1 cn xn en vssa npn13G2 Nx=1 selft=0
XQN2 cn xn en vssa npn13G2 Nx=1 selft=0
XQN3 cn xn en vssa npn13G2 Nx=1 selft=0
XQN4 cn xn en vssa npn13G2 Nx=1 selft=0
XQN5 cn xn en vssa npn13G2 Nx=1 selft=0
XQN6 cn xn en vssa npn13G2 Nx=1 selft=0
XQN7 cn xn en vssa npn13G2 Nx=1 selft=0
XQN8 cn xn en vssa npn13G2 Nx=1 selft=0
XREP ep tail vssa rppd w=4u l=13.1u b=0         ; Re/2 0.87 kohm, gain near 8.5 with the divider
XREN en tail vssa rppd w=4u l=13.1u b=0

* TAIL
* Four units of npn13G2 Nx=8 with 5.38 kohm, as in sp_int1, 40 uA in all.
* Under full-scale input the quantizer holds DN and x2p sits near 2.2 V at fast_hot,
* so the resistor takes 0.2 V off the units' Vce in overload.
XRTC tail tc vssa rppd w=2u l=38.5u b=0          ; 5 kohm, keeps the units' Vce under 1.4 V in overload
XQT1 tc vtail et1 vssa npn13G2 Nx=8 selft=0
XRT1 et1 vssa vssa rppd w=1u l=20.4u b=0
XQT2 tc vtail et2 vssa npn13G2 Nx=8 selft=0
XRT2 et2 vssa vssa rppd w=1u l=20.4u b=0
XQT3 tc vtail et3 vssa npn13G2 Nx=8 selft=0
XRT3 et3 vssa vssa rppd w=1u l=20.4u b=0
XQT4 tc vtail et4 vssa npn13G2 Nx=8 selft=0
XRT4 et4 vssa vssa rppd w=1u l=20.4u b=0

* TAIL CLAMP
XMCL tail clamp vssa vssa sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u ; parks the tail node while IBIAS is absent

* CASCODES AND LOADS
XMCP outn vcas cp vssa sg13_hv_nmos w=10u l=1u ng=1 ad=4.8p as=4.8p pd=20.96u ps=20.96u
XMCN outp vcas cn vssa sg13_hv_nmos w=10u l=1u ng=1 ad=4.8p as=4.8p pd=20.96u ps=20.96u
XRCP vdda outn vssa rppd w=2u l=219u b=0        ; Rc 28.6 kohm, same output level as sp_int1 at half the current
XRCN vdda outp vssa rppd w=2u l=219u b=0
XCWOP outp vssa cparasitic c=50f                ; wire load estimate
XCWON outn vssa cparasitic c=50f
.ends
