* LDO output shorted for 1 ms through 0.1 ohm and released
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
* A conductance that draws iload at 1.8 V, as the restart bench's resistor
* does. With iload at 0 it is open, and the divider alone drains the output.
cout vout esrnode 4.7u
resr esrnode 0 1m
bload vout 0 i = v(vout) * {iload} / 1.8
* 0.1 ohm from 20 us to 1.021 ms, with 1 us edges
vshort shortctl 0 pwl(0 0 20u 0 21u 1 1.021m 1 1.022m 0)
bshort vout 0 i = v(vout) * v(shortctl) * 10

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
.save v(vout) v(shortctl) i(vreplica)

.control
set num_threads=1
* Steps of 5 us read every figure within 0.1 mV of 0.2 us ones (tt at both
* loads, ff_hot at 1 mA), and run about 18 times faster.
tran 0.1u 26.022m 0 5u

* READINGS
* The peak and the 3 ms reading start at the end of the release edge, and the
* window runs from 0.5 to 25 ms after it. The window's extremes include the
* output interpolated at its start, because the output is still falling steeply
* there. The first 5 us step past it read 0.2 mV low at ff_hot and 1 mA, inside
* the window where 0.2 us steps were outside it.
let ishort = v(vout) * v(shortctl) * 10
let ibias = i(vreplica) * 1e6
meas tran ibias_ua find ibias at=19u
meas tran vbefore find v(vout) at=19u
meas tran iheld find ishort at=1.02m
meas tran vpeak max v(vout) from=1.022m to=4.022m
meas tran vread find v(vout) at=4.022m
meas tran vlow min v(vout) from=1.522m to=26.022m
meas tran vhigh max v(vout) from=1.522m to=26.022m
meas tran vstart find v(vout) at=1.522m
if vstart < vlow
  let vlow = vstart
end
if vstart > vhigh
  let vhigh = vstart
end
let short_ma = iheld * 1000
echo "vout_before_v = $&vbefore"
echo "short_end_ma = $&short_ma"

if ibias_ua < 0.1
  echo "not regulating: reference current $&ibias_ua uA, below half its value"
else
  if vbefore < 1.7 or vbefore > 1.9
    echo "not regulating: output $&vbefore V before the short, outside 1.7 to 1.9 V"
  else
    echo "peak_v = $&vpeak"
    echo "vout_v = $&vread"
    echo "vout_min_v = $&vlow"
    echo "vout_max_v = $&vhigh"
  end
end
.endc
.end
