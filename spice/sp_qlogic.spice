.subckt sp_qlogic hi lo up upb dn dnb zero zerob vdda vssa

* REQUESTS
XM1 up_req_b hi vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; unit size
XM2 up_req_b lo vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; unit size
XM3 up_req_b hi stack_1 vssa sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; two in series
XM4 stack_1 lo vssa vssa sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; two in series
XM5 up_req up_req_b vdda vdda sg13_hv_pmos w=3u l=0.4u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; about three times the nmos
XM6 up_req up_req_b vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; unit size

XM7 stack_2 hi vdda vdda sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; two in series, weak pmos
XM8 dn_req lo stack_2 vdda sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; two in series, weak pmos
XM9 dn_req hi vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; unit size
XM10 dn_req lo vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; unit size

XM11 stack_3 up_req vdda vdda sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; two in series, weak pmos
XM12 zero_req dn_req stack_3 vdda sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; two in series, weak pmos
XM13 zero_req up_req vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; unit size
XM14 zero_req dn_req vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; unit size

* NON-OVERLAP GATES
* A state turns on only after the complements of the other two have risen, so the DAC switches break before they make.
XM15 up_n up_req vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; one of three in parallel
XM16 up_n zerob vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; one of three in parallel
XM17 up_n dnb vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; one of three in parallel
XM18 up_n up_req stack_4 vssa sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; three in series
XM19 stack_4 zerob stack_5 vssa sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; three in series
XM20 stack_5 dnb vssa vssa sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; three in series

XM21 dn_n dn_req vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; one of three in parallel
XM22 dn_n zerob vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; one of three in parallel
XM23 dn_n upb vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; one of three in parallel
XM24 dn_n dn_req stack_6 vssa sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; three in series
XM25 stack_6 zerob stack_7 vssa sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; three in series
XM26 stack_7 upb vssa vssa sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; three in series

XM27 zero_n zero_req vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; one of three in parallel
XM28 zero_n upb vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; one of three in parallel
XM29 zero_n dnb vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; one of three in parallel
XM30 zero_n zero_req stack_8 vssa sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; three in series
XM31 stack_8 upb stack_9 vssa sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; three in series
XM32 stack_9 dnb vssa vssa sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; three in series

* DRIVERS
XM33 up up_n vdda vdda sg13_hv_pmos w=8u l=0.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; four switch nmos gates and the 50 fF pin
XM34 up up_n vssa vssa sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; four switch nmos gates and the 50 fF pin
XM35 upb up vdda vdda sg13_hv_pmos w=12u l=0.4u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u ; four 32u switch pmos gates
XM36 upb up vssa vssa sg13_hv_nmos w=6u l=0.45u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; four 32u switch pmos gates

XM37 dn dn_n vdda vdda sg13_hv_pmos w=8u l=0.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; four switch nmos gates and the 50 fF pin
XM38 dn dn_n vssa vssa sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; four switch nmos gates and the 50 fF pin
XM39 dnb dn vdda vdda sg13_hv_pmos w=12u l=0.4u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u ; four 32u switch pmos gates
XM40 dnb dn vssa vssa sg13_hv_nmos w=6u l=0.45u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; four 32u switch pmos gates

XM41 zero zero_n vdda vdda sg13_hv_pmos w=8u l=0.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; same drive as up, two switch gates
XM42 zero zero_n vssa vssa sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; same drive as up, two switch gates
XM43 zerob zero vdda vdda sg13_hv_pmos w=12u l=0.4u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u ; same drive as upb, two switch gates
XM44 zerob zero vssa vssa sg13_hv_nmos w=6u l=0.45u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; same drive as upb, two switch gates

* WIRE LOAD ESTIMATES
* Each driver reaches the gates of both DACs across the macro.
XCWU up vssa cparasitic c=30f
XCWUB upb vssa cparasitic c=30f
XCWD dn vssa cparasitic c=30f
XCWDB dnb vssa cparasitic c=30f
XCWZ zero vssa cparasitic c=30f
XCWZB zerob vssa cparasitic c=30f

.ends sp_qlogic
