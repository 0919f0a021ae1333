.subckt recovery VIN VSS VA SHAPE MIRROR GATE VOUT IBN ARM
* In steady state no current flows in the shaping resistor, so VA equals SHAPE
* whatever the amplifier's offset. A load step moves VA by the pass device's
* Vsg step, and that step stays across the resistor until the shaping capacitor
* has recharged through 4 MOhm. Both paths below act only while VA and SHAPE
* are apart by more than a dead zone, so at every operating point they carry no
* current and the small-signal loop is the shaping loop alone.
* A rising load pulls VA below SHAPE, and the down path discharges the
* capacitor. A falling load lifts VA above SHAPE, the up path charges it, and
* the pull-down drains the output, since a light load drains it at 0.2 mV/us or
* less and, with the pass device off, only the divider's 40 uA does.

* SHAPE PAIR TAILS
* 2 uA each from IBN, each in series with a 1/500 replica of the pass device.
* The replica limits the tail once the pass carries under about 1 mA, so the
* path fades as the pass turns off and cannot wind the shaping capacitor down
* against a light load. At no load they draw about 80 nA each.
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
* The up path's device conducts from MIRROR into SHAPE only while SHAPE is
* below MIRROR. At light load in the hot corners VA settles above MIRROR (by
* 137 mV at ff_hot, 3.6 V and no load, schematic), so with SHAPE near VA the
* device conducted the other way, from SHAPE into MIRROR, which widened the
* error that turned it on: after a release to no load the output held 8 mV
* high for 25 ms (extracted core, ff_hot, 3.6 V). This third input, on MIRROR,
* takes the tail whenever MIRROR is the lowest of the three gates, so the up
* side conducts only while SHAPE lies a dead zone below both VA and MIRROR.
xsensemirror VSS MIRROR tail VIN sg13_hv_pmos w=16u l=1u ng=2
xreference reference reference VSS VSS sg13_hv_nmos w=2u l=2u
* 1.25 tails: a side conducts past its sink once it carries 5/3 of the other
xsinkdown down reference VSS VSS sg13_hv_nmos w=2.5u l=2u
xsinkup up reference VSS VSS sg13_hv_nmos w=2.5u l=2u
xrectifydown down down VSS VSS sg13_hv_nmos w=2u l=2u
xrectifyup up up VSS VSS sg13_hv_nmos w=2u l=2u

* SHAPE DOWN
* The charge leaves SHAPE and an equal current enters MIRROR, so it runs
* through the capacitor alone and the mirror's balance is unchanged. Both
* copies are 1:1 with the rectifier, so the path sinks the pair's excess itself;
* twice the excess overshot by 7 mV 50 us after the 50 mA step at ss_cold
* (schematic).
xdownshape SHAPE down VSS VSS sg13_hv_nmos w=2u l=2u
xdowncopy downsource down VSS VSS sg13_hv_nmos w=2u l=2u
xdowndiode downsource downsource VIN VIN sg13_hv_pmos w=8u l=1u
xdownmirror MIRROR downsource VIN VIN sg13_hv_pmos w=8u l=1u

* SHAPE UP
* One device carries the charge from MIRROR into SHAPE, so the current that
* leaves the mirror net is exactly the one that charges the capacitor. A sink
* on MIRROR matched to a separate feed could not be matched closely enough
* (failure log). Its gate hangs from VIN on a long diode, which must drop more
* than the mirror diode's Vsg before the device conducts, so it is hard off at
* idle, and its body on VIN keeps the junction from SHAPE to MIRROR reverse
* biased during a start-up.
xupcopy upgate up VSS VSS sg13_hv_nmos w=4u l=2u
xupdiode upgate upgate VIN VIN sg13_hv_pmos w=0.5u l=40u
xupshape SHAPE upgate MIRROR VIN sg13_hv_pmos w=20u l=1u ng=4

* PULL-DOWN PAIR
* Its tail copies the low-input detector's FB side, which carries its current
* only while FB is at or above the reference, so the pull-down cannot act while
* the output is below its target, as during a start-up, where VA leads SHAPE on
* a rising input. Its VA side goes straight to VSS.
xpulltaila pulltail ARM VIN VIN sg13_hv_pmos w=4u l=8u
xpulltailb pulltail ARM VIN VIN sg13_hv_pmos w=4u l=8u
xpulltailref pullref ARM VIN VIN sg13_hv_pmos w=4u l=8u
xpullsenseva VSS VA pulltail VIN sg13_hv_pmos w=8u l=1u
xpullsenseshape pullexcess SHAPE pulltail VIN sg13_hv_pmos w=8u l=1u
xpullreference pullref pullref VSS VSS sg13_hv_nmos w=2u l=2u
* 1.4 tails, a dead zone about 1.7 times the shape pair's at every
* temperature, so the up path finishes the recovery. With both at 1.25 the
* pull-down held the output 4 mV high against the pass device for over 3 ms
* after a start at no load (schematic).
xpullsink pullexcess pullref VSS VSS sg13_hv_nmos w=2.8u l=2u
xpullrectify pullexcess pullexcess VSS VSS sg13_hv_nmos w=2u l=2u

* PULL-DOWN DRIVE
* 64 times the excess lifts the pull-down's gate past 0.6 V within about 2 us
* of a release, ahead of the output's peak
xpullcopy pullsource pullexcess VSS VSS sg13_hv_nmos w=8u l=2u
xpullsourcediode pullsource pullsource VIN VIN sg13_hv_pmos w=2u l=1u
xpullgatecopy pullgate pullsource VIN VIN sg13_hv_pmos w=32u l=1u ng=4
* long diode: a few uA lift the gate to about 2 V; at 2.2 V the pull-down drew
* 22 mA (ff_hot, 3.6 V, schematic, before the third input of the shaping pair)
xpullgatediode pullgate pullgate VSS VSS sg13_hv_nmos w=0.5u l=20u
* Holds the gate low at idle. Without it the copy's leakage lifted the gate to
* 0.38 V and the pull-down drew 4 uA from the output at ff_hot.
xpullleak pullgate holdref VSS VSS sg13_hv_nmos w=0.5u l=8u
xpull VOUT pullgate VSS VSS sg13_hv_nmos w=100u l=0.5u ng=20

* IDLE HOLDS
* The pull-down's PMOS diode conducts only past a hold of about 35 nA from IBN,
* so the copies' leakage cannot reach its gate.
xholdbias holdref IBN VIN VIN sg13_hv_pmos w=0.5u l=8u
xholdref holdref holdref VSS VSS sg13_hv_nmos w=0.5u l=8u
xholdpullsource pullsource IBN VIN VIN sg13_hv_pmos w=0.5u l=8u
.ends recovery
