.subckt amp VIN VSS REF FB IBN VA DROPOUT HOLD GATE VOUT

* IBN DIODE
* 2 uA from the bias; the PMOS mirrors of the core copy this unit at 1 uA,
* and the tails at twice its length at 0.5 uA
xibn1 IBN IBN VIN VIN sg13_hv_pmos w=4u l=2u
xibn2 IBN IBN VIN VIN sg13_hv_pmos w=4u l=2u

* TAILS
* 0.5 uA a side, which leaves the cascodes the standing current of the feed
* capacitor within the old quiescent current; Vsd(sat) stays near 0.15 V at
* 2.2 V input
xtail1 tail1 IBN VIN VIN sg13_hv_pmos w=4u l=4u
xtail2 tail2 IBN VIN VIN sg13_hv_pmos w=4u l=4u

* INPUT PAIR
* FB sits on the side that feeds the mirror diode, so VA rises with FB
xinfb fold1 FB tail1 tail1 sg13_hv_pmos w=20u l=1u
xinref fold2 REFSLOW tail2 tail2 sg13_hv_pmos w=20u l=1u

* SOFT START
* 6 MOhm and 30 pF filter the reference with a 0.18 ms time constant at tt (0.1 to
* 0.3 ms over the corners), so at a cold start the output follows a slow reference;
* the large capacitor keeps its kT/C noise near 12 uV
xrsoft REF REFSLOW VSS rhigh w=0.5u l=50u b=36
xcsoft1 REFSLOW VSS cap_cmim w=58u l=58u
xcsoft2 REFSLOW VSS cap_cmim w=58u l=58u
xcsoft3 REFSLOW VSS cap_cmim w=58u l=58u
xcsoft4 REFSLOW VSS cap_cmim w=58u l=58u
xcsoft5 REFSLOW VSS cap_cmim w=58u l=58u
xcsoft6 REFSLOW VSS cap_cmim w=58u l=58u
* Empties the filter while the hold is asserted, so a restart after an input
* dip, or with the reference up first, starts from a soft reference again.
* The hold lasts about 1 us; this switch empties 30 pF in well under that.
xssreset REFSLOW HOLD VSS VSS sg13_hv_nmos w=2u l=0.45u

* DEGENERATION
* 200 kOhm of rppd between the sources sets Gm near 5 uS with the pair's own
* 1/gm at 0.5 uA. The bias sets that gm by an rppd as well, so A_mid is still a
* ratio of rppd values and the amplifier GBW stays near 2 MHz.
xrdeg tail1 tail2 VSS rppd w=0.5u l=38.5u b=9

* NMOS BIAS
* 1 uA diode, repeated by the sink units
xpbn nbias IBN VIN VIN sg13_hv_pmos w=4u l=2u
xnbias nbias nbias VSS VSS sg13_hv_nmos w=3u l=12u
* cascode gate: a narrow long diode sets Vgs about 0.25 V above the sinks
xpbc ncasc IBN VIN VIN sg13_hv_pmos w=4u l=2u
xncasc ncasc ncasc VSS VSS sg13_hv_nmos w=0.5u l=8u

* FOLDING SINKS
* 2.5 uA on the diode side and 1.5 uA on the VA side, so the cascodes carry
* 2 and 1 uA at balance
* Long and narrow: the degenerated pair refers their mismatch to the input
* by gm(sink) / Gm, so their gm is kept low and their area large.
* The half units are half the width at the same length.
xsink1a fold1 nbias VSS VSS sg13_hv_nmos w=3u l=12u
xsink1b fold1 nbias VSS VSS sg13_hv_nmos w=3u l=12u
xsink1c fold1 nbias VSS VSS sg13_hv_nmos w=1.5u l=12u
xsink2a fold2 nbias VSS VSS sg13_hv_nmos w=3u l=12u
xsink2c fold2 nbias VSS VSS sg13_hv_nmos w=1.5u l=12u

* CASCODES
* equal current density on both sides
xcasc1 mirror ncasc fold1 VSS sg13_hv_nmos w=8u l=1u
xcasc2 VA ncasc fold2 VSS sg13_hv_nmos w=4u l=1u

* MIRROR LOAD
* Long channel for output resistance. The width lifts the diode node by 0.4 V
* toward VA at ff_hot, so the shaping capacitor starts a cold start nearer its
* no-load charge and the no-load start-up overshoot stays inside 2%. The
* gm rises with the width but so does the area, and the offset is unchanged.
* The diode is twice the copy at twice its current. Its side's cascode then
* carries 2 uA, more than the feed capacitor below takes on a rising input,
* and what the feed leaves unmatched reaches VA at half its size.
xmir1 mirror mirror VIN VIN sg13_hv_pmos w=32u l=16u
xmir2 VA mirror VIN VIN sg13_hv_pmos w=16u l=16u

* LINE FEED
* The shaping array's bottom plates hold about 1.15 pF of the mirror net to VSS.
* On an input edge that charge would run through the diode and be copied onto
* VA, where 4 MOhm turns 1 uA into 4 V. An equal capacitor from VIN onto the
* diode side's folding node carries the same charge through the cascode
* instead, so the diode current and VA hold while the mirror follows VIN.
* About 1.1 pF; it takes up to 1.3 uA from the cascode on a rise of 1.1 V/us.
xcfold fold1 VIN cap_cmim w=27u l=27u

