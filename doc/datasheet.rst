LDO datasheet
=============

The regulator delivers 1.8 V at up to 50 mA from a 2.5 to 3.6 V input, over -40 to 125 C, into 4.7 uF with 0 to 1 ohm ESR and up to 2.2 uF of bypass. Every row gives its source. The transistor rows run ngspice on the regulator with the core (amplifier, buffer and current limit) extracted by Magic from its drawn layout, with wiring capacitance and no wire resistance, and with the bias reference, the pass device with its replica and the divider as schematics with estimated wire loads on GATE and FB. signoff labels such a mixed figure "on the schematic", because part of the netlist is schematic, and the Source column names the parts. The core's own row is on the extracted layout alone. The model rows come from the Python loop model, fed by block runs on the same netlists.

Sign-off figures
----------------

The tables are written by ``scripts/datasheet_table.py`` from the reports of the CI job (``signoff run signoff/core.toml`` and ``signoff run signoff/ldo.toml``, both SIGNOFF PASS) on a clean clone of commit e5e2569 (2026-12-26, .ci/run with an empty HOME, 97 min 49 s on 8 cores). Against the clean-clone CI run of commit 7557bf7, which sections below still name, only the figures that the dc bench feeds changed: load_regulation, offset and offset_mismatch, and the model's load-regulation figures in their last digit. Rows marked (project) are the project's own. Stretch rows gate nothing.

The drawn core alone, extracted, with its own gain bench:

