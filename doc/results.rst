Results
=======

Device cells
------------

The figures below come from ``signoff run signoff/vco.toml`` (signoff 1.6c) on commit 56787ca, run on 2026-12-22 on an 8-core machine after ``make all``. The run ended ``SIGNOFF OPEN``: lock, drc, lvs and pex passed, and the spec check failed only on rows listed in signoff/pending, because no bench exists yet. ``make check`` passed on the same build.

Every cell was clean in the kit's KLayout deck and in Magic's full rules, and matched its netlist in LVS with sizes.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices matched
     - Area (um2)
     - Wiring capacitance (fF)
   * - nfet_min
     - 1
     - 2.80
     - 0.548
   * - pfet_min
     - 1
     - 3.62
     - 1.05
   * - nfet_load
     - 4
     - 42.2
     - 7.55
   * - pfet_pair
     - 4
     - 47.4
     - 16.3
   * - nfet_odd
     - 2
     - 4.35
     - 1.15
   * - pfet_odd
     - 3
     - 9.77
     - 3.45
   * - pfet_wide
     - 2
     - 68.6
     - 22.3

The whole run took 3.6 s for DRC, 0.7 s for LVS and 0.7 s for extraction, with the cells spread over the cores. To time each cell alone, a configuration that lists only that cell was written into build/times/ and run three times, with ``--only drc``, ``--only lvs`` and ``--only pex``. The times are those that report.json gives for each check, in seconds.

.. list-table::
   :header-rows: 1

   * - Cell
     - DRC
     - LVS
     - Extraction
   * - nfet_min
     - 3.3
     - 0.5
     - 0.4
   * - pfet_min
     - 3.6
     - 0.4
     - 0.5
   * - nfet_load
     - 3.1
     - 0.4
     - 0.4
   * - pfet_pair
     - 3.6
     - 0.4
     - 0.5
   * - nfet_odd
     - 3.1
     - 0.5
     - 0.4
   * - pfet_odd
     - 4.0
     - 0.4
     - 0.4
   * - pfet_wide
     - 3.8
     - 0.5
     - 0.4

The DRC time varied little with the cell's size, from 3.1 to 4.0 s over cells of 2.8 to 69 um2.

Drawer sweep
------------

The specs in tests/cases/drawer_sweep/ test the drawer outside the VCO's cells. ``make sweep`` draws them into build/sweep/ and runs ``signoff run tests/cases/drawer_sweep.toml --only drc,lvs``, and CI runs it too. The unit tests compare their drawn gates with their specs. With the drawer of commit 56787ca all twelve were clean in both decks and matched in LVS.

.. list-table::
   :header-rows: 1

   * - Device
     - W (um)
     - L (um)
     - Fingers
   * - nFET, pFET
     - 0.425
     - 0.505
     - 2
   * - nFET, pFET
     - 1.235
     - 0.55
     - 3
   * - nFET, pFET
     - 5
     - 20
     - 1
   * - pFET
     - 0.42
     - 0.5
     - 5
   * - nFET
     - 0.42
     - 0.5
     - 6
   * - nFET
     - 0.765
     - 1.005
     - 7
   * - nFET, pFET
     - 25
     - 0.5
     - 2
   * - pFET
     - 0.43
     - 3.335
     - 1

A first pass of the sweep had W = 30 and W = 100 um. Both failed Magic's latch-up rules (LU.2 for the nFET, LU.3 for the pFET), because one tap below the row did not reach the top of the diffusion. The drawer now adds a second tap above the drain bus where the first does not reach, and refuses fingers wider than 25 um.

Ring VCO on the schematic
-------------------------

The ring VCO has no layout yet, so signoff judges each row of the tune and powerdown benches on the schematic, as the item ROW/schematic. The figures below come from ``.ci/run`` in a fresh clone of commit cbee630, with an empty HOME and under ``taskset -c 0,1``, on 2026-12-22. The run ended ``SIGNOFF OPEN``. Lock, drc, lvs, pex and faults passed. The spec check passed every ROW/schematic item, and failed the rows themselves because ring_vco has no layout, and the two mismatch rows because the swing bench does not exist yet. All of these are listed in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot_low
     - ff_cold_high
     - sf_hot_low
     - fs_cold_high
     - Margin at the worst corner
   * - tuning_low (MHz)
     - at most 16
     - 7.46
     - 5.87
     - 9.46
     - 5.93
     - 9.40
     - 6.54 MHz
   * - tuning_high (MHz)
     - at least 24
     - 39.8
     - 27.0
     - 58.3
     - 28.3
     - 55.4
     - 2.98 MHz
   * - swing_low (mV)
     - at least 340
     - 405.6
     - 396.4
     - 379.2
     - 393.4
     - 384.9
     - 39.2 mV
   * - swing_high (mV)
     - at most 460
     - 408.4
     - 409.6
     - 385.5
     - 407.2
     - 390.8
     - 50.4 mV
   * - supply_current (uA)
     - at most 250
     - 160.5
     - 180.4
     - 135.7
     - 180.3
     - 136.4
     - 69.6 uA
   * - startup (us)
     - at most 2
     - 0.654
     - 0.803
     - 0.607
     - 0.761
     - 0.614
     - 1.20 us
   * - powerdown_current (nA)
     - at most 1000
     - 1.08
     - 1.25
     - 1.12
     - 6.30
     - 1.12
     - 994 nA
   * - linearity (%)
     - at most 10
     - 0.237
     - 0.719
     - 0.329
     - 0.789
     - 0.331
     - 9.21%
   * - startup_fast (us), stretch
     - at most 0.5
     - 0.654
     - 0.803
     - 0.607
     - 0.761
     - 0.614
     - missed by 0.30 us

