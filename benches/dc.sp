* LDO load regulation, 0.1 to 50 mA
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
iout vout 0 1m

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
let ibias = i(vreplica)
let ibias_ua = ibias * 1e6
set biasok = 0
if ibias_ua > 0.1
  set biasok = 1
end
echo "ibias_op_ua = $&ibias_ua"

dc iout 1e-4 50e-3 0.499e-3
wrdata load_regulation.txt v(vout)
let vmax = maximum(v(vout))
let vmin = minimum(v(vout))
let load_reg = (vmax - vmin) * 1000
meas dc vout_1m find v(vout) at=1e-3
meas dc fb_1m find v(xldo.fb) at=1e-3
meas dc ref_1m find v(vref) at=1e-3
let last = length(v(vout)) - 1
let va_light = v(xldo.xcore.va)[0]
let va_heavy = v(xldo.xcore.va)[last]
let gate_light = v(xldo.gate)[0]
let gate_heavy = v(xldo.gate)[last]
let offset = (fb_1m - ref_1m) * 1000
echo "va_v_0m1 = $&va_light"
echo "va_v_50m = $&va_heavy"
echo "gate_v_0m1 = $&gate_light"
echo "gate_v_50m = $&gate_heavy"

* Figures are printed only while the regulator regulates in its window.
if $biasok = 0
  echo "not regulating: reference current below half its value"
else
  if vmin < 1.7 or vmax > 1.9
    echo "not regulating: output $&vmin to $&vmax V, outside 1.7 to 1.9 V"
  else
    echo "vout_v = $&vout_1m"
    echo "load_reg_mv = $&load_reg"
    echo "offset_mv = $&offset"
  end
end
.endc
.end
