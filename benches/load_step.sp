* LDO undershoot and settling for a 1 to 50 mA step in 1 us, held 5 ms, and the release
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
* 50 mA from 21 us to 5.021 ms, then 1 mA for 5 ms
iout vout 0 pwl(0 1m 20u 1m 21u 50m 5.021m 50m 5.022m 1m)

* REFERENCE CURRENT READOUT
* A replica of the lower rppd half of the reference sits at copies of its end
* voltages, so it carries the reference current without an ammeter in the cell.
ereplicatop replicatop 0 xldo.xbias.rmid 0 1
ereplicabottom replicabottom 0 xldo.xbias.rtail 0 1
xreplica replicatop replicasense 0 rppd w=0.5u l=33.5u b=9
vreplica replicasense replicabottom 0

* OPERATING POINT HINTS AND SOLVER OPTIONS
.include $ROOT/benches/regulator.inc

* SAVED VECTORS
.save all @iout[current]

.control
set num_threads=1
op
let ibias_ua = i(vreplica) * 1e6
set biasok = 0
if ibias_ua > 0.1
  set biasok = 1
end

* FINAL VALUES
* Final values are the DC outputs at 1 and 50 mA, as the shaping pair still moves at the end of a hold.
set wr_singlescale
set wr_vecnames
dc iout 1m 50m 49m
wrdata load_step_dc.txt v(vout)

* UNDERSHOOT
* The undershoot keeps a run of its own in 10 ns steps. In one long run with
* 1 us steps it moved by up to 0.1 mV (ss_cold, 3.6 V).
tran 10n 200u
meas tran vbefore find v(vout) at=19u
meas tran vlow min v(vout) from=20u to=200u
meas tran vend find v(vout) at=200u
let undershoot = (vbefore - vlow) * 1000
echo "vout_before_v = $&vbefore"
echo "vout_end_v = $&vend"

if $biasok = 0
  echo "not regulating: reference current below half its value"
else
  if vbefore < 1.7 or vbefore > 1.9 or vend < 1.7 or vend > 1.9
    echo "not regulating: output $&vbefore V before and $&vend V after the step, outside 1.7 to 1.9 V"
  else
    echo "undershoot_mv = $&undershoot"
  end
end

* HOLD AND RELEASE
* Steps of 2 us read the settling within 0.1% of 1 us ones.
tran 10n 10.022m 0 2u
let iload = @iout[current]
wrdata load_step.txt v(vout) iload
.endc
.end
