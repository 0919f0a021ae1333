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

* OPERATING POINT HINTS AND SOLVER OPTIONS
.include $ROOT/benches/regulator.inc

.control
set num_threads=1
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
