.subckt sp_lshift_down in out vddd vssd

* INPUT STAGE ON VDDD
* hv devices, because both gates see VDDA. With the input high the pmos sits at
* +2 V gate-source and is off, so neither state draws current.
XM1 inb in vddd vddd sg13_hv_pmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; only 1.08 V of drive at slow_cold
XM2 inb in vssd vssd sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; full VDDA drive, kept small to load the input lightly

* OUTPUT BUFFER
XM3 out inb vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; twice the nmos, for even edges
XM4 out inb vssd vssd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; drives the timer input and its wire

* WIRE LOADS
XCW1 inb vssd cparasitic c=2f                   ; estimate, one short internal wire
XCW2 out vssd cparasitic c=10f                  ; estimate, route to the timer
.ends sp_lshift_down
