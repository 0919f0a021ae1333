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

* OPERATING POINT HINTS
* The output starts regulated, to avoid the railed solutions of an ideal load,
* and the hold and start-up logic starts in its running state.
.nodeset v(vout)=1.8
.nodeset v(xldo.xcore.xbuffer_h)={vdd} v(xldo.xcore.hold)=0 v(xldo.xcore.xbuffer_hl)={vdd}
.nodeset v(xldo.xcore.xbuffer_p)=0 v(xldo.xcore.xbuffer_q)={vdd} v(xldo.xbias.sense)=0
.nodeset v(xldo.xcore.dropout)=0

.control
set num_threads=1
* 1 TOhm from every node lets source stepping settle the hold and start-up
* inverters at -40 C; it draws picoamps. The low pivot tolerance keeps the sparse
* solver from dropping those tiny conductances, which broke the AC operating points.
option method=gear reltol=1e-4 rshunt=1e12 pivrel=1e-6
* ngspice keeps the .nodeset hints for the first operating point of a deck only,
* and a later one (each AC run makes its own) can fail gmin and source stepping.
* Its fallback is then a 4 ms start-up from rest at full supply, long enough for
* the output and the soft start to settle; the default 10 us left VOUT near 0.1 V.
optran 1 1 1 2u 4m 0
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
