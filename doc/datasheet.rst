LDO datasheet
=============

The regulator delivers 1.8 V at up to 50 mA from a 2.5 to 3.6 V input, over -40 to 125 C, into 4.7 uF with 0 to 1 ohm ESR and up to 2.2 uF of bypass. Every figure below comes from ngspice on transistors. The core (amplifier and buffer) is simulated from the netlist that Magic extracts from its drawn layout, with wiring capacitance and no wire resistance. The bias reference, the pass device and the divider stay schematic, with estimated wire loads on GATE and FB. signoff labels such a mixed figure "on the schematic", because part of the netlist is schematic. No figure is from the Python model yet, because it does not exist.

Sign-off figures
----------------

The tables are written by ``scripts/datasheet_table.py`` from the reports of the CI job (``signoff run signoff/core.toml`` and ``signoff run signoff/ldo.toml``) on a clean clone of commit f7afde9 (2026-12-25, 9 min 53 s on 8 cores). Rows marked (project) are the project's own; stretch rows gate nothing.

The drawn core alone, extracted, with its own gain bench:

.. begin table core

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Range
     - Where (worst)
     - Status
   * - core_gain: DC gain of the drawn core from FB to GATE at 50 mA and 2.5 V input, loaded by the pass device
     - at least 48 dB
     - 66.126 dB
     - 66.126 to 71.91 dB
     - ff_hot iload=0.05 vdd=2.5
     - met

.. end table core

The regulator, with the extracted core:

