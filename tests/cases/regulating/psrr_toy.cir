Supply rejection of a toy regulator with the operating point readout

.param vdc=1.8 coupling=1e-3

* REGULATOR
* The output sits at vdc and moves by coupling times the input, and GATE follows the input.
.subckt ldo vin vout
bgate gate 0 v = v(vin)
rgate gate 0 1k
bout vout 0 v = {vdc} + {coupling} * (v(vin) - 2.5)
.ends ldo

vsupply vin 0 dc 2.5 ac 1
xldo vin vout ldo
rload vout 0 1k

* OPERATING POINT READOUT
vopprobe opprobe 0 dc 0 ac 1
bopread opread 0 v = v(vout) + v(opprobe) * v(vout)

.control
set num_threads=1
ac dec 20 10 10meg
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata psrr_ac.txt v(vout) v(vin) v(xldo.gate) v(opread)
.endc
.end
