* LDO undershoot for a 1 to 50 mA step in 1 us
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
iout vout 0 pwl(0 1m 20u 1m 21u 50m)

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
set biasok = 0
if ibias_ua > 0.1
  set biasok = 1
end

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
.endc
.end
