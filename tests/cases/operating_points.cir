* Operating-point readout of the stability deck on two operating points
* Node names follow the regulator benches, so the control block below is the deck's own.
vtop top 0 dc 1 ac 1
r1 top vout 100
r2 vout 0 900
r3 top xldo.gate 300
r4 xldo.gate 0 700
r5 top xldo.xcore.xamp_xrecovery_up 900
r6 xldo.xcore.xamp_xrecovery_up 0 100
r7 top xldo.xcore.xamp_xrecovery_down 800
r8 xldo.xcore.xamp_xrecovery_down 0 200
r9 top xldo.xcore.xamp_xrecovery_pullexcess 950
r10 xldo.xcore.xamp_xrecovery_pullexcess 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
option keepopinfo
ac dec 1 1 10
alter vtop dc=2
ac dec 1 1 10
set voltage_op = op1
$fragment
.endc
.end
