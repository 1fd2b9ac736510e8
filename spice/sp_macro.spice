.subckt sp_macro inp inn vrefp vrefn ibias clk trim0 trim1 trim2 trim3 up dn
+ trim_en trim_start trim_swap trim_trip vdda vssa vddd vssd

* CONVERTER LOOP
XMOD inp inn vrefp vrefn ibias clk trim0 trim1 trim2 trim3 up dn vdda vssa sp_modulator

* TRIM REPLICA
XREP trim_en trim_start trim_swap trim_trip vrefp vrefn vdda vssa sp_replica
.ends sp_macro
