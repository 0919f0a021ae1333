* LDO at 50 mA with the input swept slowly through dropout and back
.include $ROOT/cells/ldo.spice

* SUPPLY AND REFERENCE
* A 12 ms cosine from 2.2 V, above dropout at every corner, down to 1.6 V and
* back, at most 0.16 V/ms. It has no corners that the ripple filter would see.
vsupply supply 0 sin(1.9 0.3 83.333 0 0 90)
rsupply supply vin 50m
cin vin 0 1u
vrefsource refsource 0 {vref}
rref refsource vref 10k

* REGULATOR
xldo vin vref vout vout 0 ldo

* OUTPUT NETWORK
* no ESR and no bypass, where the detector loop has the least damping
cout vout esrnode 4.7u
resr esrnode 0 1u
* The load is an ideal sink that fades out below 0.3 V, so the operating point
* has no solution with the output driven below ground; at 1.8 V it is exact.
bload vout 0 i = 50m * tanh(v(vout) / 0.1)

* RIPPLE FILTER
* Two buffered 10 us high-pass sections. The sweep alone reads about 0.02 mV at
* their output, and ringing above 30 kHz passes with less than 10% loss.
bfollow follow 0 v = v(vout)
cfirst follow first 1n
rfirst first 0 10k
bsecondin secondin 0 v = v(first)
csecond secondin ripple 1n
rsecond ripple 0 10k

* OPERATING POINT HINTS AND SOLVER OPTIONS
.include $ROOT/benches/regulator.inc

.control
set num_threads=1
tran 1u 12m 0 1u
meas tran ripple_high max v(ripple) from=0.5m to=12m
meas tran ripple_low min v(ripple) from=0.5m to=12m
meas tran vout_start find v(vout) at=0.5m
meas tran vout_low min v(vout) from=0.5m to=12m
meas tran vout_end find v(vout) at=12m
let ripple_mv = (ripple_high - ripple_low) * 1000
echo "vout_start_v = $&vout_start"
echo "vout_low_v = $&vout_low"
echo "vout_end_v = $&vout_end"
if vout_start < 1.7 or vout_start > 1.9 or vout_end < 1.7 or vout_end > 1.9
  echo "not regulating: output $&vout_start V before and $&vout_end V after the ramp, outside 1.7 to 1.9 V"
else
  echo "ramp_ripple_mv = $&ripple_mv"
end
.endc
.end
