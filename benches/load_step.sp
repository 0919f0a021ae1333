* LDO undershoot for a 1 to 50 mA step in 1 us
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
* 0.1 ohm ESR and no bypass
cout vout esrnode 4.7u
resr esrnode 0 0.1
iout vout 0 pwl(0 1m 20u 1m 21u 50m)

* REFERENCE CURRENT READOUT
* A replica of the lower rppd half of the reference sits at copies of its end
* voltages, so it carries the reference current without an ammeter in the cell.
ereplicatop replicatop 0 xldo.xbias.rmid 0 1
ereplicabottom replicabottom 0 xldo.xbias.rtail 0 1
xreplica replicatop replicasense 0 rppd w=0.5u l=33.5u b=9
vreplica replicasense replicabottom 0

* OPERATING POINT HINTS AND SOLVER OPTIONS
.include $ROOT/benches/regulator.inc

.control
set num_threads=1
op
let ibias_ua = i(vreplica) * 1e6
set biasok = 0
if ibias_ua > 0.1
  set biasok = 1
end

tran 10n 200u
meas tran vbefore find v(vout) at=19u
meas tran vlow min v(vout) from=20u to=200u
meas tran vend find v(vout) at=200u
let undershoot = (vbefore - vlow) * 1000
echo "vout_before_v = $&vbefore"
echo "vout_end_v = $&vend"

if $biasok = 0
  echo "not regulating: reference current below half its value"
else
  if vbefore < 1.7 or vbefore > 1.9 or vend < 1.7 or vend > 1.9
    echo "not regulating: output $&vbefore V before and $&vend V after the step, outside 1.7 to 1.9 V"
  else
    echo "undershoot_mv = $&undershoot"
  end
end
.endc
.end
