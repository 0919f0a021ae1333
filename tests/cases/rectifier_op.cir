* Rectifier readout of the stability deck on two operating points
* Node names follow the extracted core, so the control block below is the deck's own.
vtop top 0 dc 1 ac 1
r1 top xldo.xcore.xamp_xrecovery_up 900
r2 xldo.xcore.xamp_xrecovery_up 0 100
r3 top xldo.xcore.xamp_xrecovery_down 800
r4 xldo.xcore.xamp_xrecovery_down 0 200
r5 top xldo.xcore.xamp_xrecovery_pullexcess 950
r6 xldo.xcore.xamp_xrecovery_pullexcess 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
option keepopinfo
ac dec 1 1 10
alter vtop dc=2
ac dec 1 1 10
$fragment
.endc
.end
