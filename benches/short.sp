* LDO output shorted to ground through 0.1 ohm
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
* 0.1 ohm from 20 us on, applied in 1 us
vshort shortctl 0 pwl(0 0 20u 0 21u 1)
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

.control
set num_threads=1
tran 0.1u 0.5m 0 0.2u
let ishort = v(vout) * v(shortctl) * 10
let isupply = (v(supply) - v(vin)) / 50m
let dissipation = (v(vin) - v(vout)) * (ishort + v(vout) / 1.8k)
let ibias = i(vreplica) * 1e6
meas tran ibias_ua find ibias at=19u
meas tran vbefore find v(vout) at=19u
meas tran ipeak max ishort from=20u to=0.5m
meas tran iheld max ishort from=0.4m to=0.5m
meas tran iheld_low min ishort from=0.4m to=0.5m
meas tran pheld avg dissipation from=0.4m to=0.5m
meas tran vheld max v(vout) from=0.4m to=0.5m
let short_ma = iheld * 1000
let short_low_ma = iheld_low * 1000
echo "vout_before_v = $&vbefore"
echo "short_peak_a = $&ipeak"
echo "short_low_ma = $&short_low_ma"
echo "vout_shorted_v = $&vheld"
echo "dissipation_w = $&pheld"

if ibias_ua < 0.1
  echo "not regulating: reference current $&ibias_ua uA, below half its value"
else
  if vbefore < 1.7 or vbefore > 1.9
    echo "not regulating: output $&vbefore V before the short, outside 1.7 to 1.9 V"
  else
    echo "short_ma = $&short_ma"
  end
end
.endc
.end
