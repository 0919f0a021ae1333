* Pass device with its drain held at the output voltage
vsupply vin 0 {vin}
vgate gate 0 {vin - 1}
vout vout 0 {vout}
xpass vin gate vout pass
