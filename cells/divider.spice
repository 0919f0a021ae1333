.subckt divider SENSE FB VSS
* three equal units, one above FB and two below, so the ratio is 2/3 by matching
* 4 um width keeps the ratio spread and the flicker noise low
* 11 squares of 1360 ohm: 15 kOhm a unit, 40 uA from 1.8 V
* The 40 uA is also the least load of the pass device. It keeps the no-load
* crossover above the shaping zero, for 48 deg of margin with no load.
xtop SENSE FB VSS rhigh w=4u l=44u
xbot1 FB mid VSS rhigh w=4u l=44u
xbot2 mid VSS VSS rhigh w=4u l=44u

* WIRE LOAD
cfb FB VSS 20f
.ends divider
