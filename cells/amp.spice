.subckt amp VIN VSS REF FB IBN VA DROPOUT HOLD

* IBN DIODE
* 2 uA from the bias; every PMOS mirror of the core copies this unit at 1 uA
xibn1 IBN IBN VIN VIN sg13_hv_pmos w=4u l=2u
xibn2 IBN IBN VIN VIN sg13_hv_pmos w=4u l=2u

* TAILS
* 1 uA a side; long unit keeps Vsd(sat) near 0.15 V at 2.2 V input
xtail1 tail1 IBN VIN VIN sg13_hv_pmos w=4u l=2u
xtail2 tail2 IBN VIN VIN sg13_hv_pmos w=4u l=2u

* INPUT PAIR
* FB sits on the side that feeds the mirror diode, so VA rises with FB
xinfb fold1 FB tail1 tail1 sg13_hv_pmos w=20u l=1u
xinref fold2 REFSLOW tail2 tail2 sg13_hv_pmos w=20u l=1u

* SOFT START
* 10 MOhm and 10 pF filter the reference with a 0.1 ms time constant, so at a cold
* start the output follows a slow reference and the inrush stays near 0.1 A
xrsoft REF REFSLOW VSS rhigh w=0.5u l=50u b=36
xcsoft1 REFSLOW VSS cap_cmim w=58u l=58u
xcsoft2 REFSLOW VSS cap_cmim w=58u l=58u
xcsoft3 REFSLOW VSS cap_cmim w=58u l=58u
xcsoft4 REFSLOW VSS cap_cmim w=58u l=58u
xcsoft5 REFSLOW VSS cap_cmim w=58u l=58u
xcsoft6 REFSLOW VSS cap_cmim w=58u l=58u
* soft-start reset while the hold is asserted
xssreset REFSLOW HOLD VSS VSS sg13_hv_nmos w=2u l=0.45u


* DEGENERATION
* 300 kOhm of rppd between the sources sets Gm near 5 uS, so A_mid is a ratio of rppd
* values and the amplifier GBW stays near 2 MHz
xrdeg tail1 tail2 VSS rppd w=0.5u l=57u b=9

* NMOS BIAS
* 1 uA diode; the sinks repeat it twice for 2 uA
xpbn nbias IBN VIN VIN sg13_hv_pmos w=4u l=2u
xnbias nbias nbias VSS VSS sg13_hv_nmos w=3u l=12u
* cascode gate: a narrow long diode sets Vgs about 0.25 V above the sinks
xpbc ncasc IBN VIN VIN sg13_hv_pmos w=4u l=2u
xncasc ncasc ncasc VSS VSS sg13_hv_nmos w=0.5u l=8u

* FOLDING SINKS
* 2 uA each, so the cascodes carry 1 uA at balance
* Long and narrow: the degenerated pair refers their mismatch to the input
* by gm(sink) / Gm, so their gm is kept low and their area large.
xsink1a fold1 nbias VSS VSS sg13_hv_nmos w=3u l=12u
xsink1b fold1 nbias VSS VSS sg13_hv_nmos w=3u l=12u
xsink2a fold2 nbias VSS VSS sg13_hv_nmos w=3u l=12u
xsink2b fold2 nbias VSS VSS sg13_hv_nmos w=3u l=12u

* CASCODES
xcasc1 mirror ncasc fold1 VSS sg13_hv_nmos w=4u l=1u
xcasc2 VA ncasc fold2 VSS sg13_hv_nmos w=4u l=1u

* MIRROR LOAD
* long channel for output resistance and low gm, as for the sinks
xmir1 mirror mirror VIN VIN sg13_hv_pmos w=4u l=16u
xmir2 VA mirror VIN VIN sg13_hv_pmos w=4u l=16u

* SHAPING PAIR
* R about 4 MOhm sets A_mid = Gm R / 2 near 10; C puts Zx near 0.27 kHz
* bottom plates on the mirror diode, where the node is low impedance
xrs VA shape VSS rppd w=0.5u l=96u b=79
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
* Near 1.8 V input the input pair runs out of headroom and VA drifts to the
* mirror level. This NMOS pair still works at 1.6 V input and reports, as a
* current, that FB is more than about 25 mV below REFSLOW: the reference side's
* current, copied into DROPOUT, exceeds the fixed two-thirds sink there, and the
* excess runs into the DROPOUT diode. Inside the regulation window the sink wins,
* DROPOUT rests below about 0.1 V and the buffer's copies carry nothing.
* two sink units, 2 uA tail
xatail1 atail nbias VSS VSS sg13_hv_nmos w=3u l=12u
xatail2 atail nbias VSS VSS sg13_hv_nmos w=3u l=12u
* moderate size, a few mV of mismatch against a threshold of about 25 mV on FB
xaref arefd REFSLOW atail VSS sg13_hv_nmos w=4u l=2u
xafb VIN FB atail VSS sg13_hv_nmos w=4u l=2u
* unit PMOS diode and copy of the reference side's current
xapd arefd arefd VIN VIN sg13_hv_pmos w=4u l=2u
xapm DROPOUT arefd VIN VIN sg13_hv_pmos w=4u l=2u
* 4/3 of a sink unit: trips where the reference side carries twice the FB side,
* n Ut ln 2, 18 to 31 mV on FB from -40 to 125 C
xasink DROPOUT nbias VSS VSS sg13_hv_nmos w=4u l=12u
* rectifying diode, narrow and long so the buffer's wide copies gain about 200
xadiode DROPOUT DROPOUT VSS VSS sg13_hv_nmos w=0.5u l=4u

.ends amp
