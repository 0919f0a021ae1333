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

* OPERATING POINT READOUT
* The AC run makes an operating point of its own. opprobe drives nothing but
* opread, so opread less VOUT in the AC run is that point's output voltage.
vopprobe opprobe 0 dc 0 ac 1
bopread opread 0 v = v(vout) + v(opprobe) * v(vout)

* OPERATING POINT HINTS AND SOLVER OPTIONS
.include $ROOT/benches/regulator.inc

.control
set num_threads=1
op
let ibias_ua = i(vreplica) * 1e6
let vout_op = v(vout)
echo "vout_op_v = $&vout_op"
echo "ibias_op_ua = $&ibias_ua"
set regulating = 0
if ibias_ua > 0.1 and vout_op > 1.7 and vout_op < 1.9
  set regulating = 1
end

* The AC file is written only while the first op regulates, and the post step
* judges the AC run's own operating point before it prints any figure.
if $regulating = 1
  ac dec 20 10 10meg
  let rejection = -db(v(vout) / v(vin))
  * rejection against frequency, for the datasheet plot
  set wr_singlescale
  set wr_vecnames
  wrdata psrr.txt rejection
  set numdgt=15
  wrdata psrr_ac.txt v(vout) v(vin) v(xldo.gate) v(opread)
else
  echo "not regulating: reference current $&ibias_ua uA, output $&vout_op V"
end
.endc
.end
