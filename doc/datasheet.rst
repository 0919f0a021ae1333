LDO datasheet
=============

The regulator delivers 1.8 V at up to 50 mA from a 2.5 to 3.6 V input, over -40 to 125 C, into 4.7 uF with 0 to 1 ohm ESR and up to 2.2 uF of bypass. Every row gives its source. The transistor rows run ngspice on the regulator with the core (amplifier and buffer) extracted by Magic from its drawn layout, with wiring capacitance and no wire resistance, and with the bias reference, the pass device and the divider as schematics with estimated wire loads on GATE and FB. signoff labels such a mixed figure "on the schematic", because part of the netlist is schematic, and the Source column names the parts. The core's own row is on the extracted layout alone. The model rows come from the Python loop model, fed by block runs on the same netlists.

Sign-off figures
----------------

The tables are written by ``scripts/datasheet_table.py`` from the reports of the CI job (``signoff run signoff/core.toml`` and ``signoff run signoff/ldo.toml``, both SIGNOFF PASS) on a clean clone of commit f2c1275 (2026-12-25, 12 min 22 s on 8 cores). Rows marked (project) are the project's own. Stretch rows gate nothing.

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
     - 66.126 dB
     - 66.126 to 71.91 dB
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
     - 63.238 deg
     - 63.238 to 129.13 deg
     - ss_cold cbyp=0 esr=0 iload=0.05 vdd=3.6
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - loop_gain: DC loop gain at 50 mA and 2.5 V input
     - at least 60 dB
     - 102.19 dB
     - 102.19 to 109.85 dB
     - ff_hot cbyp=0 esr=0 iload=0.05 vdd=2.5
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - load_regulation: Output change from 0.1 to 50 mA
     - at most 6 mV
     - 0.52745 mV
     - 0.13286 to 0.52745 mV
     - ff_hot vdd=3.6
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - dropout: Dropout at 50 mA, where the output has fallen 1%
     - at most 400 mV
     - 172.87 mV
     - 66.508 to 172.87 mV
     - ss_cold
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - undershoot: Undershoot for a 1 to 50 mA step in 1 us, ESR 0.1 ohm, no bypass
     - at most 100 mV
     - 55.168 mV
     - 41.824 to 55.168 mV
     - ff_hot vdd=2.5
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - psrr: Supply rejection at 1 kHz, 50 mA, 2.5 V input
     - at least 40 dB
     - 47.436 dB
     - 47.436 to 48.651 dB
     - ss_cold iload=0.05 vdd=2.5
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - quiescent_current: Input current with no load, typical corner
     - at most 90 uA
     - 79.647 uA
     - 77.93 to 79.647 uA
     - tt vdd=3.6
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - output_noise: Output noise from 10 Hz to 100 kHz at 50 mA, reference excluded
     - at most 40 uV
     - 130.77 uV
     - 105.88 to 130.77 uV
     - ff_hot iload=0.05
     - extracted core, schematic bias, pass, divider
     - missed on the schematic (stretch)
   * - vout_typical: Output voltage at 1 mA, typical corner, untrimmed
     - at least 1.782, at most 1.818 V
     - 1.7996 V
     - 1.7996 to 1.7996 V
     - tt
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - vout: Output voltage at 1 mA over corners and input, untrimmed
     - at least 1.764, at most 1.836 V
     - 1.799 V
     - 1.799 to 1.7995 V
     - ff_hot vdd=2.5
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - vout_mismatch: Output voltage at 1 mA under mismatch, untrimmed
     - at least 1.764, at most 1.836 V
     - 1.7837 V
     - 1.7837 to 1.8118 V
     - tt sample 14
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - offset: Error amplifier input offset in closed loop at 1 mA, untrimmed
     - no limit mV
     - -0.296 mV
     - -0.637 to -0.296 mV
     - tt
     - extracted core, schematic bias, pass, divider
     - measured on the schematic (stretch)
   * - offset_mismatch: Error amplifier input offset under mismatch, one sigma
     - no limit mV
     - 4.6884 mV
     - 4.6884 to 4.6884 mV
     - tt, sigma of 30 samples
     - extracted core, schematic bias, pass, divider
     - measured on the schematic (stretch)
   * - startup: Output after a cold start with a 1 us or 1 ms input ramp and 1 mA load
     - at least 1.764, at most 1.836 V
     - 1.7968 V
     - 1.7968 to 1.7998 V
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
     - 0.0042724 mV
     - 0.003973 to 0.0042724 mV
     - ss_cold
     - model
     - met on the schematic
   * - startup_noload (project): Output 3 ms after a cold start with no load
     - at least 1.764, at most 1.836 V
     - 1.8035 V
     - 1.7985 to 1.8035 V
     - tt ramp=1e-06
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - startup_noload_peak (project): Largest output after the loop closes in a cold start with no load
     - at least 1.764, at most 1.836 V
     - 1.8242 V
     - 1.8024 to 1.8242 V
     - ff_hot ramp=0.001
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - low_input_follow (project): Input less output from 1.8 V down to 1.6 V input at 0.1 mA, where the output must follow the input
     - at most 50 mV
     - 21.592 mV
     - 0.92868 to 21.592 mV
     - ss_cold
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - model_error_budget (project): Untrimmed output error from the model's budget, offset and divider mismatch at three sigma with load and line regulation, root sum of squares, inside the 2% window of the output rows
     - at most 36 mV
     - 23.117 mV
     - 22.531 to 23.117 mV
     - ff_hot
     - model
     - met on the schematic
   * - restart_dip_peak (project): Largest output after a 50 us input dip to 0 V at 1 mA, the input back in 1 us
     - at most 1.9 V
     - 1.8059 V
     - 1.801 to 1.8059 V
     - ff_hot
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - restart_dip (project): Output 3 ms after the input returns from a 50 us dip to 0 V, at 1 mA
     - at least 1.764, at most 1.836 V
     - 1.8007 V
     - 1.7995 to 1.8007 V
     - ss_cold
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - restart_reference_first_peak (project): Largest output after a cold start with the reference up 2 ms before the input, at 1 mA
     - at most 1.9 V
     - 1.8056 V
     - 1.7965 to 1.8056 V
     - ff_hot
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - restart_reference_first (project): Output 3 ms after the input ramps with the reference already up, at 1 mA
     - at least 1.764, at most 1.836 V
     - 1.7965 V
     - 1.7965 to 1.7995 V
     - ss_cold
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - dropout_ramp_ripple (project): Ringing of the output at 50 mA, no ESR and no bypass, with the input swept from 2.2 to 1.6 V and back in 12 ms
     - at most 2 mV
     - 0.74926 mV
     - 0.126 to 0.74926 mV
     - ss_cold
     - extracted core, schematic bias, pass, divider
     - met on the schematic
   * - phase_margin_noload (project): Phase margin with no load, ESR 0 to 1 ohm, bypass 0 to 2.2 uF, 2.5 and 3.6 V input
     - at least 45 deg
     - 48.233 deg
     - 48.233 to 57.804 deg
     - tt cbyp=2.2e-06 esr=0 iload=0 vdd=2.5
     - extracted core, schematic bias, pass, divider
     - met on the schematic

