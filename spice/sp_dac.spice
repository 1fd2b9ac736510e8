* sp_dac
.subckt sp_dac fp fn vrefp vrefn up upb dn dnb zero zerob vdda vssa

* UP
XM1 fp up vrefn vssa sg13_hv_nmos w=12u l=0.45u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XM2 fp upb vrefn vdda sg13_hv_pmos w=32u l=0.4u ng=1 ad=10.88p as=10.88p pd=64.68u ps=64.68u
XM3 fn up vrefp vssa sg13_hv_nmos w=12u l=0.45u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XM4 fn upb vrefp vdda sg13_hv_pmos w=32u l=0.4u ng=1 ad=10.88p as=10.88p pd=64.68u ps=64.68u

* DN
XM5 fp dn vrefp vssa sg13_hv_nmos w=12u l=0.45u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XM6 fp dnb vrefp vdda sg13_hv_pmos w=32u l=0.4u ng=1 ad=10.88p as=10.88p pd=64.68u ps=64.68u
XM7 fn dn vrefn vssa sg13_hv_nmos w=12u l=0.45u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XM8 fn dnb vrefn vdda sg13_hv_pmos w=32u l=0.4u ng=1 ad=10.88p as=10.88p pd=64.68u ps=64.68u

* ZERO
XM9 fp zero fn vssa sg13_hv_nmos w=12u l=0.45u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XM10 fp zerob fn vdda sg13_hv_pmos w=32u l=0.4u ng=1 ad=10.88p as=10.88p pd=64.68u ps=64.68u

.ends sp_dac
