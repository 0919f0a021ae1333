* Pass device with its drain held at the output voltage
vsupply vin 0 {vin}
vgate gate 0 {vin - 1}
vout vout 0 {vout}
* The replica's drain sits on a source of its own, so i(vout) is the pass device's alone.
vsense isns 0 {vout}
xpass vin gate vout isns pass
