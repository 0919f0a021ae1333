.subckt core VIN VSS VREF FB IBN GATE ISNS VOUT
xamp VIN VSS VREF FB IBN VA DROPOUT HOLD GATE VOUT amp
xbuffer VIN VSS VA IBN GATE DROPOUT HOLD buffer
xlimit VIN VSS VREF ISNS VOUT VA DROPOUT IBN limit
.ends core
