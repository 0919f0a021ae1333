* LDO open loop: amplifier gain and poles, gate and feedback-node poles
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
resr esrnode 0 1m
* The load is an ideal sink that fades out below 0.3 V, so the operating point
* has no solution with the output driven below ground; at 1.8 V it is exact.
bload vout 0 i = {iload} * tanh(v(vout) / 0.1)

* LOOP BREAK
* The huge inductor closes the loop at DC only, so the operating point is the regulating one.
lbreak vout sense 1e12
cbreak sense drive 10
vdrive drive 0 dc 0 ac 1

* OPERATING POINT HINTS AND SOLVER OPTIONS
.include $ROOT/benches/regulator.inc

.control
set num_threads=1
op
let vout_op = v(vout)
echo "vout_op_v = $&vout_op"

ac dec 20 1m 1g
let amp = v(xldo.xcore.va) / v(xldo.fb)
let amp_db = db(amp)
let follow_db = db(v(xldo.gate) / v(xldo.xcore.va))
let feedback_db = db(v(xldo.fb) / v(sense))
meas ac amp_dc_db find amp_db at=1m
meas ac amp_mid_db find amp_db at=20k
let amp_corner = amp_mid_db - 3
meas ac amp_pole_hz when amp_db=amp_corner fall=last
meas ac follow_dc_db find follow_db at=1k
let follow_corner = follow_dc_db - 3
meas ac gate_pole_hz when follow_db=follow_corner fall=1
* the follower's local loop, seen as peaking of VA to GATE on the drawn core
meas ac follow_max_db max follow_db from=1k to=1g
let follow_peaking = follow_max_db - follow_dc_db
meas ac feedback_dc_db find feedback_db at=1k
let feedback_corner = feedback_dc_db - 3
meas ac feedback_pole_hz when feedback_db=feedback_corner fall=1
let amp_mid = 10^(amp_mid_db / 20)
let follower_gain = 10^(follow_dc_db / 20)
echo "amp_mid = $&amp_mid"
echo "follower_gain = $&follower_gain"
echo "follow_peaking_db = $&follow_peaking"
.endc
.end
