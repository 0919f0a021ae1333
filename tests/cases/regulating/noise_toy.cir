Output noise of a resistor divider with the operating point readout

.param vsource=2.7

* 1 kOhm over 2 kOhm: 1.8 V at the output behind 667 ohm
vsupply vin 0 dc {vsource} ac 1
r1 vin vout 1k
r2 vout 0 2k

* OPERATING POINT READOUT
vopprobe opprobe 0 dc 0 ac 1
bopread opread 0 v = v(vout) + v(opprobe) * v(vout)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
noise v(vout) vsupply dec 20 10 100k
setplot noise1
wrdata noise_direct.txt onoise_spectrum
noise v(opread) vopprobe dec 20 10 100k
setplot noise3
let onoise_integrated = 0 * onoise_spectrum + noise4.onoise_total
wrdata noise_readout.txt onoise_spectrum inoise_spectrum onoise_integrated
.endc
.end
