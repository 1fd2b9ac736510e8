* sp_comp
.subckt sp_comp inp inn refp refn clk q qb vdda vssa

* BIAS
XM1 bias vssa vdda vdda sg13_hv_pmos w=0.5u l=90u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM2 bias bias vssa vssa sg13_hv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* PREAMP
XM3 pre_n inp src_sig vssa sg13_hv_nmos w=16u l=4u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XM4 pre_p inn src_sig vssa sg13_hv_nmos w=16u l=4u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XM5 pre_n refn src_ref vssa sg13_hv_nmos w=16u l=4u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XM6 pre_p refp src_ref vssa sg13_hv_nmos w=16u l=4u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
XM7 src_sig bias vssa vssa sg13_hv_nmos w=3u l=4u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM8 src_ref bias vssa vssa sg13_hv_nmos w=3u l=4u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XR1 vdda pre_n vssa rppd w=0.5u l=384u b=0
XR2 vdda pre_p vssa rppd w=0.5u l=384u b=0

* STRONGARM
XM11 drain_l pre_p tail vssa sg13_hv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM12 drain_r pre_n tail vssa sg13_hv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM13 tail clk vssa vssa sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM14 out_l out_r drain_l vssa sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM15 out_r out_l drain_r vssa sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM16 out_l out_r vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM17 out_r out_l vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM18 drain_l clk vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM19 drain_r clk vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM20 out_l clk vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM21 out_r clk vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* OUTPUT BUFFERS
XM22 set out_l vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM23 set out_l vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM24 reset out_r vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM25 reset out_r vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* SR LATCH
XM26 stack_q reset vdda vdda sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM27 q qb stack_q vdda sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM28 q reset vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM29 q qb vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM30 stack_qb set vdda vdda sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM31 qb q stack_qb vdda sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM32 qb set vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM33 qb q vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends sp_comp
