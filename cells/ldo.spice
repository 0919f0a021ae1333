.subckt ldo VIN VREF SENSE VOUT VSS
xbias VIN VSS IBN bias
xcore VIN VSS VREF FB IBN GATE ISNS VOUT core
xpass VIN GATE VOUT ISNS pass
xdivider SENSE FB VSS divider

* WIRE LOADS
* gate strap along the 20 mm pass device
cwgate GATE VSS 0.5p
.ends ldo