.. end table ldo

The corners are tt (27 C, 3.3 V), ss_cold (ss devices, wcs passives, -40 C, 2.5 V) and ff_hot (ff devices, bcs passives, 125 C, 3.6 V). Where a row has an input-voltage grid, the corner's own supply is replaced by each listed value. Mismatch rows use 30 fixed-seed samples at tt.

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

The same bench runs the regulator's load-regulation deck (``benches/dc.sp``) on the same netlist, and model_load_regulation holds the two within 0.5 mV. The project row model_error_budget holds the root sum of squares inside the 36 mV (2%) window of the output rows. The planted fault degeneration_in_rhigh draws and netlists the pair's degeneration in rhigh instead of rppd. In a run at tt outside CI it moved the model's offset sigma from 4.7 to 26 mV and its budget to 118 mV, while the model still agreed with the transistors' load regulation within 0.03 mV. In CI that fault fails model_error_budget.

The model bench's figures, from the CI job named above. The noise bench's .noise result is given beside the model's total.

.. begin table model

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Amplifier DC gain FB to VA at 50 mA (dB)
     - 70.6
     - 72.06
     - 65.9
   * - Amplifier mid-band gain
     - 9.713
     - 9.669
     - 9.698
   * - Shaping zero (Hz)
     - 188
     - 156.6
     - 227.6
   * - Follower gain VA to GATE at 50 mA
     - 0.987
     - 0.9833
     - 0.9882
   * - DC loop gain at 50 mA, ideal current load (dB)
     - 112.3
     - 110.2
     - 107.7
   * - Systematic offset at FB, 1 mA (mV)
     - -0.2143
     - -0.2757
     - -0.5999
   * - Offset sigma at FB, 30 seeds (mV)
     - 4.703
     - 4.588
     - 4.726
   * - Divider ratio sigma, 30 seeds (%)
     - 0.1667
     - 0.1668
     - 0.1666
   * - Load regulation 0.1 to 50 mA, model (mV)
     - 0.1968
     - 0.132
     - 0.5235
   * - Load regulation 0.1 to 50 mA, transistors (mV)
     - 0.2008
     - 0.1362
     - 0.5275
   * - Model less transistors (mV)
     - 0.003992
     - 0.004272
     - 0.003973
   * - Line regulation 2.5 to 3.6 V at 1 mA, model (mV)
     - -0.1049
     - 0.03297
     - -0.002318
   * - Budget: systematic offset at the output (mV)
     - 0.3214
     - 0.4135
     - 0.8999
   * - Budget: offset mismatch, 3 sigma (mV)
     - 21.16
     - 20.65
     - 21.27
   * - Budget: divider mismatch, 3 sigma (mV)
     - 9.003
     - 9.007
     - 8.995
   * - Budget: load regulation (mV)
     - 0.1968
     - 0.132
     - 0.5235
   * - Budget: line regulation (mV)
     - 0.1049
     - 0.03297
     - 0.002318
   * - Output error, worst case (mV)
     - 30.79
     - 30.23
     - 31.69
   * - Output error, root sum of squares (mV)
     - 23
     - 22.53
     - 23.12
   * - Output noise 10 Hz to 100 kHz at 50 mA, model (uV)
     - 115.4
     - 103.8
     - 129.3
   * - Output noise, .noise of the regulator (uV)
     - 117.2
     - 105.9
     - 130.8
   * - Noise of the sinks at the output (uV)
     - 65.82
     - 58.03
     - 73.38
   * - Noise of the tails at the output (uV)
     - 64.81
     - 56.6
     - 76.05
   * - Noise of the mirror at the output (uV)
     - 42.01
     - 39.36
     - 44.85
   * - Noise of the degeneration at the output (uV)
     - 30.56
     - 28.74
     - 32.32
   * - Noise of the input pair at the output (uV)
     - 26.33
     - 24.13
     - 29.47
   * - Noise of the bias reference at the output (uV)
     - 23.72
     - 22.93
     - 24.56
   * - Noise of the core bias at the output (uV)
     - 17.53
     - 17.03
     - 18.35
   * - Noise of the soft start at the output (uV)
     - 17.34
     - 14.56
     - 21.07
   * - Noise of the shaping at the output (uV)
     - 11.28
     - 10.68
     - 11.91
   * - Noise of the divider at the output (uV)
     - 9.535
     - 9.944
     - 8.89
   * - Noise of the buffer at the output (uV)
     - 3.449
     - 3.203
     - 3.796

