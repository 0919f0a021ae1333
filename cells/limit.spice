.subckt limit VIN VSS VREF ISNS VOUT VA DROPOUT IBN
* IBN biases the comparator tail. A bias taken from the replica would leave the
* comparator without current at light load, where its output must hold the limit off.

* REPLICA DRAIN FOLLOWER
* A common-gate pair holds ISNS near VOUT, so in dropout the replica shares the
* pass device's linear region instead of reporting its saturation current. With
* the output shorted the diode is cut off and ISNS rests 0.7 to 1 V above ground,
* which keeps the sense node in range.
xfollow follow follow VOUT VOUT sg13_hv_pmos w=1u l=1u
* 0.3 to 0.85 uA from the regulated output over the corners
xfollowbias follow VSS VSS rhigh w=0.5u l=50u b=12
* the diode's current density at about 50 mA: ISNS within 61 mV of VOUT there
xcascode sense follow ISNS ISNS sg13_hv_pmos w=50u l=1u ng=10

* SENSE RESISTOR
* 0.3 V at 77 to 93 mA of output current over the corners
xrsense sense VSS VSS rppd w=2u l=25u b=1

* THRESHOLD
* a quarter of VREF from four equal units, 35 to 85 nA from the reference
xrth1 VREF th1 VSS rhigh w=0.5u l=96u b=18
xrth2 th1 th2 VSS rhigh w=0.5u l=96u b=18
xrth3 th2 threshold VSS rhigh w=0.5u l=96u b=18
xrth4 threshold VSS VSS rhigh w=0.5u l=96u b=18

* COMPARATOR
* half an IBN unit, 0.36 to 0.78 uA
xtail ctail IBN VIN VIN sg13_hv_pmos w=2u l=2u
xpairsense sidea sense ctail ctail sg13_hv_pmos w=4u l=2u
xpairref sideb threshold ctail ctail sg13_hv_pmos w=4u l=2u
xloada sidea sidea VSS VSS sg13_hv_nmos w=2u l=4u
xloadb sideb sideb VSS VSS sg13_hv_nmos w=2u l=4u
xsinka error sidea VSS VSS sg13_hv_nmos w=2u l=4u
xcopyb copyb sideb VSS VSS sg13_hv_nmos w=2u l=4u
xmirb copyb copyb VIN VIN sg13_hv_pmos w=2u l=2u
xsourceb error copyb VIN VIN sg13_hv_pmos w=2u l=2u
* The one slow node of the limit loop. About 5 pF puts its crossover at 0.12 to
* 0.18 MHz with about 87 deg of margin, far below the VA and GATE poles.
xcerror error VSS cap_cmim w=58u l=58u
* Gives the error node a path to ground while the comparator has no current,
* as in source stepping, where the operating point at tt otherwise fails.
* Its gate sits at the threshold, so it leaks 8 pA at tt and 0.4 nA at ff_hot.
xleak error threshold VSS VSS sg13_hv_nmos w=0.45u l=20u

* FAST CHARGE
* A hard short drives the replica far past the threshold and the sense node
* toward 1 V. This copy then charges the error node within about a microsecond,
* where the comparator alone takes 30 us. Near the threshold it is off.
xfastsense fast sense VSS VSS sg13_hv_nmos w=1u l=2u
xfastdiode fast fast VIN VIN sg13_hv_pmos w=1u l=1u
xfastcopy error fast VIN VIN sg13_hv_pmos w=4u l=1u

* ACTIONS
* The follower lifts VA, so the buffer keeps driving GATE; it is off while the
* error node rests at ground. The second device takes the low-input detector's
* excess off DROPOUT, so its pull-down does not fight the limit.
xlift VIN error VA VSS sg13_hv_nmos w=2u l=1u
xclear DROPOUT error VSS VSS sg13_hv_nmos w=4u l=1u
.ends limit
