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
