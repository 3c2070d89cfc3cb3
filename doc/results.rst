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
