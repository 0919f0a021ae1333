* LDO dropout at 50 mA, input swept down to 1.6 V
.include $ROOT/cells/ldo.spice

* SUPPLY AND REFERENCE
* The series source lowers the pin from {vdd} down to 1.6 V.
vsupply supply 0 {vdd}
vdrop supply supplydown 0
rsupply supplydown vin 50m
cin vin 0 1u
vrefsource refsource 0 {vref}
rref refsource vref 10k

* REGULATOR
xldo vin vref vout vout 0 ldo

* OUTPUT NETWORK
cout vout esrnode 4.7u
resr esrnode 0 1m
* The load is an ideal 50 mA sink that fades out below 0.3 V, so the operating
* point has no solution with the output driven below ground. It draws exactly
* 50 mA at the 1% point, where a resistor would read it at 49.5 mA.
bload vout 0 i = 50m * tanh(v(vout) / 0.1)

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
let span = @vsupply[dc] - 1.6
set span = $&span
dc vdrop 0 $span 1m
let ibias_ua = i(vreplica)[0] * 1e6
let vnom = v(vout)[0]
set biasok = 0
if ibias_ua > 0.1
  set biasok = 1
end
set vnom = $&vnom
echo "vout_start_v = $&vnom"
let vtarget = 0.99 * $vnom
meas dc vin_at find v(vin) when v(vout)=vtarget fall=1
meas dc va_at find v(xldo.xcore.va) when v(vout)=vtarget fall=1
meas dc gate_at find v(xldo.gate) when v(vout)=vtarget fall=1
let vsg_follower = gate_at - va_at
let dropout = (vin_at - vtarget) * 1000
echo "va_at_v = $&va_at"
echo "gate_at_v = $&gate_at"
echo "vsg_follower_v = $&vsg_follower"

if $biasok = 0
  echo "not regulating: reference current below half its value"
else
  if $vnom < 1.7 or $vnom > 1.9
    echo "not regulating: output $vnom V at the corner supply, outside 1.7 to 1.9 V"
  else
    echo "dropout_mv = $&dropout"
  end
end
.endc
.end
