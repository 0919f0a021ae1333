.subckt core VIN VSS VREF FB IBN GATE
xamp VIN VSS VREF FB IBN VA amp
xbuffer VIN VSS VA IBN GATE buffer
.ends core
