.subckt pass VIN GATE VOUT
* 50 mA at 0.4 V drop needs Vsg 0.98 V at ss and -40 C; 200 fingers of 100 um
xm VOUT GATE VIN VIN sg13_hv_pmos w=20000u l=0.45u ng=200
.ends pass
