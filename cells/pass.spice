.subckt pass VIN GATE VOUT ISNS
* 50 mA at 0.4 V drop needs Vsg 0.98 V at ss and -40 C; 200 fingers of 100 um
xm VOUT GATE VIN VIN sg13_hv_pmos w=20000u l=0.45u ng=200
* Replica for the current limit, one 10 um finger of the same array, so it
* carries 1/1960 of the pass current when its drain sits at the output voltage.
xreplica ISNS GATE VIN VIN sg13_hv_pmos w=10u l=0.45u ng=1
.ends pass
