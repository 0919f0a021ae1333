LDO datasheet
=============

The regulator delivers 1.8 V at up to 50 mA from a 2.5 to 3.6 V input, over -40 to 125 C, into 4.7 uF with 0 to 1 ohm ESR and up to 2.2 uF of bypass. Every figure below comes from ngspice on the transistor-level schematic, with estimated wire loads on VA, GATE, FB and the mirror node. The source column says so for each row. No figure is from an extracted layout or from the Python model yet, because neither exists.

Sign-off figures
----------------

From ``signoff run signoff/ldo.toml`` (the CI job) on a clean clone of commit b2dcde9, 2026-12-25, every figure on the schematic:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Range
     - Where (worst)
     - Source and status
   * - phase_margin: Phase margin, 0.1 to 50 mA, ESR 0 to 1 ohm, bypass 0 to 2.2 uF, 2.5 and 3.6 V input
     - at least 45 deg
     - 54.217 deg
     - 54.217 to 131.54 deg
     - ff_hot cbyp=2.2e-06 esr=0 iload=0.0001 vdd=2.5
     - met on the schematic
   * - loop_gain: DC loop gain at 50 mA and 2.5 V input
     - at least 60 dB
     - 100.79 dB
     - 100.79 to 109.92 dB
     - ff_hot cbyp=0 esr=0 iload=0.05 vdd=2.5
     - met on the schematic
   * - load_regulation: Output change from 0.1 to 50 mA
     - at most 6 mV
     - 0.78068 mV
     - 0.31278 to 0.78068 mV
     - ff_hot vdd=3.6
     - met on the schematic
   * - dropout: Dropout at 50 mA, where the output has fallen 1%
     - at most 400 mV
     - 171.2 mV
     - 63.414 to 171.2 mV
     - ss_cold
     - met on the schematic
   * - undershoot: Undershoot for a 1 to 50 mA step in 1 us, ESR 0.1 ohm, no bypass
     - at most 100 mV
     - 54.573 mV
     - 41.318 to 54.573 mV
     - ff_hot vdd=2.5
     - met on the schematic
   * - psrr: Supply rejection at 1 kHz, 50 mA, 2.5 V input
     - at least 40 dB
     - 49.266 dB
     - 49.266 to 50.056 dB
     - ff_hot iload=0.05 vdd=2.5
     - met on the schematic
   * - quiescent_current: Input current with no load, typical corner
     - at most 90 uA
     - 57.275 uA
     - 56.38 to 57.275 uA
     - tt vdd=3.6
     - met on the schematic
   * - output_noise: Output noise from 10 Hz to 100 kHz at 50 mA, reference excluded
     - at most 40 uV
     - 133.02 uV
     - 105.22 to 133.02 uV
     - ff_hot iload=0.05
     - missed on the schematic (stretch)
   * - vout_typical: Output voltage at 1 mA, typical corner, untrimmed
     - at least 1.782, at most 1.818 V
     - 1.7997 V
     - 1.7997 to 1.7997 V
     - tt
     - met on the schematic
   * - vout: Output voltage at 1 mA over corners and input, untrimmed
     - at least 1.764, at most 1.836 V
     - 1.7995 V
     - 1.7995 to 1.8004 V
     - ss_cold vdd=2.5
     - met on the schematic
   * - vout_mismatch: Output voltage at 1 mA under mismatch, untrimmed
     - at least 1.764, at most 1.836 V
     - 1.8261 V
     - 1.7872 to 1.8261 V
     - tt sample 9
     - met on the schematic
   * - offset: Error amplifier input offset in closed loop at 1 mA, untrimmed
     - no limit mV
     - -0.165 mV
     - -0.328 to 0.242 mV
     - tt
     - measured on the schematic (stretch)
   * - offset_mismatch: Error amplifier input offset under mismatch, one sigma
     - no limit mV
     - 5.0725 mV
     - 5.0725 to 5.0725 mV
     - tt, sigma of 30 samples
     - measured on the schematic (stretch)
   * - startup: Output after a cold start with a 1 us or 1 ms input ramp and 1 mA load
     - at least 1.764, at most 1.836 V
     - 1.8006 V
     - 1.7997 to 1.8006 V
     - ff_hot ramp=1e-06
     - met on the schematic
   * - startup_bias: Reference current of the self-biased source after the cold start
     - no limit uA
     - 0.27737 uA
     - 0.19347 to 0.41756 uA
     - tt ramp=1e-06
     - measured on the schematic (stretch)
   * - model_load_regulation: Load regulation of the model against the transistors at the same corner
     - at most 0.5 mV
     - not built mV
     - 
     - 
     - pending: the Python model is not built yet
   * - startup_noload (project): Output after a cold start with no load; the bench refuses a peak above 1.9 V
     - at least 1.764, at most 1.836 V
     - 1.8299 V
     - 1.8056 to 1.8299 V
     - ff_hot ramp=1e-06
     - met on the schematic
   * - low_input_follow (project): Input less output from 1.8 V down to 1.6 V input at 0.1 mA, where the output must follow the input
     - at most 50 mV
     - 16.217 mV
     - 0.24645 to 16.217 mV
     - ss_cold
     - met on the schematic

