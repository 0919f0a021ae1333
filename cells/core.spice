.subckt core VIN VSS VREF FB IBN GATE
xamp VIN VSS VREF FB IBN VA DROPOUT HOLD amp
xbuffer VIN VSS VA IBN GATE DROPOUT HOLD buffer
.ends core
