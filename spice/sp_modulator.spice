.subckt sp_modulator inp inn vrefp vrefn ibias clk trim0 trim1 trim2 trim3 up dn vdda vssa

* BIAS AND THRESHOLDS
XBIAS ibias vcas vrefp vrefn thp thn vtail clamp vdda vssa sp_bias

* FIRST INTEGRATOR
* Rpos1 takes y1' with its own sign (leak compensation), Rres takes y2' crossed
* (resonator, negative).
XINT1 inp inn d1p d1n y1p y1n y2n y2p x1p x1n o1p o1n trim0 trim1 trim2 trim3 vtail vcas clamp vdda vssa sp_int1
XLS1 o1p o1n y1p y1n vssa sp_lshift

* SECOND INTEGRATOR
XINT2 y1p y1n inp inn d2p d2n y2p y2n x2p x2n o2p o2n trim0 trim1 trim2 trim3 vtail vcas clamp vdda vssa sp_int2
XLS2 o2p o2n y2p y2n vssa sp_lshift

* QUANTIZER
* hi decides y2' > +Vth and lo decides y2' > -Vth, by swapping the threshold taps.
XCHI y2p y2n thp thn clk hi hib vdda vssa sp_comp
XCLO y2p y2n thn thp clk lo lob vdda vssa sp_comp
XQL hi lo up upb dn dnb zero zerob vdda vssa sp_qlogic

* DACS
XDAC1 d1p d1n vrefp vrefn up upb dn dnb zero zerob vdda vssa sp_dac
XDAC2 d2p d2n vrefp vrefn up upb dn dnb zero zerob vdda vssa sp_dac
.ends
