* Bias reference output, reference current and start-up current after a cold start

* SUPPLY
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vin 50m
cin vin 0 1u
vpin vin vbias 0

* BIAS REFERENCE AND CORE LOAD
x1 vbias 0 ibn bias
vibn load ibn 0
xload1 load load vin vin sg13_hv_pmos w=4u l=2u
xload2 load load vin vin sg13_hv_pmos w=4u l=2u

* INPUT PAIR REPLICA
* Two 20u/1u devices at 1.02 and 0.98 of IBN/2 give the pair's gm by difference.
fhigh gmhigh 0 vibn 0.51
flow gmlow 0 vibn 0.49
xgmhigh gmhigh gmhigh vin vin sg13_hv_pmos w=20u l=1u
xgmlow gmlow gmlow vin vin sg13_hv_pmos w=20u l=1u

* RESISTOR READOUT
* A replica of the lower rppd half sits at the copied voltages of rmid and
* rtail, so its depletion by the substrate matches the one inside the cell.
ereptop reptop 0 x1.rmid 0 1
erepbot repbot 0 x1.rtail 0 1
xrep reptop repsense 0 rppd w=0.5u l=33.5u b=9
vrep repsense repbot 0

* START-UP PROBES
* Replicas of the three start-up devices at the copied voltages of their
* inner nets carry the same currents as the devices in the cell.
esense sensecopy 0 x1.sense 0 1
egate gatecopy 0 x1.pgate 0 1
etail tailcopy 0 x1.rtail 0 1
vprobecopy sensecopy copydrain 0
xprobecopy copydrain gatecopy tailcopy tailcopy sg13_hv_pmos w=5u l=1u
vprobeleak vin leakdrain 0
xprobeleak leakdrain sensecopy sensecopy 0 sg13_hv_nmos w=10u l=0.5u
vprobeinj gatecopy injdrain 0
xprobeinj injdrain sensecopy 0 0 sg13_hv_nmos w=0.5u l=10u

.control
set num_threads=1
option method=gear reltol=1e-4
tran 50n 100u

* LAST POINT
* Taken by index, because a meas line would print its value even when the
* reference has not started.
let last = length(time) - 1
let ibn = i(vibn)[last]
let ibn_ua = ibn * 1e6

if ibn < 1u
  echo "no figures: IBN $&ibn_ua uA is below half of its 2 uA, so the reference did not start"
else
  let rhalf = (v(reptop)[last] - v(repsense)[last]) / i(vrep)[last]
  let ibias_ua = (v(x1.rmid)[last] - v(x1.rtail)[last]) / rhalf * 1e6
  let startup = abs(i(vprobecopy)[last]) + abs(i(vprobeleak)[last]) + abs(i(vprobeinj)[last])
  let startup_ua = startup * 1e6
  let gm_us = 0.02 * ibn / (v(gmlow)[last] - v(gmhigh)[last]) * 1e6
  let supply_ua = (i(vpin)[last] + ibn) * 1e6
  echo "ibn_ua = $&ibn_ua"
  echo "ibias_ua = $&ibias_ua"
  echo "startup_ua = $&startup_ua"
  echo "gm_us = $&gm_us"
  echo "supply_ua = $&supply_ua"
end
.endc
.end
