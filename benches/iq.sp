* LDO quiescent current with no load, from a cold start
.include $ROOT/cells/ldo.spice

* SUPPLY AND REFERENCE
* The input ramps from 0, so the reference must start by itself.
vsupply supply 0 pwl(0 0 100u {vdd})
rsupply supply vin 50m
cin vin 0 1u
vrefsource refsource 0 {vref}
rref refsource vref 10k

* REGULATOR
xldo vin vref vout vout 0 ldo

* OUTPUT NETWORK
cout vout esrnode 4.7u
resr esrnode 0 1m

* REFERENCE CURRENT READOUT
* A replica of the lower rppd half of the reference sits at copies of its end
* voltages, so it carries the reference current without an ammeter in the cell.
ereplicatop replicatop 0 xldo.xbias.rmid 0 1
ereplicabottom replicabottom 0 xldo.xbias.rtail 0 1
xreplica replicatop replicasense 0 rppd w=0.5u l=33.5u b=9
vreplica replicasense replicabottom 0

.control
set num_threads=1
option method=gear reltol=1e-4
tran 100n 6m 0 2u uic
let isupply = (v(supply) - v(vin)) / 50m
meas tran iavg avg isupply from=5m to=6m
meas tran vout_start find v(vout) at=5m
meas tran vout_end find v(vout) at=6m
meas tran vout_peak max v(vout) from=100u to=6m
let ibias = i(vreplica) * 1e6
meas tran ibias_ua find ibias at=6m
* The output is still settling through the shaping network, so the charge that
* leaves the output capacitor in the window is taken out of the average.
let icap = @cout[capacitance] * (vout_end - vout_start) / 1m
let iq = (iavg - icap) * 1e6
let icap_ua = icap * 1e6
echo "icap_ua = $&icap_ua"
echo "vout_peak_v = $&vout_peak"
echo "vout_end_v = $&vout_end"
echo "ibias_end_ua = $&ibias_ua"

if ibias_ua < 0.1
  echo "not regulating: reference current below half its value"
else
  if vout_start < 1.7 or vout_start > 1.9 or vout_end < 1.7 or vout_end > 1.9
    echo "not regulating: output $&vout_start to $&vout_end V, outside 1.7 to 1.9 V"
  else
    echo "iq_ua = $&iq"
  end
end
.endc
.end
