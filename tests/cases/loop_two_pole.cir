Two-pole loop of ideal stages broken by the loop-gain probe

.param stage2_gm=1m

* REFERENCE
vref ref 0 dc 1.2

* INPUT STAGE
rin sense 0 100k
g1 n1 0 sense ref 20u
r1 n1 0 1meg
c1 n1 0 15.9155n

* OUTPUT STAGE
g2 0 vout n1 0 {stage2_gm}
r2 vout 0 100k
c2 vout 0 159.155p

* LOOP-GAIN PROBE
vprobe sense vout dc 0 ac 1
iprobe 0 sense dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
op
print v(vout) v(sense)
ac dec 20 0.1 1g
wrdata loop_voltage.txt v(vout) v(sense) i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 0.1 1g
wrdata loop_current.txt v(vout) v(sense) i(vprobe)
.endc

.end