The corners are tt (27 C, 3.3 V), ss_cold (ss devices, wcs passives, -40 C, 2.5 V) and ff_hot (ff devices, bcs passives, 125 C, 3.6 V). Where a row has an input-voltage grid, the corner's own supply is replaced by each listed value. Mismatch rows use 30 fixed-seed samples at tt.

Block figures
-------------

From ``make review`` on the cells of commit b2dcde9, 2026-12-25 (``signoff sim`` of the open_loop bench at 0.1 and 50 mA, and of the buffer and bias benches), schematic:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Amplifier mid-band gain A_mid, 50 mA
     - 9.97
     - 9.93
     - 9.94
   * - Amplifier DC gain, 0.1 mA / 50 mA (dB)
     - 66.9 / 69.9
     - 71.1 / 71.8
     - 54.6 / 64.3
   * - Amplifier output pole, 50 mA (kHz)
     - 218
     - 201
     - 237
   * - Gate pole, 50 mA (MHz)
     - 24.8
     - 19.9
     - 25.5
   * - Follower gain VA to GATE
     - 0.994
     - 0.993
     - 0.994
   * - Follower local loop phase margin (deg)
     - 61.4
     - 66.1
     - 61.8
   * - Feedback-node pole (MHz)
     - 110
     - 79
     - 175
   * - Reference output IBN (uA)
     - 2.01
     - 1.39
     - 3.03
   * - Pair-unit gm at IBN/2 (uS)
     - 19.2
     - 17.4
     - 21.0
   * - Buffer supply current (uA)
     - 28.4
     - 27.7
     - 29.1

Plots
-----

.. image:: loop_gain.png

Loop gain at the worst phase-margin point of the grid (ff_hot, 0.1 mA, no ESR, 2.2 uF) and at two 50 mA points at tt. Made by ``make plots``.

.. image:: load_regulation.png

Output against load current at the three corners with 2.5 V input. Made by ``make plots``.

.. image:: low_input.png

Output and GATE at 0.1 mA with the input swept down from the corner's supply to 1.6 V, at the three corners. Made by ``make plots``.

Low input
---------

Below the specified 2.5 V the output stays at 1.7995 to 1.8011 V down to 1.85 V input at all three corners, and below that it follows the input: at 1.6 V input it is 1.5999 V with GATE at 0.03 to 0.09 V, and the input less output from 1.8 V down to 1.6 V is at most 16.2 mV (ss_cold). These figures are from the low_input runs of the CI job named above. Once FB is about 25 mV below the soft-started reference, a current-mode detector in the amplifier pulls GATE down through the buffer, so the pass device is fully on in dropout. Inside the regulation window the detector carries no current. Nothing below 1.6 V input was run.

Known limits
------------

- Output noise is 105 to 133 uV from 10 Hz to 100 kHz, against a stretch goal of 40 uV. The rppd degeneration that sets the mid-band gain also refers the noise of the folding sinks and the mirror to the input.
- The gate pole is 20 to 25 MHz at 50 mA, against 30 MHz in the plan. The locked phase-margin rows are met with it.
- The buffer draws 28 to 29 uA, against 10 uA in the plan; the quiescent current is 56.4 to 57.3 uA at tt, of which about 3 uA is the low-input detector, within the 90 uA of the specification.
- The start-up hold releases at 0.24 to 0.69 of the full IBN over the corners, not at exactly half.
- The reference output IBN spreads from -31% to +51% over the corners, which keeps the pair-unit gm within -10% to +9%.
