.subckt sp_macro inp inn vrefp vrefn ibias clk trim0 trim1 trim2 trim3 up dn
+ trim_en trim_start trim_swap trim_trip start_d trip_d vdda vssa vddd vssd

* CONVERTER LOOP
XMOD inp inn vrefp vrefn ibias clk trim0 trim1 trim2 trim3 up dn vdda vssa sp_modulator

* TRIM REPLICA
XREP trim_en trim_start trim_swap trim_trip vrefp vrefn vdda vssa sp_replica

* DOWN-SHIFTERS TO THE TIMER
* One cell on both ends of the count, so that START and TRIP reach the timer with the same delay.
XSHS trim_start start_d vddd vssd sp_lshift_down
XSHT trim_trip trip_d vddd vssd sp_lshift_down
.ends sp_macro
