* LDO output noise, 10 Hz to 100 kHz, reference excluded
.include $ROOT/cells/ldo.spice

* SUPPLY AND REFERENCE
* The reference and its source resistor are kept silent.
vsupply supply 0 dc {vdd}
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

* OPERATING POINT READOUT
* The noise run makes an operating point of its own. Its output is taken at
* opread, which carries VOUT's noise alone, and referred to opprobe, which
* drives nothing but opread, so onoise over inoise is that point's output voltage.
vopprobe opprobe 0 dc 0 ac 1
bopread opread 0 v = v(vout) + v(opprobe) * v(vout)

* OPERATING POINT HINTS AND SOLVER OPTIONS
.include $ROOT/benches/regulator.inc

.control
set num_threads=1
op
let ibias_ua = i(vreplica) * 1e6
let vout_op = v(vout)
echo "vout_op_v = $&vout_op"
echo "ibias_op_ua = $&ibias_ua"
set regulating = 0
if ibias_ua > 0.1 and vout_op > 1.7 and vout_op < 1.9
  set regulating = 1
end

* The noise file is written only while the first op regulates, and the post
* step judges the noise run's own operating point before it prints the total.
if $regulating = 1
  noise v(opread) vopprobe dec 20 10 100k
  setplot noise1
  * output noise density against frequency, for the datasheet plot
  set wr_singlescale
  set wr_vecnames
  wrdata noise_spectrum.txt onoise_spectrum
  let density_100 = onoise_spectrum[20] * 1e9
  let density_10k = onoise_spectrum[60] * 1e9
  echo "density_100hz_nv = $&density_100"
  echo "density_10khz_nv = $&density_10k"
  * the band total on every row, so that one table carries it
  let onoise_integrated = 0 * onoise_spectrum + noise2.onoise_total
  set numdgt=15
  wrdata noise_readout.txt onoise_spectrum inoise_spectrum onoise_integrated
else
  echo "not regulating: reference current $&ibias_ua uA, output $&vout_op V"
end
.endc
.end
