* LDO output on input steps between 3.6 and 2.5 V in 1 us, falling and rising
.include $ROOT/cells/ldo.spice

* SUPPLY AND REFERENCE
* The input levels are the bench's own, so that every corner steps the whole
* input range. Falls at 0.1 ms, rises at 3.1 ms, each edge 1 us.
vsupply supply 0 pwl(0 3.6 100u 3.6 101u 2.5 3.1m 2.5 3.101m 3.6)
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
* The load is an ideal sink that fades out below 0.3 V, so the operating point
* has no solution with the output driven below ground; at 1.8 V it is exact.
bload vout 0 i = {iload} * tanh(v(vout) / 0.1)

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
* Steps of 0.2 us read the peaks within 0.1 mV of 0.1 us ones.
tran 1u 6.1m 0 0.2u

* DEVIATIONS
* Each edge is read against the output at its start, up to the next edge.
let ibias_ua = i(vreplica) * 1e6
meas tran fall_ibias find ibias_ua at=100u
meas tran fall_before find v(vout) at=100u
meas tran fall_high max v(vout) from=100u to=3.1m
meas tran fall_low min v(vout) from=100u to=3.1m
meas tran rise_ibias find ibias_ua at=3.1m
meas tran rise_before find v(vout) at=3.1m
meas tran rise_high max v(vout) from=3.1m to=6.1m
meas tran rise_low min v(vout) from=3.1m to=6.1m
let fall_mv = (fall_high - fall_before) * 1000
if fall_before - fall_low > fall_high - fall_before
  let fall_mv = (fall_before - fall_low) * 1000
end
let rise_mv = (rise_high - rise_before) * 1000
if rise_before - rise_low > rise_high - rise_before
  let rise_mv = (rise_before - rise_low) * 1000
end
echo "vout_fall_start_v = $&fall_before"
echo "vout_rise_start_v = $&rise_before"

if fall_ibias < 0.1 or fall_before < 1.7 or fall_before > 1.9
  echo "not regulating before the fall: reference current $&fall_ibias uA, output $&fall_before V"
else
  echo "line_fall_mv = $&fall_mv"
end
if rise_ibias < 0.1 or rise_before < 1.7 or rise_before > 1.9
  echo "not regulating before the rise: reference current $&rise_ibias uA, output $&rise_before V"
else
  echo "line_rise_mv = $&rise_mv"
end

* output and input against time, for the datasheet plot
* Resampled to the 1 us output step and written in six digits, the file stays
* near 0.3 MB. The digits are set after the last echo, because numdgt also sets
* the printed digits.
linearize v(vin) v(vout)
set wr_singlescale
set wr_vecnames
set numdgt=6
wrdata line_step.txt v(vout) v(vin)
.endc
.end
