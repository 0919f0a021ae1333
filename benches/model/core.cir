* Core with its bias, driving the pass gate, loop open at FB
vsupply vin 0 {vin}
vrefsource refsource 0 {vref}
rref refsource vref 10k noisy=0
xbias vin 0 ibn bias
xcore vin 0 vref fb ibn gate isns vout core
xpass vin gate vout isns pass
vout vout 0 1.8
vfb fb 0 dc {fb} ac 1

* WIRE LOAD
* the gate strap of the regulator cell
cwgate gate 0 0.5p

* OPERATING POINT HINTS
.nodeset v(xcore.xbuffer_h)={vin} v(xcore.hold)=0 v(xcore.xbuffer_hl)={vin}
.nodeset v(xcore.xbuffer_p)=0 v(xcore.xbuffer_q)={vin} v(xbias.sense)=0
.nodeset v(xcore.dropout)=0 v(xcore.xlimit_error)=0
* The soft-started reference at its final value. Where an operating point fell
* back to ngspice's short transient, it settled with REFSLOW still near 0 V and
* GATE at VIN (a mismatch sample at tt).
.nodeset v(xcore.xamp_refslow)={vref}
* The large-signal recovery idle: its rectifiers off and its gate nodes at rest.
.nodeset v(xcore.xamp_xrecovery_down)=0 v(xcore.xamp_xrecovery_up)=0 v(xcore.xamp_xrecovery_pullexcess)=0
.nodeset v(xcore.xamp_xrecovery_pullgate)=0 v(xcore.xamp_xrecovery_upgate)={vin}