.. begin table core

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Range
     - Where (worst)
     - Source
     - Status
   * - core_gain: DC gain of the drawn core from FB to GATE at 50 mA and 2.5 V input, loaded by the pass device
     - at least 48 dB
     - 63.818 dB
     - 63.818 to 69.171 dB
     - ff_hot iload=0.05 vdd=2.5
     - extracted layout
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
     - Source
     - Status
   * - phase_margin: Phase margin, 0.1 to 50 mA, ESR 0 to 1 ohm, bypass 0 to 2.2 uF, 2.5 and 3.6 V input
     - at least 45 deg
     - 59.385 deg
     - 59.385 to 123.77 deg
     - ss_cold cbyp=0 esr=0 iload=0.05 vdd=3.6
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - loop_gain: DC loop gain at 50 mA and 2.5 V input
     - at least 60 dB
     - 99.877 dB
     - 99.877 to 107.24 dB
     - ff_hot cbyp=0 esr=0 iload=0.05 vdd=2.5
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - load_regulation: Output change from 0.1 to 50 mA
     - at most 6 mV
     - 0.50557 mV
     - 0.18859 to 0.50557 mV
     - ff_hot vdd=3.6
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - dropout: Dropout at 50 mA, where the output has fallen 1%
     - at most 400 mV
     - 155.7 mV
     - 67.423 to 155.7 mV
     - ss_cold
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - undershoot: Undershoot for a 1 to 50 mA step in 1 us, ESR 0.1 ohm, no bypass
     - at most 100 mV
     - 48.92 mV
     - 35.266 to 48.92 mV
     - ss_hot vdd=2.5
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - psrr: Supply rejection at 1 kHz, 50 mA, 2.5 V input
     - at least 40 dB
     - 45.896 dB
     - 45.896 to 47.468 dB
     - ss_hot iload=0.05 vdd=2.5
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - quiescent_current: Input current with no load, typical corner
     - at most 90 uA
     - 81.533 uA
     - 79.804 to 81.533 uA
     - tt vdd=3.6
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - output_noise: Output noise from 10 Hz to 100 kHz at 50 mA, reference excluded
     - at most 40 uV
     - 124.41 uV
     - 94.664 to 124.41 uV
     - ss_hot iload=0.05
     - extracted core, schematic bias, pass, divider
     - missed on the schematic (stretch)
   * - vout_typical: Output voltage at 1 mA, typical corner, untrimmed
     - at least 1.782, at most 1.818 V
     - 1.8003 V
     - 1.8003 to 1.8003 V
     - tt
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - vout: Output voltage at 1 mA over corners and input, untrimmed
     - at least 1.764, at most 1.836 V
     - 1.8003 V
     - 1.7998 to 1.8003 V
     - tt vdd=3.6
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - vout_mismatch: Output voltage at 1 mA under mismatch, untrimmed
     - at least 1.764, at most 1.836 V
     - 1.7881 V
     - 1.7881 to 1.8104 V
     - tt sample 3
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - offset: Error amplifier input offset in closed loop at 1 mA, untrimmed
     - no limit mV
     - 0.732 mV
     - 0.292 to 0.899 mV
     - tt
     - extracted core, schematic bias, pass, divider
     - measured on the schematic (stretch)
   * - offset_mismatch: Error amplifier input offset under mismatch, one sigma
     - no limit mV
     - 3.3614 mV
     - 3.3614 to 3.3614 mV
     - tt, sigma of 30 samples
     - extracted core, schematic bias, pass, divider
     - measured on the schematic (stretch)
   * - startup: Output after a cold start with a 1 us or 1 ms input ramp and 1 mA load
     - at least 1.764, at most 1.836 V
     - 1.8054 V
     - 1.801 to 1.8054 V
     - ss_cold ramp=1e-06
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - startup_bias: Reference current of the self-biased source after the cold start
     - no limit uA
     - 0.27737 uA
     - 0.19347 to 0.41756 uA
     - tt ramp=1e-06
     - extracted core, schematic bias, pass, divider
     - measured on the schematic (stretch)
   * - model_load_regulation: Load regulation of the model against the transistors at the same corner
     - at most 0.5 mV
     - 0.030962 mV
     - 0.016554 to 0.030962 mV
     - ff_hot
     - model
     - met on the schematic
   * - startup_noload (project): Output 3 ms after a cold start with no load
     - at least 1.764, at most 1.836 V
     - 1.8089 V
     - 1.8046 to 1.8089 V
     - ff_hot ramp=0.001
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - startup_noload_peak (project): Largest output after the loop closes in a cold start with no load
     - at least 1.764, at most 1.836 V
     - 1.8093 V
     - 1.8062 to 1.8093 V
     - ff_hot ramp=1e-06
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - low_input_follow (project): Input less output from 1.8 V down to 1.6 V input at 0.1 mA, where the output must follow the input
     - at most 50 mV
     - 0.68907 mV
     - 0.26594 to 0.68907 mV
     - ss_cold
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - model_error_budget (project): Untrimmed output error from the model's budget, offset and divider mismatch at three sigma with load and line regulation and the core's load on the reference's 10 kOhm source, root sum of squares, inside the 2% window of the output rows
     - at most 36 mV
     - 18.014 mV
     - 17.11 to 18.014 mV
     - ss_hot
     - model
     - met on the schematic
   * - model_reference_load (project): Output error from the current that the core draws from VREF through the reference's 10 kOhm source resistance, at 1 mA
     - no limit mV
     - 0.75684 mV
     - 0.52056 to 1.2713 mV
     - tt
     - model
     - measured on the schematic (stretch)
   * - model_crossover (project): Crossover of the model's loop gain against the transistors' at 50 mA, 2.5 V input, no ESR and no bypass, as a magnitude
     - at most 10 %
     - 0.84246 %
     - 0.37544 to 0.84246 %
     - ss_hot
     - model
     - met on the schematic
   * - model_phase_margin (project): Phase margin of the model's loop gain against the transistors' at 50 mA, 2.5 V input, no ESR and no bypass, as a magnitude
     - at most 5 deg
     - 1.8697 deg
     - 1.0943 to 1.8697 deg
     - ss_cold
     - model
     - met on the schematic
   * - restart_dip_peak (project): Largest output after a 50 us input dip to 0 V at 1 mA, the input back in 1 us
     - at most 1.9 V
     - 1.8089 V
     - 1.8041 to 1.8089 V
     - ff_hot
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - restart_dip (project): Output 3 ms after the input returns from a 50 us dip to 0 V, at 1 mA
     - at least 1.764, at most 1.836 V
     - 1.8054 V
     - 1.8013 to 1.8054 V
     - ss_cold
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - restart_reference_first_peak (project): Largest output after a cold start with the reference up 2 ms before the input, at 1 mA
     - at most 1.9 V
     - 1.8089 V
     - 1.8041 to 1.8089 V
     - ff_hot
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - restart_reference_first (project): Output 3 ms after the input ramps with the reference already up, at 1 mA
     - at least 1.764, at most 1.836 V
     - 1.8054 V
     - 1.8013 to 1.8054 V
     - ss_cold
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - dropout_ramp_ripple (project): Ringing of the output at 50 mA, no ESR and no bypass, with the input swept from 2.2 to 1.6 V and back in 12 ms
     - at most 2 mV
     - 1.1229 mV
     - 0.23065 to 1.1229 mV
     - ss_cold
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - phase_margin_noload (project): Phase margin with no load, ESR 0 to 1 ohm, bypass 0 to 2.2 uF, 2.5 and 3.6 V input
     - at least 45 deg
     - 46.432 deg
     - 46.432 to 57.849 deg
     - ss_hot cbyp=2.2e-06 esr=0 iload=0 vdd=2.5
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - phase_floor (project): Least phase of the loop gain where it is above unity, 0.1 to 50 mA, ESR 0 to 1 ohm, bypass 0 to 2.2 uF, 2.5 and 3.6 V input
     - at least -180 deg
     - -169.33 deg
     - -169.33 to -98.891 deg
     - ss_cold cbyp=2.2e-06 esr=0 iload=0.0001 vdd=2.5
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - phase_floor_noload (project): Least phase of the loop gain where it is above unity with no load, ESR 0 to 1 ohm, bypass 0 to 2.2 uF, 2.5 and 3.6 V input
     - at least -180 deg
     - -170.74 deg
     - -170.74 to -162.34 deg
     - ss_cold cbyp=2.2e-06 esr=0 iload=0 vdd=2.5
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - limit_onset (project): Output current where the output has fallen 10%, load conductance swept through the limit
     - at least 60, at most 150 mA
     - 77.351 mA
     - 77.351 to 92.806 mA
     - ss_hot vdd=3.6
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - short_current (project): Largest output current with the output shorted to ground through 0.1 ohm, 0.4 to 0.5 ms after the short; at 2.0 V input the regulator is in dropout and the low-input detector acts
     - at most 150 mA
     - 95.734 mA
     - 78.873 to 95.734 mA
     - ff_hot vdd=3.6
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - startup_limit (project): Output 3 ms after a cold start into a 72 mA sink and 2.2 uF of bypass, where the charging current takes the output current past the limit; refused where the limit's sense node never passed its threshold
     - at least 1.764, at most 1.836 V
     - 1.8024 V
     - 1.8 to 1.8024 V
     - ss_hot ramp=1e-06
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - short_release_peak (project): Largest output after a 1 ms short through 0.1 ohm is released, at 1 mA
     - at most 1.9 V
     - 1.832 V
     - 1.827 to 1.832 V
     - ss_hot iload=0.001
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - short_release (project): Output 3 ms after a 1 ms short through 0.1 ohm is released, at 1 mA
     - at least 1.764, at most 1.836 V
     - 1.7994 V
     - 1.7994 to 1.8003 V
     - ss_hot iload=0.001
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - short_release_low (project): Least output from 0.5 to 25 ms after a 1 ms short through 0.1 ohm is released, at 1 mA and at no load
     - at least 1.764, at most 1.836 V
     - 1.7968 V
     - 1.7968 to 1.8001 V
     - ss_hot iload=0.001
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - short_release_high (project): Largest output from 0.5 to 25 ms after a 1 ms short through 0.1 ohm is released, at 1 mA and at no load
     - at least 1.764, at most 1.836 V
     - 1.8088 V
     - 1.7998 to 1.8088 V
     - ss_hot iload=0
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - limit_ripple (project): Output peak to peak from 0.6 to 1 ms while a 10 ohm overload holds the regulator in the limit
     - at most 2 mV
     - 0.0045 mV
     - 0.0026 to 0.0045 mV
     - ss_cold vdd=3.6
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - line_fall (project): Largest output deviation after an input fall from 3.6 to 2.5 V in 1 us, from the level before it, ESR 0.1 ohm, no bypass, inside the 2% window. The bench sets both input levels, so every corner steps the whole input range at its own process and temperature.
     - at most 36 mV
     - 13.005 mV
     - 3.591 to 13.005 mV
     - ss_hot iload=0.05
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - line_rise (project): Largest output deviation after an input rise from 2.5 to 3.6 V in 1 us, from the level before it, ESR 0.1 ohm, no bypass, inside the 2% window. The bench sets both input levels, so every corner steps the whole input range at its own process and temperature.
     - at most 36 mV
     - 17.097 mV
     - 3.12 to 17.097 mV
     - ff_hot iload=0.05
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - psrr_100k (project): Supply rejection at 100 kHz, 50 mA, 2.5 V input, where the output follows the part of the input ripple that GATE does not
     - at least 30 dB
     - 37.026 dB
     - 37.026 to 49.652 dB
     - ff_hot iload=0.05 vdd=2.5
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - load_step_recovery (project): Largest output deviation from its DC value at 50 mA, from 50 us after a 1 to 50 mA step in 1 us until the release 5 ms later, ESR 0.1 ohm, no bypass, inside the 1% window
     - at most 18 mV
     - 8.806 mV
     - 3.688 to 8.806 mV
     - ss_hot vdd=2.5
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - load_release_recovery (project): Largest output deviation from its DC value at 1 mA, from 50 us after a release from 50 to 1 mA in 1 us until 5 ms later, ESR 0.1 ohm, no bypass, inside the 1% window
     - at most 18 mV
     - 8.637 mV
     - 0.92 to 8.637 mV
     - ff_hot vdd=3.6
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - load_release_peak (project): Largest output after a release from 50 to 1 mA in 1 us, less the output just before it, ESR 0.1 ohm, no bypass, inside the 2% window
     - at most 36 mV
     - 22.268 mV
     - 17.969 to 22.268 mV
     - ss_hot vdd=2.5
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - noload_release_low (project): Least output from 0.5 to 25 ms after a 50 mA load is released to none in 1 us, ESR 0.1 ohm, no bypass
     - at least 1.764, at most 1.836 V
     - 1.7984 V
     - 1.7984 to 1.7995 V
     - ss_hot vdd=2.5
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - noload_release_high (project): Largest output from 0.5 to 25 ms after a 50 mA load is released to none in 1 us, ESR 0.1 ohm, no bypass
     - at least 1.764, at most 1.836 V
     - 1.8086 V
     - 1.8053 to 1.8086 V
     - ff_hot vdd=3.6
     - extracted core, schematic bias, pass, divider
     - met on the schematic