.. begin table ldo

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Range
     - Where (worst)
     - Status
   * - phase_margin: Phase margin, 0.1 to 50 mA, ESR 0 to 1 ohm, bypass 0 to 2.2 uF, 2.5 and 3.6 V input
     - at least 45 deg
     - 63.238 deg
     - 63.238 to 129.13 deg
     - ss_cold cbyp=0 esr=0 iload=0.05 vdd=3.6
     - met on the schematic
   * - loop_gain: DC loop gain at 50 mA and 2.5 V input
     - at least 60 dB
     - 102.19 dB
     - 102.19 to 109.85 dB
     - ff_hot cbyp=0 esr=0 iload=0.05 vdd=2.5
     - met on the schematic
   * - load_regulation: Output change from 0.1 to 50 mA
     - at most 6 mV
     - 0.52745 mV
     - 0.13286 to 0.52745 mV
     - ff_hot vdd=3.6
     - met on the schematic
   * - dropout: Dropout at 50 mA, where the output has fallen 1%
     - at most 400 mV
     - 172.87 mV
     - 66.508 to 172.87 mV
     - ss_cold
     - met on the schematic
   * - undershoot: Undershoot for a 1 to 50 mA step in 1 us, ESR 0.1 ohm, no bypass
     - at most 100 mV
     - 55.168 mV
     - 41.824 to 55.168 mV
     - ff_hot vdd=2.5
     - met on the schematic
   * - psrr: Supply rejection at 1 kHz, 50 mA, 2.5 V input
     - at least 40 dB
     - 47.436 dB
     - 47.436 to 48.651 dB
     - ss_cold iload=0.05 vdd=2.5
     - met on the schematic
   * - quiescent_current: Input current with no load, typical corner
     - at most 90 uA
     - 79.647 uA
     - 77.93 to 79.647 uA
     - tt vdd=3.6
     - met on the schematic
   * - output_noise: Output noise from 10 Hz to 100 kHz at 50 mA, reference excluded
     - at most 40 uV
     - 130.77 uV
     - 105.88 to 130.77 uV
     - ff_hot iload=0.05
     - missed on the schematic (stretch)
   * - vout_typical: Output voltage at 1 mA, typical corner, untrimmed
     - at least 1.782, at most 1.818 V
     - 1.7996 V
     - 1.7996 to 1.7996 V
     - tt
     - met on the schematic
   * - vout: Output voltage at 1 mA over corners and input, untrimmed
     - at least 1.764, at most 1.836 V
     - 1.799 V
     - 1.799 to 1.7995 V
     - ff_hot vdd=2.5
     - met on the schematic
   * - vout_mismatch: Output voltage at 1 mA under mismatch, untrimmed
     - at least 1.764, at most 1.836 V
     - 1.7837 V
     - 1.7837 to 1.8118 V
     - tt sample 14
     - met on the schematic
   * - offset: Error amplifier input offset in closed loop at 1 mA, untrimmed
     - no limit mV
     - -0.296 mV
     - -0.637 to -0.296 mV
     - tt
     - measured on the schematic (stretch)
   * - offset_mismatch: Error amplifier input offset under mismatch, one sigma
     - no limit mV
     - 4.6884 mV
     - 4.6884 to 4.6884 mV
     - tt, sigma of 30 samples
     - measured on the schematic (stretch)
   * - startup: Output after a cold start with a 1 us or 1 ms input ramp and 1 mA load
     - at least 1.764, at most 1.836 V
     - 1.7968 V
     - 1.7968 to 1.7998 V
     - ss_cold ramp=1e-06
     - met on the schematic
   * - startup_bias: Reference current of the self-biased source after the cold start
     - no limit uA
     - 0.27737 uA
     - 0.19347 to 0.41756 uA
     - tt ramp=1e-06
     - measured on the schematic (stretch)
   * - model_load_regulation: Load regulation of the model against the transistors at the same corner
     - at most 0.5 mV
     -  mV
     - 
     - 
     - not measured
   * - startup_noload (project): Output 3 ms after a cold start with no load
     - at least 1.764, at most 1.836 V
     - 1.8035 V
     - 1.7985 to 1.8035 V
     - tt ramp=1e-06
     - met on the schematic
   * - startup_noload_peak (project): Largest output after the loop closes in a cold start with no load
     - at least 1.764, at most 1.836 V
     - 1.8242 V
     - 1.8024 to 1.8242 V
     - ff_hot ramp=0.001
     - met on the schematic
   * - low_input_follow (project): Input less output from 1.8 V down to 1.6 V input at 0.1 mA, where the output must follow the input
     - at most 50 mV
     - 21.592 mV
     - 0.92868 to 21.592 mV
     - ss_cold
     - met on the schematic
   * - restart_dip_peak (project): Largest output after a 50 us input dip to 0 V at 1 mA, the input back in 1 us
     - at most 1.9 V
     - 1.8059 V
     - 1.801 to 1.8059 V
     - ff_hot
     - met on the schematic
   * - restart_dip (project): Output 3 ms after the input returns from a 50 us dip to 0 V, at 1 mA
     - at least 1.764, at most 1.836 V
     - 1.8007 V
     - 1.7995 to 1.8007 V
     - ss_cold
     - met on the schematic
   * - restart_reference_first_peak (project): Largest output after a cold start with the reference up 2 ms before the input, at 1 mA
     - at most 1.9 V
     - 1.8056 V
     - 1.7965 to 1.8056 V
     - ff_hot
     - met on the schematic
   * - restart_reference_first (project): Output 3 ms after the input ramps with the reference already up, at 1 mA
     - at least 1.764, at most 1.836 V
     - 1.7965 V
     - 1.7965 to 1.7995 V
     - ss_cold
     - met on the schematic
   * - dropout_ramp_ripple (project): Ringing of the output at 50 mA, no ESR and no bypass, with the input swept from 2.2 to 1.6 V and back in 12 ms
     - at most 2 mV
     - 0.74926 mV
     - 0.126 to 0.74926 mV
     - ss_cold
     - met on the schematic
   * - phase_margin_noload (project): Phase margin with no load, ESR 0 to 1 ohm, bypass 0 to 2.2 uF, 2.5 and 3.6 V input
     - at least 45 deg
     - 48.233 deg
     - 48.233 to 57.804 deg
     - tt cbyp=2.2e-06 esr=0 iload=0 vdd=2.5
     - met on the schematic

.. end table ldo

The corners are tt (27 C, 3.3 V), ss_cold (ss devices, wcs passives, -40 C, 2.5 V) and ff_hot (ff devices, bcs passives, 125 C, 3.6 V). Where a row has an input-voltage grid, the corner's own supply is replaced by each listed value. Mismatch rows use 30 fixed-seed samples at tt.

Block figures
-------------

