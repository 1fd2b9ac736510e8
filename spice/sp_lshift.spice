.subckt sp_lshift inp inn outp outn vssa

* DIVIDERS TO VSSA
* Ratio 0.757 puts y' near 1.75 V at tt. 15 uA a side keeps the Thevenin
* resistance near 29 kohm, small against the 0.5 to 3.3 Mohm loop resistors.
XRTP inp outp vssa rppd w=1u l=147u b=0         ; 38 kohm
XRBP outp vssa vssa rppd w=1u l=457u b=0        ; 119 kohm
XRTN inn outn vssa rppd w=1u l=147u b=0
XRBN outn vssa vssa rppd w=1u l=457u b=0
XCWP outp vssa cparasitic c=50f                 ; wire load estimate
XCWN outn vssa cparasitic c=50f
.ends
