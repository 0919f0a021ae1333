.subckt divider SENSE FB VSS
* three equal units, one above FB and two below, so the ratio is 2/3 by matching
* 2 um width keeps the ratio spread and the flicker noise low
* 22 squares of 1360 ohm: 30 kOhm a unit, 20 uA from 1.8 V
xtop SENSE FB VSS rhigh w=4u l=44u
xbot1 FB mid VSS rhigh w=4u l=44u
xbot2 mid VSS VSS rhigh w=4u l=44u

* WIRE LOAD
cfb FB VSS 20f
.ends divider
