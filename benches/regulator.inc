* OPERATING POINT HINTS
* The output starts regulated, to avoid railed solutions of the load,
* and the hold and start-up logic starts in its running state.
.nodeset v(vout)=1.8
.nodeset v(xldo.xcore.xbuffer_h)={vdd} v(xldo.xcore.hold)=0 v(xldo.xcore.xbuffer_hl)={vdd}
.nodeset v(xldo.xcore.xbuffer_p)=0 v(xldo.xcore.xbuffer_q)={vdd} v(xldo.xbias.sense)=0
.nodeset v(xldo.xcore.dropout)=0
* The replica's drain starts at the output too. Left at 0 V, source stepping
* failed in the load step deck at tt and 3.6 V, and so did the fallback.
.nodeset v(xldo.isns)=1.8

* SOLVER OPTIONS
.include $ROOT/benches/solver.inc
