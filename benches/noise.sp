* LDO output noise, 10 Hz to 100 kHz, reference excluded
.include $ROOT/cells/ldo.spice

* SUPPLY AND REFERENCE
* The reference and its source resistor are kept silent.
vsupply supply 0 dc {vdd} ac 1
rsupply supply vin 50m
cin vin 0 1u
vrefsource refsource 0 {vref}
rref refsource vref 10k noisy=0

* REGULATOR
xldo vin vref vout vout 0 ldo

* OUTPUT NETWORK
cout vout esrnode 4.7u
resr esrnode 0 1m
* The load is an ideal sink that fades out below 0.3 V, so the operating point
* has no solution with the output driven below ground; at 1.8 V it is exact.
bload vout 0 i = {iload} * tanh(v(vout) / 0.1)

* REFERENCE CURRENT READOUT
* A replica of the lower rppd half of the reference sits at copies of its end
* voltages, so it carries the reference current without an ammeter in the cell.
ereplicatop replicatop 0 xldo.xbias.rmid 0 1
ereplicabottom replicabottom 0 xldo.xbias.rtail 0 1
xreplica replicatop replicasense 0 rppd w=0.5u l=33.5u b=9
vreplica replicasense replicabottom 0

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
let ibias_ua = i(vreplica) * 1e6
let vout_op = v(vout)
set biasok = 0
if ibias_ua > 0.1
  set biasok = 1
end
set vout_op = $&vout_op

noise v(vout) vsupply dec 20 10 100k
setplot noise1
let density_100 = onoise_spectrum[20] * 1e9
let density_10k = onoise_spectrum[60] * 1e9
echo "density_100hz_nv = $&density_100"
echo "density_10khz_nv = $&density_10k"
setplot noise2
let total_uv = onoise_total * 1e6

if $biasok = 0
  echo "not regulating: reference current below half its value"
else
  if $vout_op < 1.7 or $vout_op > 1.9
    echo "not regulating: output $vout_op V, outside 1.7 to 1.9 V"
  else
    echo "noise_uvrms = $&total_uv"
  end
end
.endc
.end