.. end table model

The model and .noise agree within 2% on the output noise at every corner. The noise stays above the 40 uV stretch goal because of the current noise of the folding sinks and the PMOS tails, 66 and 65 uV of the 115 uV at tt, followed by the mirror (42 uV) and the rppd degeneration (31 uV). The degeneration sets Gm near 5 uS, so every current source on the folding nodes is referred to the input by 1/Gm, which is the same mechanism that sets the offset. The input pair itself gives 26 uV and the divider 10 uV.

Load step
---------

The undershoot row reads the lowest output after a 1 to 50 mA step in 1 us. The output then recovers on the shaping pair's time constant. The load_step bench holds 50 mA for 5 ms, releases it to 1 mA in 1 us, and prints the time until the output stays within 2 mV of its DC value at the new load, and the overshoot above the 1 mA DC value after the release. These figures have no limit. From the CI job named above (ESR 0.1 ohm, no bypass):

.. list-table::
   :header-rows: 1

   * - Corner, input
     - Undershoot (mV)
     - Settling to 2 mV (ms)
     - Release overshoot (mV)
     - Release settling to 2 mV (ms)
   * - tt, 2.5 V
     - 47.0
     - 2.74
     - 44.0
     - 2.68
   * - tt, 3.6 V
     - 46.4
     - 2.73
     - 43.5
     - 2.67
   * - ss_cold, 2.5 V
     - 42.4
     - 3.18
     - 40.1
     - 3.12
   * - ss_cold, 3.6 V
     - 41.8
     - 3.16
     - 39.5
     - 3.11
   * - ff_hot, 2.5 V
     - 55.2
     - 2.39
     - 50.8
     - 2.30
   * - ff_hot, 3.6 V
     - 54.6
     - 2.38
     - 50.2
     - 2.29