* SHAPING PAIR
* R about 4 MOhm sets A_mid = Gm R / 2 near 10; 30 units (about 220 pF) put Zx
* near 0.18 kHz, below the no-load crossover of about 0.25 kHz
* bottom plates on the mirror diode, where the node is low impedance
* Two halves in series in one NWell on VIN. The well puts their body capacitance
* on the input rather than VSS, so VA and shape follow an input edge. The
* model lumps half of each body at each end, and one piece would load VA
* with half of the whole body, which halves would model as a quarter.
xrsa VA shapemid VIN rppd w=0.5u l=96u b=39
xrsb shapemid shape VIN rppd w=0.5u l=96u b=39
xcs shape mirror cap_cmim w=70u l=70u
xcs2 shape mirror cap_cmim w=70u l=70u
xcs3 shape mirror cap_cmim w=70u l=70u
xcs4 shape mirror cap_cmim w=70u l=70u
xcs5 shape mirror cap_cmim w=70u l=70u
xcs6 shape mirror cap_cmim w=70u l=70u
xcs7 shape mirror cap_cmim w=70u l=70u
xcs8 shape mirror cap_cmim w=70u l=70u
xcs9 shape mirror cap_cmim w=70u l=70u
xcs10 shape mirror cap_cmim w=70u l=70u
xcs11 shape mirror cap_cmim w=70u l=70u
xcs12 shape mirror cap_cmim w=70u l=70u
xcs13 shape mirror cap_cmim w=70u l=70u
xcs14 shape mirror cap_cmim w=70u l=70u
xcs15 shape mirror cap_cmim w=70u l=70u
xcs16 shape mirror cap_cmim w=70u l=70u
xcs17 shape mirror cap_cmim w=70u l=70u
xcs18 shape mirror cap_cmim w=70u l=70u
xcs19 shape mirror cap_cmim w=70u l=70u
xcs20 shape mirror cap_cmim w=70u l=70u
xcs21 shape mirror cap_cmim w=70u l=70u
xcs22 shape mirror cap_cmim w=70u l=70u
xcs23 shape mirror cap_cmim w=70u l=70u
xcs24 shape mirror cap_cmim w=70u l=70u
xcs25 shape mirror cap_cmim w=70u l=70u
xcs26 shape mirror cap_cmim w=70u l=70u
xcs27 shape mirror cap_cmim w=70u l=70u
xcs28 shape mirror cap_cmim w=70u l=70u
xcs29 shape mirror cap_cmim w=70u l=70u
xcs30 shape mirror cap_cmim w=70u l=70u

* LOW-INPUT ASSIST
* Near 1.8 V input the input pair runs out of headroom. The diode side's sinks
* then outweigh the VA side's through the 2:1 mirror and VA falls to its floor,
* but the follower holds GATE near 0.9 V, short of the drive that 50 mA needs
* at ss_cold. This NMOS pair still works at 1.6 V input and reports, as a
* current, that FB is below REFSLOW: once the reference side's current, copied
* into DROPOUT, exceeds the fixed two-thirds sink, the excess runs into the
* DROPOUT diode. Inside the regulation window the sink wins, DROPOUT rests below
* about 0.1 V and the buffer's copies carry nothing.
* At 50 mA the pull-down overcomes the 26 uA pull-up only near 75 mV on FB, so
* between about 1.87 and 1.75 V input at ss_cold this pair regulates the output
* near 1.68 V through its own loop, damped by the buffer's diode on GATE.
* two sink units, 2 uA tail
xatail1 atail nbias VSS VSS sg13_hv_nmos w=3u l=12u
xatail2 atail nbias VSS VSS sg13_hv_nmos w=3u l=12u
* moderate size, a few mV of mismatch against the 18 to 31 mV onset on FB
xaref arefd REFSLOW atail VSS sg13_hv_nmos w=4u l=2u
xafb fbside FB atail VSS sg13_hv_nmos w=4u l=2u
* unit PMOS diode and copy of the reference side's current
xapd arefd arefd VIN VIN sg13_hv_pmos w=4u l=2u
xapm DROPOUT arefd VIN VIN sg13_hv_pmos w=4u l=2u
* The FB side's current arms the recovery's pull-down, so the pull-down acts
* only while the output stands above its target
xafd fbside fbside VIN VIN sg13_hv_pmos w=4u l=2u
* 4/3 of a sink unit: conducts once the reference side carries twice the FB
* side, n Ut ln 2, 18 to 31 mV on FB from -40 to 125 C
xasink DROPOUT nbias VSS VSS sg13_hv_nmos w=4u l=12u
* rectifying diode, narrow and long so the buffer's wide copies gain about 200
xadiode DROPOUT DROPOUT VSS VSS sg13_hv_nmos w=0.5u l=4u

* LARGE-SIGNAL RECOVERY
xrecovery VIN VSS VA shape mirror GATE VOUT IBN fbside recovery

.ends amp
