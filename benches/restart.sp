* LDO restart after an input dip, and a cold start with the reference up first
.include $ROOT/cells/ldo.spice

* SUPPLY AND REFERENCE
* Input dip: up in 1 us, settled by 4 ms, at 0 V from 4.001 to 4.051 ms, back in 1 us.
* Reference first: the reference is up from the start, the input ramps at 2 ms.
vsupply supply 0 pwl(0 0 1u {vdd} 4m {vdd} 4.001m 0 4.051m 0 4.052m {vdd})
rsupply supply vin 50m
cin vin 0 1u
vrefsource refsource 0 pwl(0 0 1u {vref})
rref refsource vref 10k
vlatesupply latesupply 0 pwl(0 0 2m 0 2.001m {vdd})
rlatesupply latesupply latevin 50m
clatein latevin 0 1u
* Each regulator has a reference source of its own, so the soft-start reset of
* one does not move the other's reference through the shared 10 kOhm.
vlaterefsource laterefsource 0 pwl(0 0 1u {vref})
rlateref laterefsource latevref 10k

* REGULATORS
xldo vin vref vout vout 0 ldo
xlate latevin latevref lateout lateout 0 ldo

* OUTPUT NETWORKS
* 1 mA as a resistor, because a current sink would drive the empty output below ground
cout vout esrnode 4.7u
resr esrnode 0 1m
rload vout 0 1.8k
clateout lateout lateesr 4.7u
rlateesr lateesr 0 1m
rlateload lateout 0 1.8k

.control
set num_threads=1
option method=gear reltol=1e-4
tran 20n 7.1m 0 1u uic
meas tran dip_peak max v(vout) from=4.052m to=7.052m
meas tran dip_read find v(vout) at=7.052m
meas tran dip_hold find v(xldo.xcore.xamp_refslow) at=4.053m
meas tran first_peak max v(lateout) from=2.001m to=5.001m
meas tran first_read find v(lateout) at=5.001m
meas tran first_soft find v(xlate.xcore.xamp_refslow) at=2m
echo "restart_refslow_v = $&dip_hold"
echo "first_refslow_v = $&first_soft"
echo "dip_peak_v = $&dip_peak"
echo "dip_vout_v = $&dip_read"
echo "first_peak_v = $&first_peak"
echo "first_vout_v = $&first_read"

* outputs and inputs of both starts against time, for the datasheet plot
* Six digits are enough for the plot and keep the file well under 1 MB. They
* are set after the last echo, because numdgt also sets the printed digits.
set wr_singlescale
set wr_vecnames
set numdgt=6
wrdata restart.txt v(vout) v(vin) v(lateout) v(latevin)
.endc
.end
