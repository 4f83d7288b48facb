Corner crossings
================

The five sign-off corners pair each process corner with one end of the supply and temperature
ranges. The crossings pair them the other way, where the specification's 1.62 to 1.98 V and
-20 to 85 C allow it, and set the kit's passives against the transistors. Each block's shortest
bench runs once at each crossing, held to copies of the rows those benches carry in the sign-off
configuration. The run is outside CI.

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - supply
     - temperature
     - resistors and capacitors
   * - ff_low_supply
     - ff
     - 1.62 V
     - 85 C
     - low
   * - fs_hot
     - fs
     - 1.62 V
     - 85 C
     - high
   * - sf_cold
     - sf
     - 1.62 V
     - -20 C
     - low
   * - ss_passives_low
     - ss
     - 1.62 V
     - -20 C
     - low
   * - ff_passives_high
     - ff
     - 1.98 V
     - 85 C
     - high

fs and sf keep the passives of their sign-off corners.

Blocks and benches
------------------

.. list-table::
   :header-rows: 1

   * - block
     - bench
     - rows
   * - sampling network
     - ramp_gate, hold
     - ramp_gate_resistance, hold_floor
   * - first stage
     - first_stage, stability
     - quiescent_point, attenuation, nand1_margin, autozero_stability
   * - bias generator
     - startup
     - bias_startup
   * - gain stages
     - decision
     - decision_time
   * - test mux
     - convert at vin 0.80 V (the input passes the mux's signal gate)
     - conversion_window

The configuration is crossings/legramp_crossings.toml and the target is ``make crossings``, which
prints signoff's table from build/signoff/legramp_crossings/spec/table.md and fails when a row
fails.

First run, 2026-12-22
---------------------

The first run was made on the schematic with estimated wire loads, with this command from the project's
root:

.. code-block:: none

   taskset -c 3-7 make crossings

It took about 40 s of wall time on five cores and ended ``SIGNOFF FAIL``, with 8 of 9 rows met.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - ff_low_supply
     - fs_hot
     - sf_cold
     - ss_passives_low
     - ff_passives_high
   * - ramp gate worst on-resistance (kOhm)
     - at most 25
     - 4.02
     - 4.91
     - 7.62
     - 10.67
     - 2.32
   * - ramp level of the worst (V)
     -
     - 1.07
     - 0.96
     - 0.99
     - 0.885
     - 1.30
   * - hold-node floor x (V)
     - at least 0.08
     - 0.115
     - 0.156
     - 0.110
     - 0.166
     - 0.147
   * - hold-node drift over 51 us (mV)
     -
     - 0.11
     - 0.07
     - 0.46
     - 0.47
     - 0.01
   * - V_QP (V)
     - 0.48 to 0.63
     - 0.521
     - 0.576
     - 0.524
     - 0.579
     - 0.564
   * - alpha
     - 0.35 to 0.40
     - 0.381
     - **0.408**
     - 0.360
     - 0.361
     - 0.392
   * - first-stage open-loop gain
     -
     - 1044
     - 880
     - 4436
     - 5168
     - 594
   * - NAND1 margin M (mV)
     - 30 to 100
     - 76.0
     - 75.6
     - 59.2
     - 58.1
     - 81.2
   * - auto-zero phase margin (deg)
     - at least 45
     - 85.5
     - 80.8
     - 87.9
     - 78.3
     - 87.7
   * - bias start-up, worse ramp (us)
     - at most 5
     - 0.06
     - 0.04
     - 4.14
     - 2.50
     - 0.02
   * - first stage within 1 mV, 1 us ramp (us)
     -
     - 0.12
     - 0.10
     - 0.10
     - 0.10
     - 0.11
   * - first stage within 1 mV, 100 us ramp (us)
     -
     - 9.56
     - 9.56
     - 9.66
     - 9.66
     - 9.50
   * - decision time at 2 mV (ns)
     - at most 100
     - 11.6
     - 7.6
     - 71.2
     - 58.6
     - 32.2
   * - code at vin 0.80 V (ideal 129)
     -
     - 129
     - 129
     - 129
     - 129
     - 129
   * - code error (LSB)
     - at most 1
     - 0
     - 0
     - 0
     - 0
     - 0
   * - supply power over one window (uW)
     -
     - 41.4
     - 39.5
     - 20.4
     - 19.4
     - 85.9

Every block works at every crossing. One row misses:

- alpha reads 0.408 at fs_hot, above the 0.35 to 0.40 of the attenuation row. The sign-off fs
  corner has the same passives at -20 C and reads 0.394, so the first stage's input capacitance is
  smaller hot. The high MIM corner raises Cs and Ca alike but not the stage's gate capacitance, so
  it raises alpha too (ff reads 0.372 with low passives and 0.392 with high). alpha spans 0.360 to
  0.408 over the crossings, nearly the whole 0.35 to 0.40 window. The sampling network and the
  first stage set it, and neither was changed by this run, so the miss stood open in
  signoff/pending until the runs below.

Other figures to note:

- The first-stage gain is 880 at fs_hot and 594 at ff_passives_high, under the plan's budget of
  1000, which no row holds.
- The bias start-up at sf_cold (4.14 us) is the closest to its 5 us limit, from the 100 us ramp.
- The first stage follows the supply during a slow ramp, so it comes within 1 mV of its final
  point only as the 100 us ramp ends, 9.5 to 9.7 us after the 90 % point. After the 1 us ramp it
  is there within 0.12 us.
- Power at 1.98 V and 85 C is 85.9 uW. The power row holds the typical corner only.
- The hold-node floor is lowest at the sign-off corner sf 1.62 V 85 C, not at a crossing (0.076 V
  there, below the hold_floor row).

Second run, 2026-12-22
----------------------

With Cs grown to fourteen units and Ca to twenty (see the design notes), the same command on the
schematic met all nine rows: alpha 0.364 to 0.387 at 1 kHz, the hold-node floor at least 0.134 V
(sf_cold), V_QP at least 0.521 V, the ramp gate at most 10.67 kOhm, and the decision at most
47.6 ns (sf_cold). Its table was read from the terminal and not kept beyond these figures.

Run of 2026-12-23, drawn core extracted
---------------------------------------

The configuration gives legramp_sample and legramp_stage1 their layout keys, so every bench
simulates the drawn core extracted (build/layout, written by ``make layout``), with the bias
generator, gain stages and test mux on their schematic. The first_stage bench now reads alpha as x
over bp at 100 MHz (see "Attenuation read through the Miller capacitance" in the design notes).
The command, from the project's root:

.. code-block:: none

   make crossings

It ended ``SIGNOFF PASS``, with all nine rows met. The figures below are read from each bench's
run.log under build/signoff/legramp_crossings/spec/.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - ff_low_supply
     - fs_hot
     - sf_cold
     - ss_passives_low
     - ff_passives_high
   * - ramp gate worst on-resistance (kOhm)
     - at most 25
     - 4.02
     - 4.91
     - 7.62
     - 10.67
     - 2.32
   * - ramp level of the worst (V)
     -
     - 1.07
     - 0.96
     - 0.99
     - 0.885
     - 1.30
   * - hold-node floor x (V)
     - at least 0.08
     - 0.140
     - 0.190
     - 0.139
     - 0.196
     - 0.178
   * - hold-node drift over 51 us (mV)
     -
     - -0.004
     - -0.003
     - 0.195
     - 0.201
     - -0.033
   * - V_QP (V)
     - 0.48 to 0.63
     - 0.522
     - 0.579
     - 0.525
     - 0.581
     - 0.565
   * - alpha, x over bp at 100 MHz
     - 0.35 to 0.40
     - 0.385
     - 0.392
     - 0.387
     - 0.387
     - 0.389
   * - first-stage open-loop gain at 1 kHz
     -
     - 1006
     - 808
     - 4438
     - 5127
     - 582
   * - NAND1 margin M (mV)
     - 30 to 100
     - 77.5
     - 78.2
     - 60.6
     - 60.6
     - 82.8
   * - auto-zero phase margin (deg)
     - at least 45
     - 89.3
     - 87.2
     - 91.5
     - 85.9
     - 89.5
   * - bias start-up, worse ramp (us)
     - at most 5
     - 0.08
     - 0
     - 4.14
     - 2.50
     - 0.04
   * - first stage within 1 mV, 1 us ramp (us)
     -
     - 0.11
     - 0.11
     - 0.12
     - 0.20
     - 0.08
   * - first stage within 1 mV, 100 us ramp (us)
     -
     - 9.56
     - 9.56
     - 9.66
     - 9.66
     - 9.50
   * - decision time at 2 mV (ns)
     - at most 100
     - 14.8
     - 14.8
     - 39.5
     - 43.9
     - 24.5
   * - code at vin 0.80 V (ideal 129)
     -
     - 129
     - 129
     - 129
     - 129
     - 129
   * - code error (LSB)
     - at most 1
     - 0
     - 0
     - 0
     - 0
     - 0
   * - supply power over one window (uW)
     -
     - 41.5
     - 39.5
     - 20.5
     - 19.5
     - 86.3

Every block works at every crossing and every row is met on the extracted core. Figures to note:

- alpha spans 0.385 to 0.392 over the crossings, inside 0.35 to 0.40 with 0.008 to spare at fs_hot.
- The first-stage gain is 808 at fs_hot and 582 at ff_passives_high, under the plan's budget of
  1000, which no row holds.
- The bias start-up at sf_cold (4.14 us) is the closest to its 5 us limit, from the 100 us ramp.
- The first stage follows the supply during a slow ramp, so it comes within 1 mV of its final
  point only as the 100 us ramp ends, 9.5 to 9.7 us after the 90 % point. After the 1 us ramp it
  is there within 0.20 us.
- Power at 1.98 V and 85 C is 86.3 uW. The power row holds the typical corner only.
- The hold-node floor is lowest at the sign-off corner sf 1.62 V 85 C (0.103 V in the sign-off run
  of the same day), not at a crossing.

Run with the settle interval and the pairing lead
-------------------------------------------------

``make crossings`` was run again on 2026-12-23 after the controller gained its settle interval and
its pairing lead and the first stage its xfb shield. It ended SIGNOFF PASS with all nine rows met.
The worst figures at the crossings were:

.. list-table::
   :header-rows: 1

   * - row
     - worst
     - where
   * - ramp gate on-resistance
     - 10.67 kOhm
     - ss_passives_low
   * - hold-node floor
     - 0.139 V
     - sf_cold
   * - quiescent point
     - 0.522 to 0.581 V
     - ff_low_supply
   * - attenuation
     - 0.392
     - fs_hot
   * - NAND1 margin
     - 82.8 mV
     - ff_passives_high
   * - auto-zero phase margin
     - 86.2 deg
     - ss_passives_low
   * - bias start-up
     - 4.14 us
     - sf_cold
   * - decision time at 2 mV
     - 43.6 ns
     - ss_passives_low
   * - window conversion
     - 1 LSB
     - ff_low_supply, vin 0.80 V

Run of 2026-12-23 on the drawn strip extracted
----------------------------------------------

The configuration now gives all six leaves of the strip their layout keys, as the sign-off
configuration does, so every bench simulates the test mux, phase inverters, sampling network,
first stage, bias generator and gain stage extracted from build/layout, joined by the core's and
the strip's schematic. signoff marks the rows of benches that include those two levels "met on the
schematic" for that reason. The command, from the project's root, on two cores:

.. code-block:: none

   taskset -c 6-7 make crossings

It ended ``SIGNOFF PASS`` with all nine rows met, in 82 s of wall time (79 s for the benches). The
figures are read from each bench's run.log under build/signoff/legramp_crossings/spec/.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - ff_low_supply
     - fs_hot
     - sf_cold
     - ss_passives_low
     - ff_passives_high
   * - ramp gate worst on-resistance (kOhm)
     - at most 25
     - 4.02
     - 4.91
     - 7.62
     - 10.67
     - 2.32
   * - ramp level of the worst (V)
     -
     - 1.07
     - 0.96
     - 0.99
     - 0.885
     - 1.30
   * - hold-node floor x (V)
     - at least 0.08
     - 0.139
     - 0.189
     - 0.138
     - 0.195
     - 0.177
   * - hold-node drift over 51 us (mV)
     -
     - 0.000
     - -0.001
     - 0.196
     - 0.199
     - -0.029
   * - V_QP (V)
     - 0.48 to 0.63
     - 0.522
     - 0.579
     - 0.525
     - 0.581
     - 0.565
   * - first-stage current in auto-zero (uA)
     -
     - 22.3
     - 21.0
     - 9.34
     - 8.74
     - 40.1
   * - alpha, x over bp at 100 MHz
     - 0.35 to 0.40
     - 0.386
     - 0.393
     - 0.388
     - 0.388
     - 0.390
   * - first-stage open-loop gain at 1 kHz
     -
     - 1006
     - 808
     - 4438
     - 5127
     - 582
   * - NAND1 margin M (mV)
     - 30 to 100
     - 77.5
     - 78.2
     - 60.6
     - 60.6
     - 82.8
   * - auto-zero phase margin (deg)
     - at least 45
     - 89.3
     - 87.3
     - 91.5
     - 85.9
     - 89.6
   * - bias start-up, worse ramp (us)
     - at most 5
     - 0.04
     - 0
     - 4.14
     - 2.48
     - 0
   * - decision time at 2 mV (ns)
     - at most 100
     - 36.5
     - 43.4
     - 69.2
     - 91.0
     - 60.9
   * - code at vin 0.80 V (ideal 129)
     -
     - 128
     - 128
     - 129
     - 129
     - 128
   * - code error (LSB)
     - at most 1
     - 1
     - 1
     - 0
     - 0
     - 1
   * - supply power over one window (uW)
     -
     - 41.3
     - 39.3
     - 20.4
     - 19.4
     - 85.9

No block failed, so nothing was mended and no crossing is left open. Figures to note:

- The decision at 2 mV took 91.0 ns at ss_passives_low against the 100 ns limit. It grew 1.7 to
  2.9 times at every crossing against the run with only the core drawn. The design notes
  record the same growth at the sign-off corners ("Decision time on the drawn strip").
- vin 0.80 V lies exactly on the transition into code 129, and the three fast crossings read it
  as 128, one LSB low and within the row. Both codes are right for an input on a transition.
- The bias start-up at sf_cold (4.14 us) is still the closest to its limit, from the 100 us ramp.
- alpha spans 0.386 to 0.393, with 0.007 to spare at fs_hot.

Run of 2026-12-23 after the bp repairs
--------------------------------------

``make crossings`` was run again once az had its own line and both transmission gates were redrawn
around bp, with every leaf extracted. It ended ``SIGNOFF PASS`` with all nine rows met, in 58 s of
wall time. The rows' other figures (ramp gate, hold-node floor, V_QP, M and start-up) are unchanged
to the digits printed above, the phase margin moved by 0.1 degree at most, and the three fast
crossings still read vin 0.80 V as 128. The figures not judged by a row (current, gain, power,
drift) were not read again.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - ff_low_supply
     - fs_hot
     - sf_cold
     - ss_passives_low
     - ff_passives_high
   * - decision time at 2 mV (ns)
     - at most 100
     - 22.9
     - 22.6
     - 53.9
     - 60.4
     - 45.5

At ss_passives_low the decision takes 60.4 ns, 0.4 ns over the plan's 60 ns that the project's
decision_time_budget row holds at the five sign-off corners, all at vin 0.80 V. The crossing has
the slow corner's transistors with low resistors and capacitors, and no row applies the budget
there.