The tune bench's own checks held at every corner in the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot_low
     - ff_cold_high
     - sf_hot_low
     - fs_cold_high
   * - n_band (runs in band)
     - 9
     - 10
     - 9
     - 11
     - 9
   * - f_check_pct (limit 0.5)
     - 0.073
     - 0.179
     - 0.205
     - 0.068
     - 0.210
   * - settle_drift_pct
     - 0.0084
     - 0.00063
     - 0.00023
     - 0.00046
     - 0.00008

The fault check planted ``tests/faults/ibias_left_on.patch``, and the powerdown bench then read about 2 uA, which failed ``spec:powerdown_current/schematic`` as it must.

The swing corner spread is 379 to 410 mV, with its midpoint at 394 mV, so about 40 mV of each limit is left for extraction and mismatch. The tightest rows are tuning_high at ss_hot_low, which extraction will lower as it adds node capacitance, and the stretch start-up time, which the bias start and the replica's two crossings hold above 0.5 us.

Hand analysis
~~~~~~~~~~~~~

``vco/sizing.toml`` is written by ``make sizing`` on the same commit. Its checks held at every corner. The worst point of each check is below.

.. list-table::
   :header-rows: 1

   * - Check
     - Worst point
     - Value
     - Limit
   * - gain
     - sf_hot_low, 24 MHz
     - 3.04
     - 3 or more
   * - a1_low
     - ff_cold_high, 16 MHz
     - A1 output 0.41 V
     - 0.26 V or more
   * - a1_high
     - ss_hot_low, 24 MHz
     - A1 output 1.33 V
     - 2.54 V or less
   * - ceiling
     - ss_hot_low, 24 MHz
     - VBN 2.21 V
     - 2.49 V or less
   * - vc_low
     - ff_cold_high, 16 MHz
     - 1.16 V
     - 0.5 V or more
   * - vc_high
     - ss_hot_low, 24 MHz
     - 2.15 V
     - 2.5 V or less

The stage gain is the check with the least margin. ``tests/test_vco_point.py`` holds the hand analysis to second simulations at tt: the schematic's frequency over the delay relation's within 3% of the recorded factor of 1.69, VBN from the sizing within 3% of the schematic's operating point near 20 MHz, and the stage gain within 5% of an AC run of one stage at the sizing's operating point. The same tests hold the project's crossing count within 0.1% of ngspice's ``.meas`` on one transient of the schematic, and the supply current of that run within 5% of a hand sum of the branch currents (three tails, the replica source and the mirror diode from the operating point, and the bias branches at their design currents).

Run time
~~~~~~~~

The whole ``.ci/run`` above took 4 min 42 s on 2 cores: 293 unit tests in 23 s, the build, the drawer sweep, and the sign-off run, whose spec check took 218 s for the tune and powerdown benches at five corners. The swing, pushing, jitter and model benches are still to come, so this time does not yet test the plan's budget.

Corner crossings
~~~~~~~~~~~~~~~~

The four crossings that CI leaves out were run once on the schematic with ``signoff sim tests/cases/crossings.toml tune --schematic`` and the same for the powerdown bench, on commit ae0120b. The configuration takes the locked rows and five corners and adds the four below. Every binding row was met at all of them, and none of them set a new worst case except swing_high.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, VDD, temperature, R and C
     - f_low, f_high (MHz)
     - Swing (mV)
     - Current (uA)
     - t_settle (us)
     - INL (%)
     - Power-down (nA)
   * - ss_cold_low
     - ss, 2.8 V, -20 C, high
     - 6.99, 42.3
     - 393 to 400
     - 167.8
     - 0.750
     - 0.21
     - 0.81
   * - ff_hot_low
     - ff, 2.8 V, 85 C, low
     - 7.76, 36.7
     - 399 to 413
     - 149.2
     - 0.581
     - 0.48
     - 3.24
   * - ss_hot_low_caplow
     - ss, 2.8 V, 85 C, low
     - 7.64, 34.8
     - 405 to 419
     - 152.8
     - 0.769
     - 0.45
     - 1.25
   * - ff_cold_high_caphigh
     - ff, 3.6 V, -20 C, high
     - 7.25, 45.4
     - 386 to 394
     - 166.7
     - 0.621
     - 0.20
     - 1.12

The widest swing, 419 mV at ss_hot_low_caplow, leaves 41 mV to its limit. The crossings must be run again on the extracted netlist once the layout exists.
