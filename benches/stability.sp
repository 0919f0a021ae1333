* LDO loop gain by Tian's method, probe between VOUT and SENSE
.include $ROOT/cells/ldo.spice

* SUPPLY AND REFERENCE
vsupply supply 0 {vdd}
rsupply supply vin 50m
cin vin 0 1u
vrefsource refsource 0 {vref}
rref refsource vref 10k

* REGULATOR
xldo vin vref sense vout 0 ldo

* OUTPUT NETWORK
cout vout esrnode 4.7u
resr esrnode 0 {max(esr, 1u)}
cbypass vout bypassnode {max(cbyp, 1e-18)}
rbypass bypassnode 0 5m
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

* LOOP-GAIN PROBE
* VOUT is the driving side, SENSE the loop input; both sources are zero at DC
vprobe sense vout dc 0 ac 1
iprobe 0 sense dc 0 ac 0

* OPERATING POINT HINTS AND SOLVER OPTIONS
.include $ROOT/benches/regulator.inc

* SAVED VECTORS
.save v(vout) v(sense) i(vprobe) i(vreplica)
.save v(xldo.gate) v(xldo.xcore.xamp_xrecovery_up) v(xldo.xcore.xamp_xrecovery_down) v(xldo.xcore.xamp_xrecovery_pullexcess)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

* VOLTAGE RUN AND ITS OPERATING POINT
* Every ac analysis solves an operating point of its own, so no separate op is
* run. keepopinfo keeps the voltage run's one as the plot op1, and the
* regulation check below reads the point that run was linearised at.
option keepopinfo
ac dec 20 0.1 1g
let ibias_ua = op1.i(vreplica) * 1e6
let vout_op = op1.v(vout)
echo "vout_op_v = $&vout_op"
echo "ibias_op_ua = $&ibias_ua"
set regulating = 0
if ibias_ua > 0.1 and vout_op > 1.7 and vout_op < 1.9
  set regulating = 1
end

* CURRENT RUN
* The loop files are written only while the regulator regulates, so the post step fails otherwise.
if $regulating = 1
  wrdata loop_voltage.txt v(vout) v(sense) i(vprobe)
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 20 0.1 1g
  wrdata loop_current.txt v(vout) v(sense) i(vprobe)

  * REPEATED VOLTAGE RUN
  * The voltage run's point is the deck's first and the only one with the hints.
  * Where its source stepping fails, ngspice falls back to a transient start-up
  * that can settle short of the point that the current run then solves, as at
  * tt, 2.5 V and no load, 7 mV apart at GATE. The voltage run is then repeated
  * on a point solved like the current run's.
  set voltage_op = op1
  let apart = abs(op1.v(xldo.gate) - op2.v(xldo.gate))
  if apart > 0.5m
    echo "voltage run repeated: its first point lay $&apart V from the current run's at GATE"
    alter iprobe acmag=0
    alter vprobe acmag=1
    ac dec 20 0.1 1g
    wrdata loop_voltage.txt v(vout) v(sense) i(vprobe)
    set voltage_op = op3
  end

  * BOTH OPERATING POINTS
  * The output, GATE and the recovery's three rectifiers of the voltage run and
  * of the current run (op2). The values go through a variable, because setplot
  * hides the ac plot's vectors.
  set points = ( )
  foreach run $voltage_op op2
    let point = {$run}.v(vout)
    set points = ( $points $&point )
    let point = {$run}.v(xldo.gate)
    set points = ( $points $&point )
    let point = {$run}.v(xldo.xcore.xamp_xrecovery_up)
    set points = ( $points $&point )
    let point = {$run}.v(xldo.xcore.xamp_xrecovery_down)
    set points = ( $points $&point )
    let point = {$run}.v(xldo.xcore.xamp_xrecovery_pullexcess)
    set points = ( $points $&point )
  end
  setplot new
  compose point values $points
  wrdata operating_points.txt point
else
  echo "not regulating: reference current $&ibias_ua uA, output $&vout_op V"
end
.endc
.end
