* LDO supply rejection at 1 kHz
.include $ROOT/cells/ldo.spice

* SUPPLY AND REFERENCE
vsupply supply 0 dc {vdd} ac 1
rsupply supply vin 50m
cin vin 0 1u
vrefsource refsource 0 {vref}
rref refsource vref 10k

* REGULATOR
xldo vin vref vout vout 0 ldo

* OUTPUT NETWORK
* ESR hardly matters at 1 kHz, where 4.7 uF is 34 ohm
cout vout esrnode 4.7u
resr esrnode 0 1m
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
op
let ibias_ua = i(vreplica) * 1e6
let vout_op = v(vout)
set biasok = 0
if ibias_ua > 0.1
  set biasok = 1
end
set vout_op = $&vout_op

ac dec 20 10 10meg
let rejection = -db(v(vout) / v(vin))
let gate_follow = mag(v(xldo.gate) / v(vin))
* rejection against frequency, for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata psrr.txt rejection
meas ac psrr_1k find rejection at=1k
meas ac gate_vin_1k find gate_follow at=1k
meas ac psrr_100k find rejection at=100k
echo "gate_vin_1k = $&gate_vin_1k"
echo "psrr_100k_db = $&psrr_100k"

if $biasok = 0
  echo "not regulating: reference current below half its value"
else
  if $vout_op < 1.7 or $vout_op > 1.9
    echo "not regulating: output $vout_op V, outside 1.7 to 1.9 V"
  else
    echo "psrr_1k_db = $&psrr_1k"
  end
end
.endc
.end
