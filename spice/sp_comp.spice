.subckt sp_comp inp inn refp refn clk q qb vdda vssa

* BIAS
XM1 bias vssa vdda vdda sg13_hv_pmos w=0.5u l=90u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; long channel, about 0.5 uA at tt
XM2 bias bias vssa vssa sg13_hv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; mirror reference, L of the tails

* PREAMP
* The signal pair and the threshold pair sum their currents in shared loads, and each pair has its own
* mirror tail. Both pairs keep the same gm over the input common mode, so the trip point follows refp - refn.
XM3 pre_n inp src_sig vssa sg13_hv_nmos w=16u l=4u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u ; 64 um2 for offset, weak inversion
XM4 pre_p inn src_sig vssa sg13_hv_nmos w=16u l=4u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u ; 64 um2 for offset, weak inversion
XM5 pre_n refn src_ref vssa sg13_hv_nmos w=32u l=8u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u ; signal pair W/L at four times the area, taps are static
XM6 pre_p refp src_ref vssa sg13_hv_nmos w=32u l=8u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u ; signal pair W/L at four times the area, taps are static
XM7 src_sig bias vssa vssa sg13_hv_nmos w=3u l=4u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; three times the reference
XM8 src_ref bias vssa vssa sg13_hv_nmos w=3u l=4u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; three times the reference
XR1 vdda pre_n vssa rppd w=0.5u l=384u b=0 ; 200 kohm, gain about 3 at the trip point
XR2 vdda pre_p vssa rppd w=0.5u l=384u b=0 ; 200 kohm, gain about 3 at the trip point

* STRONGARM
* The tail current is limited while the input is integrated. A second switch takes the tail to ground about
* 3 ns after the clock edge, once the latch has started, so the outputs reach the rails quickly.
XM9 drain_l pre_p tail vssa sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; small, to load the preamp lightly
XM10 drain_r pre_n tail vssa sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; small, to load the preamp lightly
XM11 tail bias foot vssa sg13_hv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; limits the integrating current
XM12 foot clk vssa vssa sg13_hv_nmos w=8u l=0.45u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; low resistance under the limiter
XM13 tail clk_late vssa vssa sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; full current after the delay
XM14 out_l out_r drain_l vssa sg13_hv_nmos w=4u l=1.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; area for matching
XM15 out_r out_l drain_r vssa sg13_hv_nmos w=4u l=1.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; area for matching
XM16 out_l out_r vdda vdda sg13_hv_pmos w=4u l=1.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; area for matching
XM17 out_r out_l vdda vdda sg13_hv_pmos w=4u l=1.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; area for matching
XM18 drain_l clk vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small, ample reset time
XM19 drain_r clk vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small, ample reset time
XM20 out_l clk vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small, ample reset time
XM21 out_r clk vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small, ample reset time

* TAIL DELAY
XM22 clk_n clk vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; unit size
XM23 clk_n clk vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; unit size
XM24 clk_late clk_n vdda vdda sg13_hv_pmos w=0.5u l=14u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; weak pull-up sets the delay
XM25 clk_late clk_n vssa vssa sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; quick release at reset

* OUTPUT BUFFERS
* Inverters give both latch outputs the same load whatever state the SR latch holds, to avoid hysteresis.
XM26 set out_l vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; twice the nmos
XM27 set out_l vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; unit size
XM28 reset out_r vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; twice the nmos
XM29 reset out_r vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; unit size

* SR LATCH
XM30 stack_q reset vdda vdda sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; series pair, drives sp_qlogic
XM31 q qb stack_q vdda sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; series pair, drives sp_qlogic
XM32 q reset vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; unit size
XM33 q qb vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; unit size
XM34 stack_qb set vdda vdda sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; series pair, matches q
XM35 qb q stack_qb vdda sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; series pair, matches q
XM36 qb set vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; unit size
XM37 qb q vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; unit size

* WIRE LOAD ESTIMATES
XCWPN pre_n vssa cparasitic c=5f
XCWPP pre_p vssa cparasitic c=5f
XCWDL drain_l vssa cparasitic c=10f
XCWDR drain_r vssa cparasitic c=10f
XCWOL out_l vssa cparasitic c=10f
XCWOR out_r vssa cparasitic c=10f
XCWCL clk_late vssa cparasitic c=5f
XCWS set vssa cparasitic c=5f
XCWR reset vssa cparasitic c=5f
XCWQ q vssa cparasitic c=10f
XCWQB qb vssa cparasitic c=10f

.ends sp_comp
