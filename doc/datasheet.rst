LDO datasheet
=============

The regulator delivers 1.8 V at up to 50 mA from a 2.5 to 3.6 V input, over -40 to 125 C, into 4.7 uF with 0 to 1 ohm ESR and up to 2.2 uF of bypass. Every figure below comes from ngspice on transistors. The core (amplifier and buffer) is simulated from the netlist that Magic extracts from its drawn layout, with wiring capacitance and no wire resistance. The bias reference, the pass device and the divider stay schematic, with estimated wire loads on GATE and FB. signoff labels such a mixed figure "on the schematic", because part of the netlist is schematic. No figure is from the Python model yet, because it does not exist.

Sign-off figures
----------------

The tables are written by ``scripts/datasheet_table.py`` from the reports of the CI job (``signoff run signoff/core.toml`` and ``signoff run signoff/ldo.toml``) on a clean clone of the commit named below. Rows marked (project) are the project's own; stretch rows gate nothing.

The drawn core alone, extracted, with its own gain bench:

.. begin table core
.. end table core

The regulator, with the extracted core:

.. begin table ldo
.. end table ldo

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
