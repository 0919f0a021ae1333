* LDO cold start into a 72 mA sink and 2.2 uF of bypass, input and reference ramped together
.include $ROOT/cells/ldo.spice

* SUPPLY AND REFERENCE
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vin 50m
cin vin 0 1u
vrefsource refsource 0 pwl(0 0 {ramp} {vref})
rref refsource vref 10k

* REGULATOR
xldo vin vref vout vout 0 ldo

* OUTPUT NETWORK
* A sink of 72 mA, near the limit's onset, with the largest bypass. The sink
* draws its full current while the output is still low, so the charging current
* adds to it and the limit acts at every corner. A resistor does not. With a
* 1 us ramp, 36 ohm alone reached the limit at ff_hot only, and 25 ohm with
* 2.2 uF missed it at tt and ss_cold (signoff sim at the four corners on the
* cells of 297860a). The sink fades out below 0.3 V, so it cannot drive the
* output below ground.
cout vout esrnode 4.7u
resr esrnode 0 1m
cbypass vout 0 2.2u
bload vout 0 i = 72m * tanh(v(vout) / 0.1)

* REFERENCE CURRENT READOUT
* A replica of the lower rppd half of the reference sits at copies of its end
* voltages, so it carries the reference current without an ammeter in the cell.
ereplicatop replicatop 0 xldo.xbias.rmid 0 1
ereplicabottom replicabottom 0 xldo.xbias.rtail 0 1
xreplica replicatop replicasense 0 rppd w=0.5u l=33.5u b=9
vreplica replicasense replicabottom 0

.control
set num_threads=1
option method=gear reltol=1e-4
tran 20n 4.1m 0 1u uic
let ibias = i(vreplica) * 1e6
meas tran vref_final max v(refsource)
let vref_half = vref_final / 2
meas tran t_half when v(refsource)=vref_half rise=1
let t_read = 2 * t_half + 3m
meas tran vout_read find v(vout) at=t_read
meas tran ibias_read find ibias at=t_read
meas tran vout_100u find v(vout) at=100u
meas tran vout_500u find v(vout) at=500u
meas tran t_close when v(vout)=1.7 rise=1
meas tran vout_peak max v(vout) from=t_close to=t_read
echo "vout_peak_v = $&vout_peak"
echo "vout_100us_v = $&vout_100u"
echo "vout_500us_v = $&vout_500u"

* LIMIT
* The sense node is read from 20 us on. At the end of the hold, 2 to 3 us into
* a 1 us ramp, GATE dips for about a microsecond and the sense node jumps while
* the bias and the threshold are still coming up. The excess is taken against
* the threshold at each instant, because the threshold follows a slow ramp.
meas tran sense_peak max v(xldo.xcore.xlimit_sense) from=20u to=t_read
let excess = v(xldo.xcore.xlimit_sense) - v(xldo.xcore.xlimit_threshold)
meas tran excess_peak max excess from=20u to=t_read
meas tran threshold_read find v(xldo.xcore.xlimit_threshold) at=t_read
let excess_mv = excess_peak * 1000
echo "sense_peak_v = $&sense_peak"
echo "threshold_v = $&threshold_read"
echo "sense_excess_mv = $&excess_mv"

if ibias_read < 0.1
  echo "not regulating: reference current $&ibias_read uA, below half its value"
else
  if vout_peak > 1.9
    echo "not regulating: output peaked at $&vout_peak V after the loop closed, above 1.9 V"
  else
    if excess_peak > 0
      echo "vout_v = $&vout_read"
      echo "ibias_ua = $&ibias_read"
    else
      let shortfall_mv = -excess_mv
      echo "limit never acted: the sense node stayed $&shortfall_mv mV below its threshold, with a peak of $&sense_peak V"
    end
  end
end

.endc
.end
