* LDO held in the current limit by a 10 ohm overload
.include $ROOT/cells/ldo.spice

* SUPPLY AND REFERENCE
vsupply supply 0 {vdd}
rsupply supply vin 50m
cin vin 0 1u
vrefsource refsource 0 {vref}
rref refsource vref 10k

* REGULATOR
xldo vin vref vout vout 0 ldo

* OUTPUT NETWORK
cout vout esrnode 4.7u
resr esrnode 0 1m
rload vout 0 1.8k
* 10 ohm from 20 us on, applied in 1 us; it asks for 180 mA at 1.8 V
vover overctl 0 pwl(0 0 20u 0 21u 1)
bover vout 0 i = v(vout) * v(overctl) / 10

* REFERENCE CURRENT READOUT
* A replica of the lower rppd half of the reference sits at copies of its end
* voltages, so it carries the reference current without an ammeter in the cell.
ereplicatop replicatop 0 xldo.xbias.rmid 0 1
ereplicabottom replicabottom 0 xldo.xbias.rtail 0 1
xreplica replicatop replicasense 0 rppd w=0.5u l=33.5u b=9
vreplica replicasense replicabottom 0

* OPERATING POINT HINTS AND SOLVER OPTIONS
.include $ROOT/benches/regulator.inc
.nodeset v(xldo.xcore.xlimit_error)=0

.control
set num_threads=1
tran 0.1u 1m 0 0.2u
let ibias = i(vreplica) * 1e6
meas tran ibias_ua find ibias at=19u
meas tran vbefore find v(vout) at=19u
meas tran vhigh max v(vout) from=0.6m to=1m
meas tran vlow min v(vout) from=0.6m to=1m
let ripple = (vhigh - vlow) * 1000
echo "vout_before_v = $&vbefore"
echo "vout_held_v = $&vhigh"

if ibias_ua < 0.1
  echo "not regulating: reference current $&ibias_ua uA, below half its value"
else
  if vbefore < 1.7 or vbefore > 1.9
    echo "not regulating: output $&vbefore V before the overload, outside 1.7 to 1.9 V"
  else
    if vhigh > 1.6
      echo "not regulating: output $&vhigh V under the overload, so the limit does not hold it"
    else
      echo "ripple_mv = $&ripple"
    end
  end
end
.endc
.end
