* Core DC gain from FB to GATE, loaded by the pass device at the regulating point
.include $ROOT/cells/bias.spice
.include $ROOT/cells/pass.spice
.include $ROOT/cells/divider.spice

* SUPPLY AND REFERENCE
vsupply supply 0 {vdd}
rsupply supply vin 50m
cin vin 0 1u
vrefsource refsource 0 {vref}
rref refsource vref 10k

* CORE, BIAS AND PASS DEVICE
xbias vin 0 ibn bias
xcore vin 0 vref fb ibn gate isns vout core
vpass vin passin 0
xpass passin gate vout isns pass
* gate strap along the 20 mm pass device, as in the regulator
cwgate gate 0 0.5p

* OUTPUT NETWORK
cout vout esrnode 4.7u
resr esrnode 0 1m
* The load fades out below 0.3 V, so the operating point has no solution with
* the output driven below ground; at 1.8 V it is exact.
bload vout 0 i = {iload} * tanh(v(vout) / 0.1)
vloadvalue loadvalue 0 {iload}

* FEEDBACK
* The divider gives FB its own source impedance. The huge inductor closes the
* loop at DC only, so the operating point is the regulating one.
lbreak vout sense 1e12
xdivider sense fb 0 divider
cbreak sense drive 10
vdrive drive 0 dc 0 ac 1

* OPERATING POINT HINTS
.nodeset v(vout)=1.8
.nodeset v(xcore.xbuffer_h)={vdd} v(xcore.hold)=0 v(xcore.xbuffer_hl)={vdd}
.nodeset v(xcore.xbuffer_p)=0 v(xcore.xbuffer_q)={vdd} v(xbias.sense)=0
.nodeset v(xcore.dropout)=0 v(xcore.xlimit_error)=0

* SOLVER OPTIONS
.include $ROOT/benches/solver.inc

.control
set num_threads=1
op
let vout_op = v(vout)
let ipass = i(vpass)
let iexpected = v(loadvalue) + i(lbreak)
let current_error = abs(ipass / iexpected - 1)
let output_error = abs(vout_op / 1.8 - 1)
* The gain is printed only at the intended operating point: the pass device
* carries the load and the divider current within 5 %, and the output is within 2 %.
if (current_error > 0.05) | (output_error > 0.02)
  echo "not regulating: pass current $&ipass A for $&iexpected A, output $&vout_op V"
else
  ac dec 5 1m 10
  let gain = db(v(gate) / v(fb))
  meas ac gain_dc find gain at=1m
  echo "gain_db = $&gain_dc"
end
.endc
.end
