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
* vcap reads the output capacitor's current. At a DC solution the capacitor is
* open, and vcap carries only the 6 pA of the 300 GOhm shunt on its node.
vcap vout capnode 0
cout capnode esrnode 4.7u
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

* LOAD SWEEP
* The sweep runs from no external load in steps of 0.1 mA, and its first point
* only leads in. ngspice solves the first point of a sweep afresh, and where
* source stepping fails there it takes the end of the 4 ms transient fallback of
* benches/solver.inc, which is no DC solution. In a run of this deck at ss_cold
* and 3.6 V input with the sweep starting at 0.1 mA, that first point stood
* 4.5 mV above the rest, with 0.18 mA still in the output capacitor. Each later
* point starts its Newton iterations from the point before, so the figures are
* read from the second point on, with the load as their scale.
dc iout 0 50e-3 0.1e-3
let last = length(v(vout)) - 1
let load = "i-sweep"[1,last]
let vout_load = v(vout)[1,last]
let fb_load = v(xldo.fb)[1,last]
let ref_load = v(vref)[1,last]
let va_load = v(xldo.xcore.va)[1,last]
let gate_load = v(xldo.gate)[1,last]
let cap_pa = -1
let cap_load = abs(i(vcap)[1,last])
setscale load
wrdata load_regulation.txt vout_load
let vmax = maximum(vout_load)
let vmin = minimum(vout_load)
let load_reg = (vmax - vmin) * 1000
let cap_pa = maximum(cap_load) * 1e12
meas dc vout_1m find vout_load at=1e-3
meas dc fb_1m find fb_load at=1e-3
meas dc ref_1m find ref_load at=1e-3
let heavy = length(load) - 1
let va_light = va_load[0]
let va_heavy = va_load[heavy]
let gate_light = gate_load[0]
let gate_heavy = gate_load[heavy]
let offset = (fb_1m - ref_1m) * 1000
echo "va_v_0m1 = $&va_light"
echo "va_v_50m = $&va_heavy"
echo "gate_v_0m1 = $&gate_light"
echo "gate_v_50m = $&gate_heavy"
if cap_pa >= 0
  echo "cap_current_pa = $&cap_pa"
end

* Figures are printed only from DC solutions, and while the regulator regulates
* in its window. More than 1 nA in the output capacitor marks a point that came
* from the transient fallback, and a current left unread withholds them too.
if $biasok = 0
  echo "not regulating: reference current below half its value"
else
  if cap_pa < 0
    echo "no DC check: the output capacitor's current was not read"
  else
    if cap_pa > 1000
      echo "no DC solution: the output capacitor carries up to $&cap_pa pA at a point of the sweep"
    else
      if vmin < 1.7 or vmax > 1.9
        echo "not regulating: output $&vmin to $&vmax V, outside 1.7 to 1.9 V"
      else
        echo "vout_v = $&vout_1m"
        echo "load_reg_mv = $&load_reg"
        echo "offset_mv = $&offset"
      end
    end
  end
end
.endc
.end