From ``make review`` on the cells of commit 96de39b, 2026-12-25: ``signoff sim`` of the open_loop bench at 0.1 and 50 mA (regulator with the extracted core), and of the buffer bench (buffer schematic alone, driving the pass device) and the bias bench (schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Amplifier mid-band gain A_mid, 50 mA
     - 9.88
     - 9.85
     - 9.85
   * - Amplifier DC gain, 0.1 mA / 50 mA (dB)
     - 68.0 / 70.6
     - 71.5 / 72.1
     - 58.6 / 65.9
   * - Amplifier output pole, 50 mA (kHz)
     - 198
     - 182
     - 215
   * - Gate pole, 50 mA (MHz)
     - 22.5
     - 20.3
     - 23.0
   * - Follower gain VA to GATE, 50 mA
     - 0.987
     - 0.983
     - 0.988
   * - Peaking of VA to GATE, 0.1 mA / 50 mA, extracted core (dB)
     - 3.0 / 1.6
     - 2.4 / 0.9
     - 2.7 / 1.6
   * - Peaking of VA to GATE, buffer schematic alone, worst of 0.1 and 50 mA (dB)
     - 0.58
     - 0.28
     - 0.57
   * - Feedback-node pole (MHz)
     - 136
     - 96
     - 221
   * - Reference output IBN (uA)
     - 2.01
     - 1.39
     - 3.03
   * - Pair-unit gm at IBN/2 (uS)
     - 19.2
     - 17.4
     - 21.0
   * - Buffer supply current at 50 mA (uA)
     - 33.7
     - 33.2
     - 34.4

The follower's local loop has no break point in the drawn core, so it is read from the peaking of the VA to GATE response. Its wiring capacitance raises the peaking from under 0.6 dB on the schematic to 2.4 to 3.0 dB at 0.1 mA, well above the loop's crossover.

Plots
-----

.. image:: loop_gain.png

Loop gain at the worst point of the locked grid (ss_cold, 50 mA, no ESR, no bypass, 3.6 V), at the worst point with no load (tt, no ESR, 2.2 uF, 2.5 V), and on the ESR plateau (tt, 50 mA, 1 ohm, 220 nF). Made by ``make plots`` on the cells of commit c17fecb, with the extracted core.

.. image:: load_regulation.png

Output against load current at the three corners with 2.5 V input. Made by ``make plots``, as above.

.. image:: low_input.png

Output and GATE at 0.1 mA with the input swept down from the corner's supply to 1.6 V, at the three corners. Made by ``make plots``, as above.

.. image:: core_layout.png

The drawn core, 444 by 564 um: the 30 shaping units and, below them, the 6 soft-start units; the PMOS row, the channel of net tracks and the NMOS row with its substrate tie strip; the rhigh and rppd meanders at the lower right. Made by ``make plots`` from build/layout/core.gds.

Low input
---------

Below the specified 2.5 V the output stays regulated down to about 1.85 V input at all three corners, and below that it follows the input. At 0.1 mA the input less output from 1.8 V down to 1.6 V is at most 21.6 mV (ss_cold, low_input_follow in the tables above). At 50 mA and ss_cold, between about 1.83 and 1.72 V input, the low-input detector holds the output near 1.68 V through its own loop, which a diode replica of the pass device on GATE damps to 75 deg of margin at 1.8 V input (single stability run, drawn core). The dropout sweep row shows no ringing there. Once FB falls below the soft-started reference, the detector in the amplifier pulls GATE down through the buffer, so the pass device is fully on in dropout. Inside the regulation window the detector carries no current. Nothing below 1.6 V input was run.

Start-up and restart
--------------------

The reference reaches the amplifier through a 0.3 ms soft start (5 MOhm, 60 pF). The start-up hold holds GATE at VIN for about 1 us after every power-up, while the reference current is below half its value, and empties the soft-start capacitor meanwhile. A cold start, a restart after a 50 us dip of the input to 0 V, and a start with the reference up 2 ms before the input therefore all follow the soft start. Their rows are in the tables above.

Known limits
------------

- Output noise is 105.9 to 130.8 uV from 10 Hz to 100 kHz, against a stretch goal of 40 uV. The rppd degeneration that sets the mid-band gain also refers the noise of the folding sinks and the mirror to the input.
- The gate pole is 20 to 23 MHz at 50 mA, against 30 MHz in the plan. The locked phase-margin rows are met with it.
- The buffer draws 28 to 29 uA at no load, against 10 uA in the plan, and the divider 40 uA; the quiescent current at tt is in the tables above, within the 90 uA of the specification.
- With no load the phase margin is 48 to 58 deg over the grid, the smallest of any load, because the 40 uA of the divider is all that the pass device carries. At the crossing of ss devices at 125 C with wcs passives it falls to 46 deg (``make crossings``).
- The load step recovers on the shaping time constant of about 1 ms, so the undershoot is a plateau, not a spike.
- The start-up hold releases at 0.24 to 0.69 of the full IBN over the corners, not at exactly half.
- The reference output IBN spreads from -31% to +51% over the corners, which keeps the pair-unit gm within -10% to +9%.
