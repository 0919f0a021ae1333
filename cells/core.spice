.subckt core VIN VSS VREF FB IBN GATE
xamp VIN VSS VREF FB IBN VA DROPOUT amp
xbuffer VIN VSS VA IBN GATE DROPOUT buffer
.ends core
