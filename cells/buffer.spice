.subckt buffer VIN VSS VA IBN GATE DROPOUT HOLD

* BIAS
* unit of the core's IBN diode, 1 uA
xpb nb IBN VIN VIN sg13_hv_pmos w=4u l=2u ng=1
* long sink diode, so the follower current holds with drain voltage
xnb nb nb VSS VSS sg13_hv_nmos w=2u l=4u ng=1
* 8 uA follower current, eight diode units
xns x nb VSS VSS sg13_hv_nmos w=16u l=4u ng=8

* FOLLOWER AND SHUNT
* 26 uA pull-up, 26 IBN units: follower 8 uA, shunt about 18 uA
xpu GATE IBN VIN VIN sg13_hv_pmos w=104u l=2u ng=26
* weak inversion at 8 uA, Vsg 0.80 V at ss and -40 C; 20 um keeps VA under 50 fF
xm1 x VA GATE GATE sg13_hv_pmos w=20u l=0.45u ng=4
* short and narrow, so the gate pole is set by the 37 pF pass gate alone
xm2 GATE x s2 VSS sg13_hv_nmos w=4u l=0.45u ng=2
* hold cut-off, wide enough to leave the shunt undegenerated
xms s2 hl VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
* Diode load at 1/40 of the shunt W/L. It caps the local loop gain near 50 and damps the drain pole.
xmd x x VSS VSS sg13_hv_nmos w=0.45u l=2u ng=1

* HOLD DETECT
* 2 uA at full IBN against the pull-down below
xph h IBN VIN VIN sg13_hv_pmos w=8u l=2u ng=1
* Always-on pull-down of 0.5 to 1.4 uA. The rhigh degeneration flattens its rise with VIN.
xnh h VIN hs VSS sg13_hv_nmos w=0.45u l=20u ng=1
xrh hs VSS VSS rhigh w=0.5u l=40u b=8

* HOLD LOGIC
* minimum inverters, long enough to keep the crossing current small
xi1p HOLD h VIN VIN sg13_hv_pmos w=0.45u l=1u ng=1
xi1n HOLD h VSS VSS sg13_hv_nmos w=0.45u l=1u ng=1
xi2p hl HOLD VIN VIN sg13_hv_pmos w=0.45u l=1u ng=1
xi2n hl HOLD VSS VSS sg13_hv_nmos w=0.45u l=1u ng=1
* carries the follower current while held, with a few mV drop
xsw GATE hl VIN VIN sg13_hv_pmos w=10u l=0.45u ng=2

* FAST PULL-UP
* quarter-unit current, 0.25 uA
xp3 p IBN VIN VIN sg13_hv_pmos w=4u l=8u ng=1
* Minimum replica of the shunt at about 1/9 of its current. It trips only when the drain node falls well below its operating point.
xn3 p x VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1
xi3p q p VIN VIN sg13_hv_pmos w=0.45u l=0.45u ng=1
xi3n q p VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1
* lifts 37 pF by 1 V in well under 1 us
xm4 GATE q VIN VIN sg13_hv_pmos w=4u l=0.45u ng=1

* LOW-INPUT PULL-DOWN
* Diode replica of the pass device at 1/10000. When the pull-down holds GATE
* below the follower's reach, GATE is otherwise a high-impedance node, and its
* pole with the pass gate left the detector's loop 8 deg of margin. The diode
* gives GATE about 5 kOhm there. It carries about 5 uA at 50 mA in regulation
* and nothing at no load.
xgd GATE GATE VIN VIN sg13_hv_pmos w=2u l=0.45u ng=1
* About 200 times the amplifier's DROPOUT diode, so 0.13 uA of excess in the
* detector overcomes the pull-up's whole 26 uA
xpd GATE DROPOUT VSS VSS sg13_hv_nmos w=25u l=1u ng=4
* Holds the fast pull-up off while the pull-down acts; the follower is cut off then
* and would otherwise trip it. Five times the diode against its 0.25 uA source.
xpinh p DROPOUT VSS VSS sg13_hv_nmos w=2.5u l=4u ng=1
.ends buffer
