.subckt sp_dac fp fn vrefp vrefn up upb dn dnb zero zerob vdda vssa

* UP
XM1 fp up vrefn vssa sg13_hv_nmos w=16u l=0.45u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u ; below 0.3% of Rd1 at slow_cold with its pmos
XM2 fp upb vrefn vdda sg13_hv_pmos w=44u l=0.4u ng=1 ad=14.96p as=14.96p pd=88.68u ps=88.68u ; carries the path near 2 V, where the nmos is weak
XM3 fn up vrefp vssa sg13_hv_nmos w=16u l=0.45u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u ; below 0.3% of Rd1 at slow_cold with its pmos
XM4 fn upb vrefp vdda sg13_hv_pmos w=44u l=0.4u ng=1 ad=14.96p as=14.96p pd=88.68u ps=88.68u ; carries the path near 2 V, where the nmos is weak

* DN
XM5 fp dn vrefp vssa sg13_hv_nmos w=16u l=0.45u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u ; below 0.3% of Rd1 at slow_cold with its pmos
XM6 fp dnb vrefp vdda sg13_hv_pmos w=44u l=0.4u ng=1 ad=14.96p as=14.96p pd=88.68u ps=88.68u ; carries the path near 2 V, where the nmos is weak
XM7 fn dn vrefn vssa sg13_hv_nmos w=16u l=0.45u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u ; below 0.3% of Rd1 at slow_cold with its pmos
XM8 fn dnb vrefn vdda sg13_hv_pmos w=44u l=0.4u ng=1 ad=14.96p as=14.96p pd=88.68u ps=88.68u ; carries the path near 2 V, where the nmos is weak

* ZERO
* Joins the far ends, so the references carry no current.
XM9 fp zero fn vssa sg13_hv_nmos w=16u l=0.45u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u ; below 0.3% of Rd1 at slow_cold with its pmos
XM10 fp zerob fn vdda sg13_hv_pmos w=44u l=0.4u ng=1 ad=14.96p as=14.96p pd=88.68u ps=88.68u ; carries the path near 2 V, where the nmos is weak

* WIRE LOAD ESTIMATES
XCWFP fp vssa cparasitic c=20f
XCWFN fn vssa cparasitic c=20f

.ends sp_dac