Block figures
-------------

From ``make review`` on the cells of commit 96de39b, 2026-12-25, which differ from the current cells in comments only: ``signoff sim`` of the open_loop bench at 0.1 and 50 mA (regulator with the extracted core), and of the buffer bench (buffer schematic alone, driving the pass device) and the bias bench (schematic).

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

Every curve below is drawn by ``make plots`` (``scripts/plot_curves.py``) from the run folders of the CI job named above, commit f2c1275, without simulating again. Each figure names that run.

.. image:: loop_gain.png

Loop gain at the point of least phase margin of each corner, over the locked grid of load, ESR, bypass and input.

.. image:: load_regulation.png

Output against load current at the three corners, with 2.5 and 3.6 V input.

.. image:: load_step.png

The 1 to 50 mA step, the 5 ms hold and the release at 2.5 V input, with 0.1 ohm ESR and no bypass, at the three corners.

.. image:: psrr.png

Supply rejection against frequency at 50 mA and 2.5 V input.

.. image:: noise.png

Output noise density at tt and 50 mA: the noise bench's .noise of the whole regulator, the model's total and its three largest groups.

.. image:: startup.png

Cold start at 1 mA with 1 us and 1 ms input ramps.

.. image:: restart.png

Restart at 1 mA after a 50 us dip of the input to 0 V, and a start with the reference up 2 ms before the input.

.. image:: low_input.png

Output and GATE at 0.1 mA with the input swept down from the corner's supply to 1.6 V.

.. image:: core_layout.png

The drawn core, 444 by 564 um: the 30 shaping units and, below them, the 6 soft-start units; the PMOS row, the channel of net tracks and the NMOS row with its substrate tie strip; the rhigh and rppd meanders at the lower right. Made by ``layout/plot.py`` from build/layout/core.gds of the same commit.

Low input
---------

Below the specified 2.5 V the output stays regulated down to about 1.85 V input at all three corners, and below that it follows the input. At 0.1 mA the input less output from 1.8 V down to 1.6 V is at most 21.6 mV (ss_cold, low_input_follow in the tables above). At 50 mA and ss_cold, between about 1.83 and 1.72 V input, the low-input detector holds the output near 1.68 V through its own loop, which a diode replica of the pass device on GATE damps to 75 deg of margin at 1.8 V input (single stability run, drawn core). The dropout sweep row shows no ringing there. Once FB falls below the soft-started reference, the detector in the amplifier pulls GATE down through the buffer, so the pass device is fully on in dropout. Inside the regulation window the detector carries no current. Nothing below 1.6 V input was run.

Start-up and restart
--------------------

The reference reaches the amplifier through a 0.3 ms soft start (5 MOhm, 60 pF). The start-up hold holds GATE at VIN for about 1 us after every power-up, while the reference current is below half its value, and empties the soft-start capacitor meanwhile. A cold start, a restart after a 50 us dip of the input to 0 V, and a start with the reference up 2 ms before the input therefore all follow the soft start. Their rows are in the tables above.

Known limits
------------

- Output noise is 105.9 to 130.8 uV from 10 Hz to 100 kHz, against a stretch goal of 40 uV. The rppd degeneration that sets the mid-band gain also refers the current noise of the folding sinks, the tails and the mirror to the input (Loop model above).
- The gate pole is 20 to 23 MHz at 50 mA, against 30 MHz in the plan. The locked phase-margin rows are met with it.
- The buffer draws 28 to 29 uA at no load, against 10 uA in the plan, and the divider 40 uA; the quiescent current at tt is in the tables above, within the 90 uA of the specification.
- With no load the phase margin is 48 to 58 deg over the grid, the smallest of any load, because the 40 uA of the divider is all that the pass device carries. At the crossing of ss devices at 125 C with wcs passives it falls to 46 deg (``make crossings``).
- The load step recovers on the shaping time constant of about 1 ms, so the undershoot is a plateau, not a spike. The output is within 2 mV of its final value 2.4 to 3.2 ms after the step (Load step above).
- The start-up hold releases at 0.24 to 0.69 of the full IBN over the corners, not at exactly half.
- The reference output IBN spreads from -31% to +51% over the corners, which keeps the pair-unit gm within -10% to +9%.
