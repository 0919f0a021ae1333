* LDO output against load current through the current limit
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
* A swept conductance, so the load line crosses the limit at every step and
* the operating point stays unique down to a near short.
vconductance conductance 0 1m
bload vout 0 i = v(vout) * v(conductance)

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
dc vconductance 1m 1 1m
let iout = v(vout) * v(conductance)
let ibias_ua = i(vreplica)[0] * 1e6
let vnom = v(vout)[0]
let vtarget = 0.9 * vnom
let vlast = v(vout)[length(v(vout)) - 1]
meas dc onset find iout when v(vout)=vtarget fall=1
let onset_ma = onset * 1000
let iout_last_ma = iout[length(iout) - 1] * 1000
echo "vout_start_v = $&vnom"
echo "vout_last_v = $&vlast"
echo "iout_last_ma = $&iout_last_ma"

if ibias_ua < 0.1
  echo "not regulating: reference current $&ibias_ua uA, below half its value"
else
  if vnom < 1.7 or vnom > 1.9
    echo "not regulating: output $&vnom V at 1.8 mA, outside 1.7 to 1.9 V"
  else
    echo "onset_ma = $&onset_ma"
  end
end

* output voltage against load current, for the datasheet plot
set wr_singlescale
set wr_vecnames
set numdgt=6
wrdata limit.txt iout v(vout)
.endc
.end
