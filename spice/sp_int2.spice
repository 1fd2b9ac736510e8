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
* Floating, fixed part 0.75 C_span, bank C_span/30 per LSB, C_span = 27.25 pF.
XC2A xp xn cap_cmim w=82.5u l=82.5u             ; 10.2 pF each
XC2B xn xp cap_cmim w=82.5u l=82.5u

* TRIM BANK
* Same split halves as in sp_int1, so one code moves both time constants alike.
XCB0P xp b0p cap_cmim w=17.4u l=17.4u           ; bit 0 half, 0.47 pF
XMB0P b0p t0 xn vssa sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XCB0N xn b0n cap_cmim w=17.4u l=17.4u
XMB0N b0n t0 xp vssa sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
XCB1P xp b1p cap_cmim w=24.6u l=24.6u           ; bit 1 half, 0.93 pF
XMB1P b1p t1 xn vssa sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u
XCB1N xn b1n cap_cmim w=24.6u l=24.6u
XMB1N b1n t1 xp vssa sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u
XCB2P xp b2p cap_cmim w=34.8u l=34.8u           ; bit 2 half, 1.87 pF
XMB2P b2p t2 xn vssa sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
XCB2N xn b2n cap_cmim w=34.8u l=34.8u
XMB2N b2n t2 xp vssa sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
XCB3P xp b3p cap_cmim w=49.2u l=49.2u           ; bit 3 half, 3.73 pF
XMB3P b3p t3 xn vssa sg13_hv_nmos w=8u l=0.45u ng=1 ad=3.84p as=3.84p pd=16.96u ps=16.96u
XCB3N xn b3n cap_cmim w=49.2u l=49.2u
XMB3N b3n t3 xp vssa sg13_hv_nmos w=8u l=0.45u ng=1 ad=3.84p as=3.84p pd=16.96u ps=16.96u

* PAIR
* Eight instances a side at 2.5 uA each. Offset and noise here are divided by
* the first integrator's gain.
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
XQT1 tail vtail et1 vssa npn13G2 Nx=8 selft=0
XRT1 et1 vssa vssa rppd w=1u l=20.4u b=0
XQT2 tail vtail et2 vssa npn13G2 Nx=8 selft=0
XRT2 et2 vssa vssa rppd w=1u l=20.4u b=0
XQT3 tail vtail et3 vssa npn13G2 Nx=8 selft=0
XRT3 et3 vssa vssa rppd w=1u l=20.4u b=0
XQT4 tail vtail et4 vssa npn13G2 Nx=8 selft=0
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
