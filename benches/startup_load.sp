* LDO cold start into 36 ohm, input and reference ramped together
.include $ROOT/cells/ldo.spice

* SUPPLY AND REFERENCE
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vin 50m
cin vin 0 1u
vrefsource refsource 0 pwl(0 0 {ramp} {vref})
rref refsource vref 10k

* REGULATOR
xldo vin vref vout vout 0 ldo

* OUTPUT NETWORK
* 50 mA as 36 ohm, with the soft start's charging current on top of it
cout vout esrnode 4.7u
resr esrnode 0 1m
rload vout 0 36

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
tran 20n 4.1m 0 1u uic
let ibias = i(vreplica) * 1e6
meas tran vref_final max v(refsource)
let vref_half = vref_final / 2
meas tran t_half when v(refsource)=vref_half rise=1
let t_read = 2 * t_half + 3m
meas tran vout_read find v(vout) at=t_read
meas tran ibias_read find ibias at=t_read
meas tran vout_100u find v(vout) at=100u
meas tran vout_500u find v(vout) at=500u
meas tran t_close when v(vout)=1.7 rise=1
meas tran vout_peak max v(vout) from=t_close to=t_read
echo "vout_peak_v = $&vout_peak"
echo "vout_100us_v = $&vout_100u"
echo "vout_500us_v = $&vout_500u"

if ibias_read < 0.1
  echo "not regulating: reference current $&ibias_read uA, below half its value"
else
  if vout_peak > 1.9
    echo "not regulating: output peaked at $&vout_peak V after the loop closed, above 1.9 V"
  else
    echo "vout_v = $&vout_read"
    echo "ibias_ua = $&ibias_read"
  end
end

.endc
.end