.. end table ldo

The corners are tt (27 C, 3.3 V), ss_cold (ss devices, wcs passives, -40 C, 2.5 V), ff_hot (ff devices, bcs passives, 125 C, 3.6 V) and ss_hot (ss devices, wcs passives, 125 C, 2.5 V). Where a row has an input-voltage grid, the corner's own supply is replaced by each listed value. Mismatch rows use 30 fixed-seed samples at tt.

Loop model
----------

The model (``shaper/model.py``) treats the regulator as one DC loop and one small-signal loop at full load. Its bench, ``model``, simulates four blocks at each corner, on the same netlists as the regulator benches, and takes every parameter from them:

- The pass device, with its drain held at 1.8 V, is swept in gate voltage. This gives the gate voltage, gm and gds at 15 loads from 0.1 to 50 mA (plus the divider's 40 uA), and the change of the needed gate voltage with VIN.
- The core with its bias drives the pass gate with the loop open at FB. A fine sweep of FB across the gate range gives the amplifier gain A0 = dVA/dFB and the follower gain Af = dGATE/dVA at each load. An AC run at 50 mA gives the mid-band gain, the shaping zero, the VA pole and the gate pole, and a .noise run gives the noise of every device of the core, bias and pass device at GATE, which is referred to FB and grouped by the nets on the device's pins.
- The divider gives its ratio beta, its resistance and its noise at FB.
- 30 fixed seeds of the kit's mismatch libraries give the offset of the core at FB, at the gate voltage of 1 mA, and the spread of the divider ratio.

From these the model computes:

- the closed-loop output resistance R(I) = 1 / (gds + 1/R_div + beta A0 Af gm), and the load regulation as its integral from 0.1 to 50 mA, with the load-point tables interpolated in log-log,
- the line regulation from 2.5 to 3.6 V at 1 mA, (s_pass - s_core) / (beta A0 Af) per volt, where s_pass is the needed gate's supply gain and s_core that of the core at fixed FB,
- the DC loop gain at 50 mA with an ideal current load, beta A0 Af gm / (gds + 1/R_div),
- the forward response A0 (1 + s/wz) / ((1 + s/wp)(1 + s/wva)) Af / (1 + s/wg), with wp = wz A_mid / A0, the loop gain T = beta H gm Z with the output impedance Z of 4.7 uF and 1 mOhm, and the output noise of each group as its FB-referred density times abs(T / (1 + T))^2 / beta^2, integrated from 10 Hz to 100 kHz,
- the output error budget: the systematic offset over beta, three sigma of the offset over beta, three sigma of the divider ratio times 1.8 V, and the load and line regulation, added as a worst case and as a root sum of squares. The reference is outside the budget.

The same bench runs the regulator's load-regulation deck (``benches/dc.sp``) on the same netlist, and model_load_regulation holds the two within 0.5 mV. It also runs the stability deck at 50 mA and 2.5 V input with no ESR and no bypass, and the model computes its loop gain with the same output network. The project rows model_crossover and model_phase_margin hold the model's crossover within 10% and its phase margin within 5 deg of the transistors'. The model is 1.1 to 1.9 deg optimistic on the margin (CI run of 7557bf7), because its single amplifier pole above the mid band rolls off more gently than the transistors do, and its crossover is within 0.9%. The project row model_error_budget holds the root sum of squares inside the 36 mV (2%) window of the output rows. The planted fault degeneration_in_rhigh draws and netlists the pair's degeneration in rhigh instead of rppd. In a run at tt outside CI on the earlier cells (300 kOhm degeneration, 1:1 mirror) it moved the model's offset sigma from 4.7 to 26 mV and its budget to 118 mV, while the model still agreed with the transistors' load regulation within 0.03 mV. In the CI job named above that fault fails model_error_budget.

The model bench's figures, from the CI job named above. The noise bench's .noise result is given beside the model's total.

.. begin table model

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
   * - Amplifier DC gain FB to VA at 50 mA (dB)
     - 68.44
     - 69.81
     - 63.89
     - 65.02
   * - Amplifier mid-band gain
     - 9.608
     - 9.445
     - 9.6
     - 9.558
   * - Shaping zero (Hz)
     - 191.6
     - 159.6
     - 248.9
     - 158.3
   * - Follower gain VA to GATE at 50 mA
     - 0.987
     - 0.9833
     - 0.9882
     - 0.9839
   * - DC loop gain at 50 mA, ideal current load (dB)
     - 110.1
     - 107.9
     - 105.7
     - 100.5
   * - Systematic offset at FB, 1 mA (mV)
     - 0.9556
     - 0.5723
     - 0.9832
     - 0.6089
   * - Offset sigma at FB, 30 seeds (mV)
     - 3.361
     - 3.231
     - 3.391
     - 3.461
   * - Current drawn from VREF by the core, 1 mA (nA)
     - 50.46
     - 34.7
     - 84.75
     - 50.8
   * - Output error from that current in the reference's 10 kOhm (mV)
     - 0.7568
     - 0.5206
     - 1.271
     - 0.762
   * - Divider ratio sigma, 30 seeds (%)
     - 0.1659
     - 0.166
     - 0.1658
     - 0.166
   * - Load regulation 0.1 to 50 mA, model (mV)
     - 0.2541
     - 0.1735
     - 0.4746
     - 0.4428
   * - Load regulation 0.1 to 50 mA, transistors (mV)
     - 0.2779
     - 0.1901
     - 0.5056
     - 0.4679
   * - Model less transistors (mV)
     - 0.02385
     - 0.01655
     - 0.03096
     - 0.02516
   * - Model less transistors, share of the transistors' figure (%)
     - 8.582
     - 8.709
     - 6.124
     - 5.378
   * - Line regulation 2.5 to 3.6 V at 1 mA, model (mV)
     - -0.03167
     - -0.06855
     - 0.1802
     - -0.04536
   * - Budget: systematic offset at the output (mV)
     - 1.433
     - 0.8584
     - 1.475
     - 0.9133
   * - Budget: offset mismatch, 3 sigma (mV)
     - 15.12
     - 14.54
     - 15.26
     - 15.57
   * - Budget: divider mismatch, 3 sigma (mV)
     - 8.96
     - 8.964
     - 8.952
     - 8.964
   * - Budget: load regulation (mV)
     - 0.2541
     - 0.1735
     - 0.4746
     - 0.4428
   * - Budget: line regulation (mV)
     - 0.03167
     - 0.06855
     - 0.1802
     - 0.04536
   * - Output error, worst case (mV)
     - 26.56
     - 25.12
     - 27.61
     - 26.7
   * - Output error, root sum of squares (mV)
     - 17.65
     - 17.11
     - 17.81
     - 18.01
   * - Crossover at 50 mA and 2.5 V, model (Hz)
     - 6.605e+04
     - 6.864e+04
     - 5.981e+04
     - 5.622e+04
   * - Crossover at 50 mA and 2.5 V, transistors (Hz)
     - 6.654e+04
     - 6.913e+04
     - 6.004e+04
     - 5.669e+04
   * - Phase margin at 50 mA and 2.5 V, model (deg)
     - 64.56
     - 61.77
     - 68.34
     - 65.81
   * - Phase margin at 50 mA and 2.5 V, transistors (deg)
     - 63.01
     - 59.9
     - 67.24
     - 64.14
   * - Output noise 10 Hz to 100 kHz at 50 mA, model (uV)
     - 102.1
     - 93.4
     - 111.5
     - 122.9
   * - Output noise, .noise of the regulator (uV)
     - 103.2
     - 94.66
     - 112.3
     - 124.4
   * - Noise of the sinks at the output (uV)
     - 64.56
     - 57.56
     - 71.17
     - 79.14
   * - Noise of the mirror at the output (uV)
     - 49.8
     - 47.23
     - 52.4
     - 58.88
   * - Noise of the input pair at the output (uV)
     - 30.55
     - 28.48
     - 33.33
     - 36.51
   * - Noise of the core bias at the output (uV)
     - 29.2
     - 26.42
     - 33.08
     - 36.63
   * - Noise of the degeneration at the output (uV)
     - 25.92
     - 24.38
     - 27.3
     - 29.95
   * - Noise of the tails at the output (uV)
     - 25.24
     - 22.9
     - 28.17
     - 30.84
   * - Noise of the soft start at the output (uV)
     - 17.34
     - 14.56
     - 21.09
     - 19.03
   * - Noise of the bias reference at the output (uV)
     - 11.77
     - 10.07
     - 13.38
     - 13.77
   * - Noise of the divider at the output (uV)
     - 9.68
     - 10.1
     - 8.995
     - 9.93
   * - Noise of the other at the output (uV)
     - 8.214
     - 7.87
     - 8.55
     - 9.491
   * - Noise of the shaping at the output (uV)
     - 8.207
     - 7.861
     - 8.544
     - 9.481
   * - Noise of the buffer at the output (uV)
     - 3.555
     - 3.356
     - 3.854
     - 4.305

.. end table model

The model and .noise agree within 1% on the output noise at every corner. The noise stays above the 40 uV stretch goal because of the current noise of the folding sinks (63 uV of the 100 uV at tt) and the mirror (48 uV), followed by the input pair (30 uV), the core's bias (28 uV), the rppd degeneration and the PMOS tails (25 uV each). The degeneration sets Gm near 5 uS, so every current source on the folding nodes is referred to the input by 1/Gm, which is the same mechanism that sets the offset. The divider gives 10 uV.

Load step
---------

The undershoot row reads the lowest output after a 1 to 50 mA step in 1 us. The load_step bench holds 50 mA for 5 ms and releases it to 1 mA in 1 us (ESR 0.1 ohm, no bypass). It prints the largest deviation from the DC value at the new load from 50 us after each edge until the next (project rows load_step_recovery and load_release_recovery, at most 18 mV), the largest output after the release less the output before it (load_release_peak, at most 36 mV), and the time until the output stays within 2 mV of its DC value, which has no limit.

The frequency-shaping loop recovers slowly on its own: the pass device's Vsg step stays across the shaping resistor until the shaping capacitor has recharged through 4 MOhm, and until then the loop has only its mid-band gain. The recovery block in the amplifier (``cells/recovery.spice``) acts only while VA and the shape node are apart by more than a dead zone of about n Ut ln(5/3), some 17 mV by hand at 27 C. After a rising load it discharges the shape node and feeds an equal current into the mirror net, so the charge runs through the capacitor alone. After a falling load one PMOS carries charge from the mirror net into the shape node, and a third input of the shaping pair, on the mirror net, lets it conduct only while the shape node lies a dead zone below both VA and the mirror net. A second pair with a dead zone about 1.7 times wider, whose tail copies the low-input detector's FB side and so carries current only while FB is at or above the reference, drives an output pull-down of 100/0.5 um through a mirror chain of 64 times its excess. At an operating point no path conducts, so the small-signal loop is the shaping loop alone; the stability post step reads the block's three rectifiers at both AC operating points of every stability run and refuses a loop where one conducts.

Before the block, from the clean-clone CI run of commit ad77fbc:

.. list-table::
   :header-rows: 1

   * - Corner, input
     - Undershoot (mV)
     - Settling to 2 mV (ms)
     - Release overshoot (mV)
     - Release settling to 2 mV (ms)
   * - tt, 2.5 V
     - 47.5
     - 2.75
     - 44.4
     - 2.68
   * - tt, 3.6 V
     - 46.6
     - 2.73
     - 43.5
     - 2.67
   * - ss_cold, 2.5 V
     - 43.3
     - 3.19
     - 40.8
     - 3.13
   * - ss_cold, 3.6 V
     - 42.4
     - 3.16
     - 39.9
     - 3.11
   * - ff_hot, 2.5 V
     - 55.3
     - 2.38
     - 50.8
     - 2.30
   * - ff_hot, 3.6 V
     - 54.4
     - 2.39
     - 49.8
     - 2.27
   * - ss_hot, 2.5 V
     - 57.7
     - 3.60
     - 53.3
     - 3.50
   * - ss_hot, 3.6 V
     - 56.7
     - 3.58
     - 52.4
     - 3.48

With the block, from the clean-clone CI run of commit 7557bf7 (written by ``scripts/load_step_table.py`` from its load_step folders):

.. list-table::
   :header-rows: 1

   * - Corner, input
     - Undershoot (mV)
     - Step, largest deviation from 50 us (mV)
     - Step, settling to 2 mV (ms)
     - Release peak (mV)
     - Release, largest deviation from 50 us (mV)
     - Release, settling to 2 mV (ms)
   * - tt, 2.5 V
     - 39.2
     - 4.8
     - 0.800
     - 18.6
     - 1.1
     - 0.036
   * - tt, 3.6 V
     - 38.5
     - 4.9
     - 0.820
     - 18.3
     - 0.9
     - 0.032
   * - ss_cold, 2.5 V
     - 35.3
     - 3.7
     - 0.730
     - 18.3
     - 5.9
     - 1.953
   * - ss_cold, 3.6 V
     - 35.3
     - 3.9
     - 0.757
     - 18.0
     - 5.5
     - 1.579
   * - ff_hot, 2.5 V
     - 46.7
     - 7.1
     - 0.754
     - 19.9
     - 8.6
     - 1.139
   * - ff_hot, 3.6 V
     - 45.6
     - 6.8
     - 0.765
     - 19.7
     - 8.6
     - 1.396
   * - ss_hot, 2.5 V
     - 48.9
     - 8.8
     - 1.215
     - 22.3
     - 3.9
     - 1.003
   * - ss_hot, 3.6 V
     - 47.8
     - 7.9
     - 1.238
     - 21.8
     - 3.4
     - 0.866

.. image:: load_step_before_after.png

The step and the release at tt, 2.5 V, before the block (dashed, the load_step bench at tt on commit 297860a, the last commit before the block) and with it (solid, the clean-clone CI run of commit 7557bf7).

On a release from 50 mA to no load in 1 us and on a 1 ms short released into no load or into 1 mA, the output stays inside the 2% window from 0.5 to 25 ms after the edge at every corner and both inputs (project rows noload_release_low, noload_release_high, short_release_low and short_release_high). Before the block the release to no load peaked at 1.854 to 1.867 V, stayed above 1.836 V for 2 to 4 ms, and undershot to 1.767 V about 11 ms later.

Block figures
-------------

From ``make review`` on the cells of commit ad77fbc, 2026-12-25, outside CI: ``signoff sim`` of the open_loop bench at 0.1 and 50 mA (regulator with the extracted core), and of the buffer bench (buffer schematic alone, driving the pass device) and the bias bench (schematic), at the four corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
   * - Amplifier mid-band gain A_mid, 50 mA
     - 9.84
     - 9.69
     - 9.89
     - 9.80
   * - Amplifier DC gain, 0.1 mA / 50 mA (dB)
     - 65.4 / 67.9
     - 68.8 / 69.5
     - 56.1 / 63.4
     - 62.1 / 64.9
   * - Amplifier output pole, 50 mA (kHz)
     - 191
     - 174
     - 209
     - 170
   * - Gate pole, 50 mA (MHz)
     - 21.9
     - 19.7
     - 22.2
     - 17.6
   * - Follower gain VA to GATE, 50 mA
     - 0.987
     - 0.983
     - 0.988
     - 0.984
   * - Peaking of VA to GATE, 0.1 mA / 50 mA, extracted core (dB)
     - 2.8 / 1.5
     - 2.2 / 0.9
     - 2.6 / 1.5
     - 1.8 / 0.9
   * - Peaking of VA to GATE, buffer schematic alone, worst of 0.1 and 50 mA (dB)
     - 0.58
     - 0.28
     - 0.57
     - 0.21
   * - Feedback-node pole (MHz)
     - 137
     - 96
     - 223
     - 138
   * - Reference output IBN (uA)
     - 2.01
     - 1.39
     - 3.03
     - 2.41
   * - Pair-unit gm at IBN/2 (uS)
     - 19.2
     - 17.4
     - 21.0
     - 17.0
   * - Buffer supply current at 50 mA (uA)
     - 33.7
     - 33.2
     - 34.4
     - 33.3

The follower's local loop has no break point in the drawn core, so it is read from the peaking of the VA to GATE response. Its wiring capacitance raises the peaking from under 0.6 dB on the schematic to 1.8 to 2.8 dB at 0.1 mA, well above the loop's crossover.

Plots
-----

Every curve below is drawn by ``make plots`` (``scripts/plot_curves.py``) from the run folders of the clean-clone CI run of commit 7557bf7, without simulating again; the before-and-after figure adds the load_step bench at tt on commit 297860a. The load regulation is drawn by the same script from the CI run of commit e5e2569 named above. Each figure names its run.

.. image:: loop_gain.png

Loop gain at the point of least phase margin of each corner, over the locked grid of load, ESR, bypass and input.

.. image:: load_regulation.png

Output against load current at the four corners, with 2.5 and 3.6 V input.

.. image:: load_step.png

The 1 to 50 mA step, the 5 ms hold and the release at 2.5 V input, with 0.1 ohm ESR and no bypass, at the four corners.

.. image:: psrr.png

Supply rejection against frequency at 50 mA and 2.5 V input.

.. image:: noise.png

Output noise density at tt and 50 mA: the noise bench's .noise of the whole regulator, the model's total and its three largest groups.

.. image:: startup.png

Cold start at 1 mA with 1 us and 1 ms input ramps.

.. image:: restart.png

Restart at 1 mA after a 50 us dip of the input to 0 V, and a start with the reference up 2 ms before the input.

.. image:: line_step.png

The output on input steps between 3.6 and 2.5 V in 1 us at 50 mA, with 0.1 ohm ESR and no bypass, against its level at each edge.

.. image:: limit.png

Output against load current through the current limit, the load swept as a conductance, at both inputs.

.. image:: low_input.png

Output and GATE at 0.1 mA with the input swept down from the corner's supply to 1.6 V.

.. image:: core_layout.png

The drawn core, 765 by 578 um (442,360 um2, the area that ``signoff run signoff/core.toml`` reports in the CI run named above): the 30 shaping units and, below them, the 6 soft-start units and the feed capacitor; the PMOS row, the channel of net tracks and the NMOS row with its substrate tie strip; the rhigh and rppd meanders below, the shaping resistor's two halves in their NWell among them; the risers at the spine; the current limit's block right of the spine, with its 5 pF error capacitor, its devices and its resistor meanders; and the recovery block's devices in the two rows. Made by ``layout/plot.py`` from build/layout/core.gds of the same commit.

Input steps and rejection at 100 kHz
------------------------------------

The shaping array's bottom plates are the mirror diode's net and carry about 1.15 pF to the substrate in the extraction. On an input edge of 1.1 V/us that capacitance draws about 1.3 uA through the diode, and the mirror's copy would hand the same current to VA, which the 4 MOhm shaping resistor turns into volts. Before the repair an input fall from 3.6 to 2.5 V in 1 us at 50 mA lifted the output by 142 mV at tt, and the rejection at 100 kHz was 14 to 17 dB. A 27 um cap_cmim from VIN onto the diode side's folding node now carries the plates' charge through that side's cascode, so the diode current and VA hold while the mirror follows the input. The mirror is 2:1, with 2 uA in the diode and 1 uA in the copy, so that cascode has more current than the feed capacitor takes on a rising input, and the shaping resistor sits in an NWell on VIN. The attempts that failed are in the failure log.

The line_step bench steps the input between 3.6 and 2.5 V in 1 us, both ways, at 50 mA and at 1 mA with 0.1 ohm ESR and no bypass. Its levels are its own, so every corner steps the whole input range. From the clean-clone CI run of commit ad77fbc, before the recovery block, the largest deviation of the output from its level at the edge:

.. list-table::
   :header-rows: 1

   * - Corner
     - Fall, 1 mA (mV)
     - Fall, 50 mA (mV)
     - Rise, 1 mA (mV)
     - Rise, 50 mA (mV)
     - Rejection at 100 kHz, 50 mA, 2.5 V (dB)
   * - tt
     - 3.6
     - 4.8
     - 3.7
     - 8.0
     - 46.4
   * - ss_cold
     - 3.7
     - 7.6
     - 3.8
     - 10.6
     - 42.9
   * - ff_hot
     - 3.3
     - 7.6
     - 3.6
     - 6.6
     - 38.4
   * - ss_hot
     - 3.6
     - 6.9
     - 3.7
     - 12.2
     - 44.9

The limit for each edge is the 2% window, 36 mV (project rows line_fall and line_rise), and 30 dB for the rejection at 100 kHz (project row psrr_100k).

Current limit
-------------

A replica finger of 10 um sits in the pass device's array and carries 1/1960 of its current while a common-gate pair holds its drain near VOUT, so it reads the pass device correctly in saturation and in dropout. Its current in an rppd is compared with a quarter of VREF by a PMOS pair biased from IBN, whose output integrates on a 5 pF error node. Past the threshold an NMOS follower from the error node lifts VA, so the buffer drives GATE back itself, and a second NMOS takes the low-input detector's excess off DROPOUT. A fast path charges the error node within about 1 us of a hard short. The limit draws about 1 uA of supply current: the quiescent current at tt and 3.6 V is 80.6 uA in the clean-clone CI run of commit ad77fbc, against 79.6 uA before the limit was added.

From the clean-clone CI run of commit ad77fbc, before the recovery block:

.. list-table::
   :header-rows: 1

   * - Corner
     - Output 10% low, 2.5 / 3.6 V (mA)
     - Short through 0.1 ohm, 2.0 / 3.6 V (mA)
     - Peak after a 1 ms short, 1 mA (V)
     - Start-up into 36 ohm, 3 ms, 1 us / 1 ms ramp (V)
   * - tt
     - 86.8 / 86.7
     - 88.7 / 89.8
     - 1.847
     - 1.7975 / 1.7990
   * - ss_cold
     - 80.0 / 79.8
     - 82.1 / 83.1
     - 1.838
     - 1.7932 / 1.7958
   * - ff_hot
     - 92.7 / 92.8
     - 94.5 / 95.7
     - 1.858
     - 1.7988 / 1.7994
   * - ss_hot
     - 77.4 / 77.4
     - 78.9 / 79.8
     - 1.847
     - 1.7943 / 1.7965

The limits are 60 to 150 mA for the onset (limit_onset), at most 150 mA into the short (short_current, at 2.0 V input the low-input detector is active), at most 1.9 V after the short's release (short_release_peak) and the 2% window 3 ms after it (short_release) and after the start-up into 36 ohm (startup_limit). Held in the limit by a 10 ohm overload the output ripples by at most 0.05 mV peak to peak (limit_ripple, at most 2 mV).

The IP has no thermal protection. A sustained short dissipates up to 0.34 W in the pass device at 3.6 V input and 0.19 W at 2.0 V (short current times input voltage, from the figures above), so the chip's own thermal shutdown must handle a short that lasts.

Low input
---------

Below the specified 2.5 V regulation is not held at every corner. At ss_cold with a light load the input pair loses its headroom before the pass device reaches dropout, and the output rises to follow the input, above its 2% window. Once FB falls below the soft-started reference, the detector in the amplifier pulls GATE down through the buffer, so the pass device is fully on in dropout. Inside the regulation window the detector carries no current. At 0.1 mA the input less output from 1.8 V down to 1.6 V is at most 0.73 mV (low_input_follow), and with the input swept from 2.2 to 1.6 V and back at 50 mA the output rings by at most 0.79 mV (dropout_ramp_ripple). On the earlier cells, with the 1:1 mirror, the detector held the output near 1.68 V through its own loop between about 1.83 and 1.72 V input at ss_cold and 50 mA, with 75 deg of margin at 1.8 V input in a single stability run. That loop margin was not measured again on the current cells. Nothing below 1.6 V input was run.

Start-up and restart
--------------------

The reference reaches the amplifier through a soft start of about 0.18 ms at tt (6 MOhm of rhigh and 30 pF of cap_cmim, 0.1 to 0.3 ms over the corners). The start-up hold holds GATE at VIN for about 1 us after every power-up, while the reference current is below half its value, and empties the soft-start capacitor meanwhile. A cold start, a restart after a 50 us dip of the input to 0 V, and a start with the reference up 2 ms before the input therefore all follow the soft start. Their rows are in the tables above.

Known limits
------------

- Output noise is 94.7 to 124.4 uV from 10 Hz to 100 kHz (CI run of 7557bf7), against a stretch goal of 40 uV. The rppd degeneration that sets the mid-band gain also refers the current noise of the folding sinks, the mirror and the tails to the input (Loop model above).
- The gate pole is 17.6 to 22.2 MHz at 50 mA, against 30 MHz in the plan. The locked phase-margin rows are met with it.
- The buffer draws 33 to 34 uA at 50 mA, against 10 uA in the plan, and the divider 40 uA. The quiescent current at tt is in the tables above, within the 90 uA of the specification.
- With no load the phase margin is 46.5 deg at ss_hot (2.5 V, no ESR, 2.2 uF), the smallest figure of the design, because the 40 uA of the divider is all that the pass device carries.
- The undershoot is still 35.3 to 48.9 mV against 100 mV of its row: the recovery acts only past its dead zone, and in the first microseconds the output cap alone holds the output. The output is within 2 mV of its final value 0.73 to 1.24 ms after the step (Load step above).
- After a release to no load the output pull-down draws from the output while the shape node catches up, and the pass device supplies it: 0.74 mA 0.1 ms after the edge and 0.41 mA at 0.5 ms, none at 2 ms, in a schematic run at ff_hot and 3.6 V.
- After a 1 ms short is released the output overshoots to 1.838 to 1.858 V at 1 mA, inside the 1.9 V of its row. When the output comes back, the pass device still carries the limit current, and its gate must rise about 0.5 V while the amplifier has only its mid-band gain.
- The current limit has no foldback, and the IP has no thermal protection (Current limit above).
- The start-up hold releases at 0.24 to 0.69 of the full IBN over the corners, not at exactly half. These figures are from the three original corners.
- The reference output IBN spreads from -31% to +51% over the corners, which keeps the pair-unit gm within -10% to +9%. These figures are from the three original corners.
