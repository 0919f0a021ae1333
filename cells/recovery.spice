.subckt recovery VIN VSS VA SHAPE MIRROR GATE VOUT IBN ARM
* In steady state no current flows in the shaping resistor, so VA equals SHAPE
* whatever the amplifier's offset. A load step moves VA by the pass device's
* Vsg step, and that step stays across the resistor until the shaping capacitor
* has recharged through 4 MOhm. These paths act only while VA and SHAPE are
* apart by more than a dead zone, so at every operating point they carry no
* current and the small-signal loop is the shaping loop alone.

* SHAPE PAIR TAILS
* 2 uA each from IBN, each in series with a 1/500 replica of the pass device.
* The replica limits the tail once the pass carries under about 1 mA, so the
* paths fade as the pass turns off and cannot wind the shaping capacitor up
* while nothing moves the output. At no load they draw about 80 nA each.
xlimita limita GATE VIN VIN sg13_hv_pmos w=40u l=0.45u ng=8
xlimitb limitb GATE VIN VIN sg13_hv_pmos w=40u l=0.45u ng=8
xlimitref limitref GATE VIN VIN sg13_hv_pmos w=40u l=0.45u ng=8
xtaila tail IBN limita VIN sg13_hv_pmos w=8u l=2u
xtailb tail IBN limitb VIN sg13_hv_pmos w=8u l=2u
xtailref reference IBN limitref VIN sg13_hv_pmos w=8u l=2u

* SHAPE PAIR
* wide, so the pair stays near weak inversion and the dead zone is about n Ut ln(5/3)
xsenseva down VA tail VIN sg13_hv_pmos w=16u l=1u ng=2
xsenseshape up SHAPE tail VIN sg13_hv_pmos w=16u l=1u ng=2
xreference reference reference VSS VSS sg13_hv_nmos w=2u l=2u
* 1.25 tails: a side conducts past its sink once it carries 5/3 of the other
xsinkdown down reference VSS VSS sg13_hv_nmos w=2.5u l=2u
xsinkup up reference VSS VSS sg13_hv_nmos w=2.5u l=2u
xrectifydown down down VSS VSS sg13_hv_nmos w=2u l=2u
xrectifyup up up VSS VSS sg13_hv_nmos w=2u l=2u

* SHAPE UP
* The charge goes into SHAPE and an equal current leaves MIRROR, so it runs
* through the capacitor alone and the mirror's balance is unchanged.
* Twice the excess. Once the excess left the output 2 mV further from its
* final value 50 us after the release to 1 mA (ss_hot, schematic).
xupmirror MIRROR up VSS VSS sg13_hv_nmos w=4u l=2u
xupcopy upsource up VSS VSS sg13_hv_nmos w=4u l=2u
xupdiode upsource upsource VIN VIN sg13_hv_pmos w=8u l=1u
xupshape SHAPE upsource VIN VIN sg13_hv_pmos w=8u l=1u

* SHAPE DOWN
* Once the excess. Twice the excess overshot by 7 mV 50 us after the 50 mA
* step at ss_cold (schematic).
xdownshape SHAPE down VSS VSS sg13_hv_nmos w=2u l=2u
xdowncopy downsource down VSS VSS sg13_hv_nmos w=2u l=2u
xdowndiode downsource downsource VIN VIN sg13_hv_pmos w=8u l=1u
xdownmirror MIRROR downsource VIN VIN sg13_hv_pmos w=8u l=1u

* PULL-DOWN PAIR
* A light load drains an overshoot at 0.2 mV/us or less, and with the pass off
* only the divider's 40 uA drains it. This pair pulls the output down while VA
* stands well above SHAPE. Its tail copies the low-input detector's FB side,
* which carries its current only while FB is at or above the reference, so the
* pull-down cannot act while the output is below its target, as during a
* start-up, where VA leads SHAPE on a rising input.
xpulltaila pulltail ARM VIN VIN sg13_hv_pmos w=4u l=8u
xpulltailb pulltail ARM VIN VIN sg13_hv_pmos w=4u l=8u
xpulltailref pullref ARM VIN VIN sg13_hv_pmos w=4u l=8u
xpullsenseva VSS VA pulltail VIN sg13_hv_pmos w=8u l=1u
xpullsenseshape pullexcess SHAPE pulltail VIN sg13_hv_pmos w=8u l=1u
xpullreference pullref pullref VSS VSS sg13_hv_nmos w=2u l=2u
* 1.4 tails, a dead zone about 1.7 times the shape pair's at every temperature,
* so the shaping paths finish the recovery and the pull-down never holds the
* output against the pass device
xpullsink pullexcess pullref VSS VSS sg13_hv_nmos w=2.8u l=2u
xpullrectify pullexcess pullexcess VSS VSS sg13_hv_nmos w=2u l=2u

* PULL-DOWN DRIVE
* 16 times the excess lifts the pull-down's gate past 0.6 V within about 2 us
* of a release, ahead of the output's peak
xpullcopy pullsource pullexcess VSS VSS sg13_hv_nmos w=8u l=2u
xpullsourcediode pullsource pullsource VIN VIN sg13_hv_pmos w=2u l=1u
xpullgatecopy pullgate pullsource VIN VIN sg13_hv_pmos w=8u l=1u
* long diode: a few uA lift the gate to about 2 V, for 14 to 17 mA of pull-down
xpullgatediode pullgate pullgate VSS VSS sg13_hv_nmos w=0.5u l=20u
* Holds the gate low at idle. Without it the copy's leakage lifted the gate to
* 0.38 V and the pull-down drew 4 uA from the output at ff_hot.
xpullleak pullgate pullref VSS VSS sg13_hv_nmos w=0.5u l=8u
xpull VOUT pullgate VSS VSS sg13_hv_nmos w=100u l=0.5u ng=20
.ends recovery
