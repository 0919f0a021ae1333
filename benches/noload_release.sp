* LDO load of 50 mA released to no load in 1 us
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
* 50 mA until 20 us, none from 21 us on. The control voltage multiplies the
* sink, so after the edge it is exactly zero and the divider alone drains the
* output. The tanh keeps the operating point from solutions below ground.
vloadlevel loadlevel 0 pwl(0 50m 20u 50m 21u 0)
bload vout 0 i = v(loadlevel) * tanh(v(vout) / 0.1)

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

* SAVED VECTORS
.save v(vout) i(vreplica)

.control
set num_threads=1
* Steps of 5 us read the peak and the window within 0.1 mV of 1 us ones (tt
* at 3.6 V, ss_hot at 2.5 V), and take a quarter of the time.
tran 1u 25.021m 0 5u

* READINGS
* The window runs from 0.5 to 25 ms after the end of the edge. Its extremes
* include the output interpolated at its start, where the output can still be
* falling steeply, so that the first 5 us step past it cannot read low.
let ibias = i(vreplica) * 1e6
meas tran ibias_ua find ibias at=19u
meas tran vbefore find v(vout) at=19u
meas tran vpeak max v(vout) from=21u to=25.021m
meas tran vlow min v(vout) from=0.521m to=25.021m
meas tran vhigh max v(vout) from=0.521m to=25.021m
meas tran vstart find v(vout) at=0.521m
if vstart < vlow
  let vlow = vstart
end
if vstart > vhigh
  let vhigh = vstart
end
echo "vout_before_v = $&vbefore"

if ibias_ua < 0.1
  echo "not regulating: reference current $&ibias_ua uA, below half its value"
else
  if vbefore < 1.7 or vbefore > 1.9
    echo "not regulating: output $&vbefore V before the release, outside 1.7 to 1.9 V"
  else
    echo "peak_v = $&vpeak"
    echo "vout_min_v = $&vlow"
    echo "vout_max_v = $&vhigh"
  end
end
.endc
.end
