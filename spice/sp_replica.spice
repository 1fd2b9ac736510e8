.subckt sp_replica en start swap trip vrefp vrefn vdda vssa

* CONTROL LOGIC
* Near-minimum hv gates, pmos twice the nmos width for even edges.
XM1 enb en vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM2 enb en vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM3 startn en vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM4 startn start vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM5 startn en stack_start vssa sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; doubled for the two-high stack
XM6 stack_start start vssa vssa sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM7 started startn vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM8 started startn vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM9 swapb swap vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM10 swapb swap vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* RC REPLICA
* rppd of Rin1's width and cap_cmim, so that R and C follow the corners of sp_int1.
* 298 kohm and 24.8 pF give 7.4 us at tt.
XM11 head startn vrefp vdda sg13_hv_pmos w=20u l=0.4u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u ; under 0.1% of R at 3.0 V
XR1 head mid vssa rppd w=1u l=576u b=0                  ; Rin1's width
XR2 mid ramp vssa rppd w=1u l=576u b=0
XC1 ramp vssa cap_cmim w=90.8u l=90.8u                  ; 12.4 pF
XC2 ramp vssa cap_cmim w=90.8u l=90.8u

* DISCHARGE
* Held at VREFN rather than VSSA, so that the trip time depends on the ladder ratio alone.
* XM48 opens the path while en is low, so the idle ramp does not load VREFN while the loop
* converts. XM49 then holds the ramp at VSSA, because a floating ramp would drift with junction
* leakage and could dump up to 57 pC into VREFN when en rises. Rising from VSSA it draws 25 pC
* instead, settled long before start.
XM12 ramp startn stack_discharge vssa sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; stack empties 24.8 pF within the 2 us before start
XM48 stack_discharge en vrefn vssa sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; isolates VREFN while disabled
XM49 ramp enb vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; idle clamp, no timing need

* THRESHOLD LADDER
* Tap at 2/3 of VREF, so the trip comes at tau ln 3 (8.1 us, about 670 counts).
XR3 vrefp thresh vssa rppd w=1u l=576u b=0              ; Rin1's width, 2.2 uA from VREF
XR4 thresh lad1 vssa rppd w=1u l=576u b=0
XR5 lad1 foot vssa rppd w=1u l=576u b=0
XM13 foot en vrefn vssa sg13_hv_nmos w=10u l=0.45u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; under 0.1% of the ladder

* INPUT SWAP
* Full transmission gates, because ramp and thresh span 1.0 to 2.0 V. They carry only gate current.
XM14 inp swapb ramp vssa sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM15 inp swap ramp vdda sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM16 inn swapb thresh vssa sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM17 inn swap thresh vdda sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM18 inp swap thresh vssa sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM19 inp swapb thresh vdda sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM20 inn swap ramp vssa sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM21 inn swapb ramp vdda sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* COMPARATOR BIAS
* A long pmos gated by enb sets the bias and cuts it when en is low.
XM22 bias enb vdda vdda sg13_hv_pmos w=0.5u l=12u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; about 3.4 uA at 3.3 V
XM23 bias bias vssa vssa sg13_hv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; long, for mirror accuracy
XM24 bias enb vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* FIRST STAGE
XM25 mirror inp tail vssa sg13_hv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; wide for gm at a low overdrive
XM26 stage1 inn tail vssa sg13_hv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM27 tail bias vssa vssa sg13_hv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; twice the bias leg
XM28 mirror mirror vdda vdda sg13_hv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM29 stage1 mirror vdda vdda sg13_hv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM30 stage1 en vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; holds the second stage off

* SECOND STAGE
XM31 stage2 stage1 vdda vdda sg13_hv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; twice the mirror pmos, for its current
XM32 stage2 bias vssa vssa sg13_hv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM33 stage2 enb vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* OUTPUT SENSE
* stage2 falls when ramp passes thresh with swap low, and rises with swap high.
XM34 cross stage2 vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM35 cross stage2 vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM36 crossb cross vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM37 crossb cross vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM38 sense swapb cross vssa sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM39 sense swap cross vdda sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM40 sense swap crossb vssa sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM41 sense swapb crossb vdda sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* OUTPUT GATE
* Gated by start as well as en, because the comparator settles from its off state
* for about 20 ns after en rises and would pulse trip with swap low.
XM42 tripb sense vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM43 tripb started vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM44 tripb sense stack_trip vssa sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM45 stack_trip started vssa vssa sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM46 trip tripb vdda vdda sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; drives the timer input and its wire
XM47 trip tripb vssa vssa sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

.ends sp_replica
