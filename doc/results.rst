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

Matched arrays
--------------

The figures below come from ``.ci/run`` in a fresh clone of commit 15cd37d, with an empty HOME and under ``taskset -c 0,1``, on 2026-12-23. The sign-off run ended ``SIGNOFF OPEN`` with lock, drc, lvs, pex and faults passed. Each array cell was clean in the kit's KLayout deck and in Magic's full rules and matched its netlist in LVS with sizes. input_pair's count includes its four end dummies, which sit on TAIL with their gates on VDD and are listed in its netlist. The shorted dummies of the other two cells were dropped by LVS.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices matched
     - Area (um2)
     - Wiring capacitance (fF)
     - Centroid offset (nm)
     - Neighbours
   * - input_pair
     - 28
     - 398
     - 121
     - 0.00 (M1 and M2 at (5605, -11410) nm)
     - 24 active fingers in 2 rows at a 780 nm pitch, none missing
   * - stage_loads
     - 28
     - 582
     - 85.6
     - 0.00 (all seven at (22385, -4010) nm)
     - 28 active fingers in 2 rows at 2780 nm, none missing
   * - tail_mirror
     - 110
     - 3291
     - 899
     - 0.00 (all five at (85745, -6720) nm)
     - 110 active fingers in 3 rows at 4280 nm, none missing

The centroid and neighbour figures are those that ``make check`` printed from the GDS in the same run. Each cell was also timed alone, in the same clone, with a configuration in build/times/ that lists only that cell, three times for each check. The table gives the middle of the three times that report.json gave, in seconds.

.. list-table::
   :header-rows: 1

   * - Cell
     - DRC
     - LVS
     - Extraction
   * - input_pair
     - 3.9
     - 0.5
     - 0.5
   * - stage_loads
     - 3.4
     - 0.5
     - 0.4
   * - tail_mirror
     - 3.9
     - 0.8
     - 0.8

The checks' figures were held to hand values in tests/test_matching.py. On tests/cases/arrays/interdigitated.toml the reported centroids of both devices are (4045, -210) nm, which is the mean of the finger centres 535 + 780 n nm for A's fingers 1, 2, 7 and 8 and B's 3 to 6, at the row's middle height, and the neighbour check's pitch is L + 0.28 um = 780 nm. Moving one of two fingers by 10 nm gives an offset of 5.00 nm, as it must.

MiM arrays
----------

The figures below come from ``.ci/run`` in a fresh clone of commit a421961, with an empty HOME and under ``taskset -c 0,1``, on 2026-12-23. The run took 6 min 1 s and ended ``SIGNOFF OPEN`` with lock, drc, lvs, pex and faults passed. Both MiM cells were clean in the kit's KLayout deck and in Magic's full rules and matched their netlists in LVS with sizes. The dummy units, with both plates on VSS, were dropped by LVS.

.. list-table::
   :header-rows: 1

   * - Cell
     - Units (active of all)
     - Devices matched
     - Area (um2)
     - Capacitance of each capacitor (fF)
     - Wiring capacitance (fF)
     - Centroid offset (nm)
   * - mim_demo
     - 4 of 18
     - 4
     - 660
     - 100 (TA, TB)
     - 26.0
     - 0.00 (TA and TB at (16650, 8115) nm)
   * - cd_array
     - 106 of 165
     - 106
     - 5770
     - 900 (n1p, n1n, n2p, n2n), 850 (OUTP, OUTN)
     - 256
     - 0.00 (all six at (42255, 30875) nm)

The capacitances are those of the kit's model at the nominal corner, 2 fF/um2 over (W + 0.15 um) (L + 0.15 um), which is exactly 50 fF for the 4.85 um unit. tests/test_mim.py computes each capacitor's value by hand from the capm rectangles that the centroid check's extraction finds in the GDS, and measures it with a 1 MHz AC run of the cell's netlist in ngspice at the tt corner. On this commit both gave the values above to within 0.001 fF, where the test allows 2%. The centroid figures are those that ``make check`` printed in the same run.

In cd_array's extracted netlist the wiring adds 35.6 fF to n1p, 36.1 fF to n1n, 33.6 fF to n2p, 30.9 fF to n2n and 30.1 and 30.0 fF to OUTP and OUTN, 3 to 4% of each node's Cd. Of this, 8.0 fF couples n1p to n1n and 6.7 fF couples n1n to n2p, mostly between the nested bars above the array. The extracted VCO will carry these, and its rows will be judged on the extracted netlist.

Each MiM cell was also timed alone in the same clone, under the same ``taskset``, with a configuration in build/times/ that lists only that cell, three times for each check. The table gives the middle of the three times that report.json gave, in seconds.

.. list-table::
   :header-rows: 1

   * - Cell
     - DRC
     - LVS
     - Extraction
   * - mim_demo
     - 3.5
     - 0.6
     - 0.5
   * - cd_array
     - 3.5
     - 0.7
     - 0.5

The 165 units of cd_array took no longer than the demonstration's 18. In the whole sign-off run, where the twelve cells share two cores with the benches, drc, lvs and pex each took about 100 s.

``make sweep`` also draws the specs in tests/cases/mim_sweep/ and runs ``signoff run tests/cases/mim_sweep.toml --only drc,lvs`` and the MiM centroid check on them. In the same run all four were clean in both decks, matched in LVS and passed the centroid check: the drawer's smallest unit (1.25 by 1 um), a unit of 3 by 2 um, which LVS compares with W and L the right way round, the largest unit (30 by 30 um), and a pattern whose columns interleave, so that A is joined from the top and B from the bottom.

In ``.ci/run`` of commit 0334b0f, in a fresh clone beside ../shared with an empty HOME and under ``taskset -c 0,1`` (10 min 5 s, ``SIGNOFF OPEN`` with lock, drc, lvs, pex and faults passed, 603 unit tests passed), ``make mim-checks`` found both MiM cells as their records give them, with no difference from the spec, and every active unit with a unit on each side at a pitch of 5.69 um along both axes. ``make sweep`` ran both checks on the four sweep cells, which passed at pitches from 2.09 by 1.84 um to 30.84 by 30.84 um. In the unit tests of the same run, each of the four planted faults in tests/cases/mim/ failed the MiM checks with the lines that its case names (the unit drawn into TB fails the centroid check alone, since every unit keeps its four neighbours), and mim_demo as drawn passed both.

Guard rings
-----------

The figures below come from ``.ci/run`` in a fresh clone of commit a95fcb4 beside ../shared, with an empty HOME and under ``taskset -c 0,1``, on 2026-12-23. The run took 6 min 1 s and ended ``SIGNOFF OPEN`` with lock, drc, lvs, pex and faults passed, and 462 unit tests passed. The five ringed cells were clean in the kit's KLayout deck and in Magic's full rules, matched their netlists in LVS with sizes and were extracted. ``make rings`` found one closed ring with one hole in each, of the right kind, around every diffusion of the cell.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ring
     - Hole (um)
     - Area with tap strips, with the ring (um2)
     - Wiring capacitance with tap strips, with the ring (fF)
   * - nfet_load
     - p-tap on VSS
     - (-0.37, -0.585) to (11.78, 2.665)
     - 42.2, 55.0
     - 7.55, 8.70
   * - pfet_pair
     - n-tap on VDD
     - (-0.37, -0.495) to (3.78, 10.665)
     - 47.4, 66.8
     - 16.3, 21.9
   * - input_pair
     - n-tap on VDD
     - (-0.37, -24.64) to (13.695, 1.82)
     - 398, 424
     - 121, 137
   * - stage_loads
     - p-tap on VSS
     - (-0.37, -9.44) to (48.455, 1.42)
     - 582, 588
     - 85.6, 85.9
   * - tail_mirror
     - n-tap on VDD
     - (-0.37, -16.055) to (174.375, 1.42)
     - 3291, 3294
     - 899, 908

The figures with tap strips are those of the sign-off run of commit c41b40b in a fresh clone on the same day. The arrays grew little, because their ring takes the place of the two tap strips and its right side is the bulk's strap. The device cells grew more, because a ring adds a tap on every side of a small cell.

The added wiring capacitance lies almost all on the ring's own net (VDD in input_pair rose from 63.0 to 80.9 fF). The stage nodes moved by less than 0.2 fF: input_pair's OUTP and OUTN from 23.47 and 21.51 to 23.55 and 21.61 fF, and every output of stage_loads by 0.01 fF. These are sums of the capacitors on each net in the two runs' extracted netlists, so the node capacitance that the sizing counts does not change with the rings.

In the same run ``make sweep`` drew the six specs of tests/cases/ring_sweep/ and all were clean in both decks, matched in LVS and passed the ring check: the smallest nFET (hole 1.81 by 1.61 um), three pFET fingers ending on a drain strip, the widest pFET finger (25 um), whose ring alone keeps it within the latch-up reach, a 20/0.5 pFET with its n-well and ring on VBN, and two-row nFET and pFET arrays, the latter on VBN. signoff's fault check planted tests/faults/pair_ring_cut.patch in a copy, and ``make rings`` there reported input_pair's ring open.

Router
------

The figures below come from ``.ci/run`` in a fresh clone of commit 708c853 beside ../shared, with an empty HOME and under ``taskset -c 0,1``, on 2026-12-23. The run took 6 min 29 s and ended ``SIGNOFF OPEN`` with lock, drc, lvs, pex and faults passed, and 516 unit tests passed. stage_demo and load_pair were clean in the kit's KLayout deck and in Magic's full rules, matched their netlists in LVS with sizes and were extracted. ``make routes`` printed for stage_demo:

.. code-block:: text

   pass routes build/gds/stage_demo.gds: 1 pair equal within one grid step (0.460 um) with equal cuts
       pair OUTP, OUTN: OUTP 6.900 um (met1 3.220, met2 3.680), 2 cuts (2 via, 0 mcon); OUTN 6.900 um (met1 3.220, met2 3.680), 2 cuts (2 via, 0 mcon)

Each output drops 8 grid steps on met2 in all and jogs 7 steps on met1, which is 15 steps of 0.46 um, the count in the router's record. The unit tests hold the check's lengths to the router's step counts on stage_demo, and to hand counts of grid segments on two planted cases, one of them with its turn on li1.

The areas and wiring capacitances are the figures of the same run. The times come from the working checkout of the same commit, each cell alone in a configuration in build/times/ and each check run three times under ``taskset -c 4,5`` while the CI run held cores 0 and 1. The table gives the middle of the three times that report.json gave, in seconds.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Wiring capacitance (fF)
     - DRC (s)
     - LVS (s)
     - Extraction (s)
   * - input_pair
     - 459
     - 152.9
     - 4.9
     - 0.7
     - 0.6
   * - load_pair
     - 204
     - 21.1
     - 5.1
     - 0.7
     - 0.6
   * - stage_demo
     - 871
     - 175.1
     - 5.2
     - 0.9
     - 0.7

The arrays' met2 pins and full-height straps made them larger: input_pair from 424 to 459 um2, stage_loads from 588 to 688 um2 and tail_mirror from 3294 to 3632 um2, against the guard-ring run above. They also load the stage nodes. In the extracted netlists of the working checkout of commit 708c853 (``signoff extract``, summed capacitors on each net), input_pair's OUTP and OUTN rose from 23.55 and 21.61 fF to 29.85 and 26.48 fF, and stage_loads' six outputs lie between 11.45 and 16.39 fF. In stage_demo OUTP carries 38.56 fF and OUTN 33.18 fF, of which 0.94 and 0.97 fF are the routes, the rest being input_pair's and load_pair's own. The sizing must count the pins' share with the cells' other wiring.

The router was timed by ``make route-benchmark`` (bench/route_benchmark.py), which routes each case in a process of its own. The made-up field is 100 by 100 tracks (46 um square) with 22 nets of two or three pins, two mirrored pairs and eight blocks of met1 and met2, drawn from a fixed seed. It was run three times in the working checkout of commit 708c853 under ``taskset -c 4,5``. The table gives the middle of the three times. The peak memory is the process's largest resident size, of which 75.1 MiB is the interpreter with klayout and wurlay loaded.

.. list-table::
   :header-rows: 1

   * - Case
     - Nets
     - Grid steps routed
     - Time (s)
     - Peak memory (MiB)
   * - stage_demo
     - 2
     - 30
     - 0.04
     - 83.3
   * - field
     - 26
     - 1815
     - 0.57
     - 83.8

In the CI run ``make sweep`` routed the field again, signoff's KLayout and Magic DRC found it clean in 4 s, and the routes check passed its two pairs, 28.52 and 18.40 um long with four vias each. The field's cell of pins has no device, so LVS cannot match it. tests/test_router.py routes it instead and extracts it with klayout, and every net's pins were on one net and no two nets were joined. signoff's fault check planted tests/faults/unequal_pair_routes.patch in a copy, and ``make routes`` there measured OUTN at 7.820 um with 4 cuts against OUTP's 6.900 um with 2 cuts and reported the pair unequal.

Ring VCO on the schematic
-------------------------

The ring VCO has no layout yet, so signoff judges each row of the tune and powerdown benches on the schematic, as the item ROW/schematic. The schematic has since been given junction areas, the benches wiring stand-ins and the Cd arrays new counts, and the section Node capacitance gives the figures of that schematic. The figures below come from ``.ci/run`` in a fresh clone of commit 60395fb beside ../shared, with an empty HOME and under ``taskset -c 0,1``, on 2026-12-23. Every bench that runs the ring now loads OUTP and OUTN with 50 fF each. The unit tests passed in the same run. The sign-off run ended ``SIGNOFF OPEN``. Lock, drc, lvs, pex and faults passed. The spec check passed every ROW/schematic item, and failed the rows themselves because ring_vco has no layout, and the two mismatch rows because the swing bench does not exist yet. All of these are listed in signoff/pending.

Commit 6903ba8 resized the devices that the matched arrays could not draw. The stage loads and the replica load M5 are four fingers of 0.6/2.5 in place of one of 2.4/2.5, and the tail mirror is drawn in 1/4 fingers at twice the former counts (MP0 12, M12 24, MI1 26), which keeps its ratios and its gate area. The mirror's cascodes follow their sources' finger counts at 4/1, so they are twice as wide as before. The offset sink grew from 10 to 12 fingers (5 to 6 uA). With the new loads and 10 offset fingers the ring ran at 5.76 MHz at VC = 0.5 V at ss_hot_low, and the coarse run held only four whole cycles in its 1 us window where five are needed, so the tune bench failed there. Wider load fingers raised that frequency too little (5.83, 5.91 and 6.06 MHz at 0.65, 0.7 and 0.8 um), while 12 offset fingers gave 7.28 MHz. These four figures come from single 2.4 us transients of the schematic at ss_hot_low on the same day, without the output load.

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
     - 9.07
     - 7.18
     - 11.57
     - 7.29
     - 11.36
     - 4.43 MHz
   * - tuning_high (MHz)
     - at least 24
     - 40.6
     - 27.9
     - 59.1
     - 29.2
     - 56.0
     - 3.88 MHz
   * - swing_low (mV)
     - at least 340
     - 401.8
     - 391.7
     - 379.0
     - 387.7
     - 390.1
     - 39.0 mV
   * - swing_high (mV)
     - at most 460
     - 408.3
     - 406.7
     - 383.9
     - 401.7
     - 392.8
     - 51.7 mV
   * - supply_current (uA)
     - at most 250
     - 167.3
     - 182.5
     - 138.9
     - 182.4
     - 139.8
     - 67.5 uA
   * - startup (us)
     - at most 2
     - 0.666
     - 0.677
     - 0.627
     - 0.767
     - 0.612
     - 1.23 us
   * - powerdown_current (nA)
     - at most 1000
     - 1.43
     - 1.55
     - 1.50
     - 6.60
     - 1.50
     - 993 nA
   * - linearity (%)
     - at most 10
     - 0.243
     - 0.684
     - 0.609
     - 0.649
     - 0.660
     - 9.32%
   * - startup_fast (us), stretch
     - at most 0.5
     - 0.666
     - 0.677
     - 0.627
     - 0.767
     - 0.612
     - missed by 0.27 us

The tune bench's own checks held at every corner in the same run, and its post script left out no figure at any corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot_low
     - ff_cold_high
     - sf_hot_low
     - fs_cold_high
   * - n_band (runs in band)
     - 10
     - 10
     - 9
     - 11
     - 9
   * - f_check_pct (limit 0.5)
     - 0.211
     - 0.039
     - 0.159
     - 0.095
     - 0.381
   * - settle_drift_pct
     - 0.0126
     - 0.0033
     - 0.00016
     - 0.00027
     - 0.0121

The fault check planted ``tests/faults/ibias_left_on.patch``, and the powerdown bench then read 2001 to 2007 nA, which failed ``spec:powerdown_current/schematic`` as it must. It planted the two spec faults of the plan on the schematic, with ``make schematic`` as their build, and reported both caught. With ``tests/faults/vtoi_open.patch`` the ring ran at its offset current alone, 7.18 to 11.57 MHz at every VC, and tuning_high failed at every corner. With ``tests/faults/replica_double_w.patch`` the swing grew past a volt and the ring slowed. At tt, ss_hot_low and sf_hot_low no run lay in the band, so the post script left out swing_max_mv there, and at ff_cold_high and fs_cold_high it printed 1425 and 1648 mV, so swing_high failed at every corner. Every post script of these fault runs exited 0, so their figures reached the judge, which those of a run whose post script fails do not.

The output load
~~~~~~~~~~~~~~~

Against the unloaded run of commit 6903ba8 (``signoff run`` in a fresh clone, 2026-12-23), whose figures this section gave to three or four digits, the 50 fF load lowered the highest frequency by 1.2 to 1.9% and the lowest by 1.4 to 2.1%, and the swing by 5.7 to 8.5 mV, at every corner. ff_cold_high's swing_min fell from 387.3 to 379.0 mV, and tuning_high at ss_hot_low from 28.3 to 27.9 MHz. Every binding row still holds.

With the load, the swing spread over the corners is 379.0 to 408.3 mV, and its midpoint, 393.7 mV, lies 6.3 mV below 400 mV. The replica sink's step is one finger of the NB line, 0.5 uA. A run of ``signoff sim signoff/vco.toml tune --schematic`` on the same day, in the working checkout with the sink at seven fingers (3.5 uA) and nothing else changed, gave a spread of 395.4 to 422.6 mV, whose midpoint of 409.0 mV lies 9.0 mV above 400 mV, and it lowered tuning_high at ss_hot_low to 27.6 MHz and raised the supply current there to 189.0 uA. One MI1 finger more or less moves I1 by about 1 uA, twice the sink's step. The finger ratio (26 to 24) and the six-finger sink therefore stay, the setting nearer to 400 mV, with 39.0 mV to swing_low and 51.7 mV to swing_high.

The largest disagreement between the crossing count and ``.meas``, 0.38% at fs_cold_high, is on the coarse run at 35 MHz, outside the band, where ``.meas`` spans only five periods. The tightest rows are the two tuning rows, tuning_high at ss_hot_low with 3.88 MHz to its limit and tuning_low at ff_cold_high with 4.43 MHz. Extraction will lower both frequencies as it adds node capacitance, which helps the second and costs the first. The stretch start-up time stays above 0.5 us because the bias start and the replica's two crossings come before the park is released.

Hand analysis
~~~~~~~~~~~~~

The delay factor was taken again on the loaded bench, from its 20 MHz point at tt. In the run above that point (band_4) lies at VC = 1.4246 V and 20.008 MHz, and an operating point of the same netlist at that VC with EN held high (ngspice, 2026-12-23) gives a tail current of 26.17 uA. With 18 units of 50 fF on a node this makes 20.008 MHz x 6 x 900 fF x 0.4 V / 26.17 uA = 1.65, where the unloaded bench gave 1.68. At the 25.5 uA tail target it asks for 877 fF a node, which still rounds to 18 units, so the Cd arrays do not change.

``vco/sizing.toml`` of commit 60395fb is the output of ``make sizing`` with the factor of 1.65, as the byte-for-byte test in the same clone confirmed. Its checks held at every corner. The worst point of each check is below. Each tail current in the sizing is 1.8% above its former value for the same frequency, which raised VBN at ss_hot_low and 24 MHz from 2.31 to 2.33 V.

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
     - A1 output 0.40 V
     - 0.26 V or more
   * - a1_high
     - ss_hot_low, 24 MHz
     - A1 output 1.46 V
     - 2.54 V or less
   * - ceiling
     - ss_hot_low, 24 MHz
     - VBN 2.33 V
     - 2.49 V or less
   * - vc_low
     - ff_cold_high, 16 MHz
     - 1.11 V
     - 0.5 V or more
   * - vc_high
     - ss_hot_low, 24 MHz
     - 2.08 V
     - 2.5 V or less

The stage gain is the check with the least margin. Four fingers of 0.6 um carry less current than one of 2.4 um at the same gate voltage, so VBN at ss_hot_low and 24 MHz rose from 2.21 V with the former loads to 2.31 V, and with the delay factor of the loaded bench to 2.33 V, 0.16 V under its ceiling.

``tests/test_vco_point.py`` holds the hand analysis to second simulations at tt, on a transient of the schematic at VC = 1.42 V that carries the output load: the schematic's frequency over the delay relation's within 3% of the recorded factor of 1.65, VBN from the sizing within 3% of the schematic's operating point near 20 MHz, and the stage gain within 5% of an AC run of one stage at the sizing's operating point. The same tests hold the project's crossing count within 0.1% of ngspice's ``.meas`` on that transient, and the supply current of that run within 5% of a hand sum of the branch currents (three tails, the replica source and the mirror diode from the operating point, and the bias branches at their design currents).

Run time
~~~~~~~~

The whole ``.ci/run`` of commit 60395fb took 11 min 38 s on 2 cores (``taskset -c 0,1``, wall time from ``/usr/bin/time``), with all five faults in, the two spec faults of the plan among them. The times of its parts come from the files' modification times in the clone and from signoff's report. The plan's budget counts minutes of one core on the extracted block, which does not exist yet, so the measured times are those of the schematic.

.. list-table::
   :header-rows: 1

   * - Item
     - Measured, 2 cores, schematic
     - Budget (minutes of one core, extracted)
   * - install of the virtual environment
     - 31 s
     - (in the build)
   * - unit tests, 555
     - 43 s
     - 3
   * - build, ``make check`` and the sweeps
     - 44 s
     - 1 for the build
   * - DRC, LVS and extraction of 14 cells
     - 94 to 96 s each, beside the benches
     - 6
   * - tune and powerdown benches, 5 corners
     - 5 min 0 s for the spec check
     - 21 for tune, 8 for powerdown, pushing and jitter
   * - faults: two spec faults, ibias_left_on and two by command
     - 4 min 38 s, run last
     - 42, run last as a tail
   * - total
     - 11 min 38 s
     - about 120, which is about 60 minutes on 2 cores

The swing, pushing, jitter and model benches are still to come, and the block is not yet extracted, so this time does not yet test the plan's budget.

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

The widest swing, 419 mV at ss_hot_low_caplow, leaves 41 mV to its limit. These runs had neither the device sizes of commit 6903ba8 nor the 50 fF output load. The crossings must be run again on the extracted netlist once the layout exists.

Node capacitance
----------------

The schematic now carries every finger's junction areas and the sizing counts the cells' extracted wiring and a route allowance, so the Cd units, the delay factor and the tune and powerdown figures were all taken again. The figures below come from the working checkout that became commit 080a4e1, on 2026-12-23: ``make sizing`` (``vco/sizing.py`` on the extraction of that checkout), ``signoff sim signoff/vco.toml tune --schematic`` and the same for the powerdown bench, and ``signoff sim tests/cases/crossings.toml`` for both benches. ``.ci/run`` of the same commit, in a fresh clone beside ../shared under ``taskset -c 0,1``, gave the same five-corner figures (see Run time below).

Junction areas
~~~~~~~~~~~~~~

``vco/schematic.py`` gives each pair finger ad = as = 1.4 um2 and pd = ps = 10.28 um, the inner strips' share at W = 10 um, and each load finger 0.084 um2 and 0.88 um. Magic's extraction of input_pair puts 16.8 um2 and 123.4 um on OUTN and on OUTP, which is 12 times the schematic's value, and of stage_loads 0.336 um2 and 3.52 um on each output. tests/test_schematic.py holds these within 5% on the extraction of every run. Single-row devices take a row of their own fingers, so a four-finger pull-up unit of 1/1 has a mean drain area of 0.14 um2 and a mean source area of 0.2125 um2.

On a stage node at 0.2 V and tt the junctions add 18.3 fF: 17.1 fF for the pair's twelve drains, 0.46 fF for the load's four and 0.74 fF for the park switch. By hand, with the pFET's cjs of 0.741 fF/um2, cjsws of 0.100 fF/um and cjswg of 0.148 fF/um at 3.1 V of reverse bias, one pair finger has 0.574 fF of area, 0.020 fF of sidewall past the gate and 0.832 fF along the gate edge, 1.426 fF in all, where ngspice's ``capbd`` gives 1.4256 fF. tests/test_sizing.py holds the sizing's value within 2% of that sum. Over the corners the junctions range from 16.3 fF (ff_cold_high, fs_cold_high) to 20.9 fF (sf_hot_low).

Capacitance by part
~~~~~~~~~~~~~~~~~~~

Each node's wiring is the sum of the capacitors on its nets in Magic's extraction of the three cells, with coupling counted as if to ground. The route allowance is 40 fF a node. The table gives fF at tt, as ``vco/sizing.toml`` records them.

.. list-table::
   :header-rows: 1

   * - Node
     - MiM
     - Junctions
     - cd_array bar
     - Pair drain
     - Next pair's gate
     - stage_loads
     - Routes
     - Total
   * - n1p
     - 700
     - 18.3
     - 30.6
     - 29.9
     - 22.5
     - 11.5
     - 40
     - 852.6
   * - n1n
     - 700
     - 18.3
     - 31.4
     - 26.5
     - 24.7
     - 15.2
     - 40
     - 856.1
   * - n2p
     - 700
     - 18.3
     - 28.9
     - 29.9
     - 22.5
     - 15.4
     - 40
     - 855.0
   * - n2n
     - 700
     - 18.3
     - 26.3
     - 26.5
     - 24.7
     - 15.7
     - 40
     - 851.4
   * - OUTP
     - 650 and the 50 fF load
     - 18.3
     - 26.0
     - 29.9
     - 24.7
     - 16.0
     - 40
     - 854.8
   * - OUTN
     - 650 and the 50 fF load
     - 18.3
     - 26.6
     - 26.5
     - 22.5
     - 16.4
     - 40
     - 850.2

The cells add 92 to 98 fF a node, and with the routes and junctions the parasitics are 150 to 156 fF, 18% of the node. The cd_array bars are shorter than the 30 to 36 fF of the former 9-row array, because the array now has 7 rows.

Cd units and delay factor
~~~~~~~~~~~~~~~~~~~~~~~~~

The delay factor was taken on the schematic with junctions, the 50 fF loads and the stand-ins, with 14 units a node. ``vco/delay_factor.py`` on the tt run of the tune bench found band_4 at VC = 1.3646 V and 20.008 MHz, and the operating point at that VC with EN high gives I2 = 24.51 uA. With a node of 853.4 fF (700 fF of MiM, 18.3 fF of junctions and the mean stand-in of 135.1 fF) this makes 20.008 MHz x 6 x 853.4 fF x 0.4 V / 24.51 uA = 1.672, against 1.65 on the former schematic without parasitics. tests/test_vco_point.py holds a transient of the schematic at VC = 1.36 V to this factor within 3%.

At the 25.5 uA tail target the factor asks for 888 fF a node, which leaves 735 fF, 14.7 units, to the MiM. 15 units a node would make C3P and C3N 14 units and C1P to C2N odd, and an odd capacitor needs the centre column, whose bars reach only two capacitors. The nearest even count is 14, which gives 853 fF, 4% under the target, so I2 at 20 MHz is 24.5 uA at tt where the first target was 25 to 35 uA. cd_array was redrawn with 14 and 13 units in 7 rows (135 units with its ring, 82 of them active), and its centroids all lie on the array centre. With 15 units the node would be 903 fF, 1.7% over. 18 units (the former count) with the parasitics would have made 1053 fF, 19% over, and raised every tail current by as much.

Tune and powerdown at five corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every binding row holds. The tightest are swing_low at ff_cold_high (35 mV to its limit) and tuning_low at ff_cold_high (3.9 MHz). tuning_high at ss_hot_low rose from 27.9 to 30.3 MHz, because the node is lighter than the former 900 fF of MiM.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot_low
     - ff_cold_high
     - sf_hot_low
     - fs_cold_high
   * - f_low, f_high (MHz)
     - 9.70, 43.3
     - 7.83, 30.3
     - 12.08, 61.3
     - 7.95, 31.7
     - 11.86, 58.2
   * - swing (mV)
     - 399.3 to 405.3
     - 391.9 to 407.2
     - 375.1 to 379.5
     - 387.7 to 401.7
     - 386.2 to 388.7
   * - idd at 20 MHz (uA)
     - 161.4
     - 171.6
     - 134.8
     - 171.3
     - 135.7
   * - t_settle (us)
     - 0.682
     - 0.748
     - 0.656
     - 0.781
     - 0.609
   * - inl (%)
     - 0.10
     - 0.70
     - 0.87
     - 0.61
     - 0.97
   * - vbn_headroom (mV)
     - 1324
     - 317
     - 1919
     - 559
     - 1759
   * - powerdown (nA)
     - 1.42
     - 1.55
     - 1.49
     - 6.61
     - 1.50

VBN's headroom is read at the highest in-band run, band_7 at about 23.4 MHz. At ss_hot_low VBN is 2.222 V there against a ceiling of 2.539 V, and between band_7 and band_8 (25.0 MHz, 2.318 V) it passes 2.257 V at 24 MHz, where the sizing's hand analysis gives 2.202 V, 2.5% lower. The sizing's ceiling check holds at every corner, with VBN at ss_hot_low and 24 MHz 0.29 V under its bar, and its worst stage gain is 3.08 at sf_hot_low and 24 MHz. Above the band the ring runs on past the ceiling: at VC = 2.5 V at ss_hot_low VBN is 2.649 V and the ring oscillates at 30.3 MHz with 382 mV of swing, because the pull-up leaves saturation gradually.

The swing spread over the corners is 375.1 to 407.2 mV, and its midpoint, 391.1 mV, lies 8.9 mV below 400 mV, where it lay 6.3 mV below before. One finger of the replica sink moved the midpoint by about 15 mV in the run reported above, so the finger ratio and the six-finger sink stay.

Corner crossings
~~~~~~~~~~~~~~~~

The four crossings outside CI were run again on this schematic. Every binding row holds at each of them. The widest swing is 413.4 mV at ss_hot_low_caplow, 47 mV from its limit.

.. list-table::
   :header-rows: 1

   * - Corner
     - f_low, f_high (MHz)
     - Swing (mV)
     - Current (uA)
     - t_settle (us)
     - INL (%)
     - vbn_headroom (mV)
     - Power-down (nA)
   * - ss_cold_low
     - 9.20, 46.7
     - 398.3 to 399.1
     - 161.6
     - 0.735
     - 0.06
     - 803
     - 1.08
   * - ff_hot_low
     - 9.97, 39.2
     - 388.8 to 402.7
     - 147.0
     - 0.586
     - 0.28
     - 822
     - 3.55
   * - ss_hot_low_caplow
     - 9.69, 37.2
     - 396.5 to 413.4
     - 151.1
     - 0.706
     - 0.44
     - 574
     - 1.55
   * - ff_cold_high_caphigh
     - 9.74, 50.0
     - 382.4 to 388.3
     - 159.0
     - 0.605
     - 0.10
     - 1800
     - 1.49

Reduced netlists
~~~~~~~~~~~~~~~~

``make reduced`` writes the reduced netlist of every array cell and of cd_array, and signoff's LVS and pex checks passed on them in the CI run below. The device counts are those of the reduced files' first lines.

.. list-table::
   :header-rows: 1

   * - Cell
     - Magic's devices
     - Reduced
     - Merged instances (m)
   * - tail_mirror
     - 116
     - 8
     - 26, 24, 24, 24, 12, and dummies 3 and 2; one dummy alone
   * - input_pair
     - 28
     - 5
     - 12, 12, and dummies 2; two dummies alone, with unequal areas
   * - stage_loads
     - 32
     - 10
     - 4 (seven devices), and dummies 2
   * - load_pair
     - 12
     - 5
     - 4, 4, and dummies 2
   * - cd_array
     - 135
     - 135
     - none; MiM units are kept as they are

In tests/test_reduce.py a 4 us step of tail_mirror's reference current and a step of input_pair's gates gave the same node voltages, to the 7 digits that ngspice printed, before and after reduction, and an AC run of input_pair's gain from 1 kHz to 1 GHz agreed within 0.1% (identically with tightened tolerances). The same tail_mirror step was timed five times on one core (``taskset -c 6``, ngspice's own analysis time, 2026-12-23, the middle of five). Magic's netlist took 2.06 s, the reduced one 0.146 s, and a netlist of the five mirror devices alone, as the schematic writes them, 0.096 s. input_pair's step took 0.476 s and 0.101 s. The reduced cell thus costs about 1.5 times the schematic's form, from its kept dummies and wiring capacitors, and Magic's about 21 times.

On the schematic with stand-ins the tune bench took 86 s at tt on one core. If the extracted block costs what the reduced tail_mirror does against its schematic form, the tune bench will take about 2.2 minutes of one core a corner on the reduced netlist, which is the plan's bound, and Magic's netlist would take many times that.

Run time
~~~~~~~~

``.ci/run`` of commit 080a4e1, in a fresh clone beside ../shared with an empty HOME and under ``taskset -c 0,1``, took 12 min 5 s (wall time from ``/usr/bin/time``) and ended ``SIGNOFF OPEN``. Lock, drc, lvs, pex and faults passed, signoff's LVS and pex checks passed on the reduced netlists of the five cells that name them, and 729 unit tests passed. The spec check passed every ROW/schematic item with the figures of the five-corner table above, and failed only rows listed in signoff/pending. The times of the parts come from the files' modification times in the clone and from signoff's report.

.. list-table::
   :header-rows: 1

   * - Item
     - Measured, 2 cores, schematic
     - Budget (minutes of one core, extracted)
   * - install of the virtual environment
     - about 25 s
     - (in the build)
   * - unit tests, 729
     - 68 s
     - 3
   * - build with ``make reduced``, ``make check`` and the sweeps
     - 41 s, of which 12 s for the cells, the extractions and the reductions
     - 1 for the build
   * - DRC, LVS and extraction of 14 cells
     - 102 to 104 s each, beside the benches
     - 6
   * - tune and powerdown benches, 5 corners
     - 4 min 50 s for the spec check
     - 21 for tune, 8 for powerdown, pushing and jitter; the tune bench at about 2.2 minutes a corner on the reduced block, by the estimate above
   * - faults: two spec faults, ibias_left_on and two by command
     - 4 min 59 s, run last
     - 42, run last as a tail
   * - total
     - 12 min 5 s
     - about 120, which is about 60 minutes on 2 cores

The run is 27 s longer than that of commit 60395fb, mostly from the 174 new unit tests, among them those that extract cells with ``signoff extract``.

Swing over mismatch and supply pushing
--------------------------------------

The swing bench and the pushing bench now run on the schematic with the junction areas, the 50 fF output load and the wiring stand-ins, and signoff judges swing_mc_low and swing_mc_high on 40 fixed-seed mismatch samples at tt and supply_pushing at the five corners. Every row holds, so nothing was resized, and the tune and powerdown figures of the section Node capacitance stand. The figures below come from ``.ci/run`` of commit 43670b7, in a fresh clone beside ../shared with an empty HOME and under ``taskset -c 0,1``, on 2026-12-23. The run ended ``SIGNOFF OPEN``. Lock, drc, lvs, pex and faults passed, 801 unit tests passed, and the spec check failed only rows listed in signoff/pending. ``signoff sim`` of both benches in the working checkout on the same day gave the same figures to the last digit.

Swing over mismatch
~~~~~~~~~~~~~~~~~~~

``bench/swing_spread.py build/signoff/vco/spec/swing`` in the clone gave the spread below. Each point is the mean peak-to-peak of V(OUTP) - V(OUTN) over the cycles of its window, and sigma is the sample standard deviation over the 40 samples.

.. list-table::
   :header-rows: 1

   * - Point
     - Frequency over the samples (MHz)
     - Mean (mV)
     - Sigma (mV)
     - Least (mV)
     - Greatest (mV)
   * - point_16
     - 16.040 to 16.074
     - 405.12
     - 6.60
     - 391.38
     - 418.45
   * - point_20
     - 19.990 to 20.030
     - 400.74
     - 5.77
     - 388.65
     - 412.30
   * - point_24
     - 23.846 to 23.922
     - 397.69
     - 5.38
     - 386.31
     - 409.05

Every sample had all three points in the band. The least swing_min_mv, 386.31 mV in sample 37, lies 46.31 mV above swing_mc_low's 340 mV, and the greatest swing_max_mv, 418.45 mV in sample 11, lies 41.55 mV below swing_mc_high's 460 mV. Sigma is 1.3 to 1.6% of the swing, where the plan's first sizes gave about 3.4%, with MI1 at 104 um2 of gate, M12 at 96 um2 and each of A1's inputs at 80 um2. The worst sample lies 2.1 sigma below the mean at point_24 and 2.0 sigma above it at point_16. At a fixed VC the samples' frequencies spread by about 9% (17.77 to 19.37 MHz at VC = 1.3 V), which the interpolation within each sample follows, and every point landed inside the band, the low edge no more than 0.25% under its aim of 16.08 MHz.

Supply pushing
~~~~~~~~~~~~~~

The frequency rises with VDD at every corner. The hot corners at 2.8 V are stepped up only, to 2.9 V, and the cold ones at 3.6 V down only, to 3.5 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - VC (V)
     - Supplies (V)
     - Frequencies (MHz)
     - push_pct_per_v
   * - tt
     - 1.3639
     - 3.2, 3.3, 3.4
     - 19.961, 19.995, 20.029
     - 1.70
   * - ss_hot_low
     - 1.6934
     - 2.8, 2.9
     - 19.963, 20.008
     - 2.26
   * - ff_cold_high
     - 1.1732
     - 3.5, 3.6
     - 19.970, 20.001
     - 1.54
   * - sf_hot_low
     - 1.5923
     - 2.8, 2.9
     - 19.945, 19.986
     - 2.06
   * - fs_cold_high
     - 1.2615
     - 3.5, 3.6
     - 19.981, 20.011
     - 1.52

The worst, 2.26%/V at ss_hot_low, leaves 0.74%/V to the stretch row's 3%/V. With the divider's gates on VG, Vd no longer follows VDD as the plan's review found it would with the gates on VDD (about 2.7%/V from the divider alone), and the pushing that remains was not split between its sources.

Second simulations
~~~~~~~~~~~~~~~~~~

``tests/test_bench_points.py`` passed in the same run. In a run of it in the working checkout of commit 43670b7, sample 1 put point_20 at VC = 1.32703 V, the VC that signoff's sample 1 also found, and the bench read 396.90 mV and 19.9968 MHz there. A plain transient of the same sample at that VC gave a ``.meas`` pp of 396.93 mV and 19.9976 MHz over the same window, and the circuit without mismatch gave 19.164 MHz at that VC. The bench's pushing figure at tt was 1.7046%/V, and three plain transients at its VC gave 19.9605, 19.9952 and 20.0286 MHz at 3.2, 3.3 and 3.4 V by ``.meas`` over 20 periods, which makes 1.7045%/V.

Run time
~~~~~~~~

The whole ``.ci/run`` of commit 43670b7 took 26 min 51 s on 2 cores (wall time from ``/usr/bin/time``). The times of its parts come from the files' modification times in the clone and from signoff's report, and a bench's core time is the sum over its runs of the time from each run's netlist to its last output. The budget is the plan's, in minutes of one core on the extracted block, which does not exist yet.

.. list-table::
   :header-rows: 1

   * - Item
     - Measured, 2 cores, schematic
     - Budget (minutes of one core, extracted)
   * - install of the virtual environment
     - 31 s
     - (in the build)
   * - unit tests, 801
     - 2 min 26 s; tests/test_bench_points.py alone took 50 s on the same two cores
     - 6, with the build, the check and the sweeps
   * - build with ``make reduced``, ``make check`` and the sweeps
     - 56 s
     -
   * - DRC, LVS and extraction of 14 cells
     - 139 to 143 s each, beside the benches
     - 8
   * - spec check
     - 17 min 7 s
     -
   * - of which the tune bench, 5 corners
     - 11.5 core-minutes, 127 to 147 s a corner
     - 11
   * - of which the swing bench, 40 samples of 11.8 us
     - 19.0 core-minutes, 24 to 38 s a sample (median 27.6 s)
     - 18
   * - of which the pushing bench, 5 corners of 18.6 us
     - 3.4 core-minutes, 39 to 44 s a corner
     - 8 with powerdown and jitter
   * - of which the powerdown bench, 5 corners
     - 3 s
     -
   * - faults: two spec faults, ibias_left_on and two by command
     - 5 min 53 s, run last
     - 26 and 8, run last as a tail of about 17 minutes
   * - total
     - 26 min 51 s
     - about 87, which the plan holds to 45 minutes on 2 cores

The run is 14 min 46 s longer than that of commit 080a4e1, almost all of it the swing bench and the pushing bench. The swing bench already takes its budget on the schematic, and the reduced extracted block is expected to cost about 1.5 times as much (see Reduced netlists), which would make it about 28 core-minutes. Its coarse pass, four of its seven runs and 6.4 of its 11.8 us, is the first place to cut if the extracted run passes 45 minutes.

Sub-block cells
---------------

Every device of ring_vco is now drawn in one of its layout cells, seven of them new (see the manual's Sub-block cells). The figures below come from ``.ci/run`` of commit b747568, in a fresh clone beside ../shared with an empty HOME and under ``taskset -c 0,1``, on 2026-12-23. The run ended ``SIGNOFF OPEN``. Lock, drc, lvs, pex and faults passed for all 21 cells, ``make check`` passed with the coverage check in it, 857 unit tests passed, and the spec check failed only rows listed in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Cell
     - Schematic devices
     - Fingers and units
     - Leaves (MiM)
     - Kept dummies
     - Area (um2)
     - Wiring (fF)
   * - bias
     - 15
     - 40
     - 9
     - 4
     - 2999.4
     - 218.1
   * - vtoi
     - 12
     - 42
     - 9 (1)
     - 6
     - 9516.3
     - 278.3
   * - replica_amp
     - 10
     - 41
     - 7 (1)
     - 6
     - 5781.2
     - 353.6
   * - replica_switches
     - 7
     - 35
     - 6 (1)
     - 2
     - 4684.2
     - 134.6
   * - sequence
     - 62
     - 135
     - 11 (1)
     - 6
     - 5771.6
     - 829.8
   * - cascodes
     - 6
     - 112
     - 3
     - 10
     - 2142.5
     - 429.0
   * - park
     - 6
     - 12
     - 1
     - 2
     - 143.3
     - 29.7

Area is signoff's ``CELL.area_um2``, the cell's bounding box, and wiring its ``CELL.wiring_fF``, the sum of the capacitors in Magic's extraction. Fingers and units are those that ``make coverage`` counted in Magic's netlist of each cell, dummies left out, and they equal the schematic's at every kind and size. Kept dummies are the ``XDUMMY`` lines that the cells' netlists for LVS take from their leaves. vtoi is the widest cell because the divider's two L = 20 um devices and their end dummies make one row of six 20 um fingers, 126 um long.

With the arrays of cells/, input_pair counted three times, ring_vco's cells sum to 41,525 um2 with cd_array beside the rows and 36,735 um2 with it placed over them, against the 20,000 um2 of the stretch area row. The leaves themselves take about 16,600 um2 of the seven new cells' 31,038 um2. The rest is the shelves' channels and the gaps between leaves of unequal height. Of the leaves, the four MiM arrays take 7,171 um2, about four and a half times their capacitors' 1,562 um2, because each capacitor is drawn with a ring of dummy units. A sweep of the placement's three settings (channel tracks 4 to 12, margin 2 to 6, spread 1.2 to 3.0) moved the seven cells' sum between 29,948 and 38,062 um2. The settings taken (a channel of eight tracks, spread 1.2) gave 31,001 um2 in the sweep. The smallest sum left six tracks under a shelf, and that channel failed to route sequence at spreads 2.2 and 3.0. The MiM leaves can go over the device rows in the block, as cd_array can, because the router leaves met3 and met4 free, which the block's floorplan decides.

The sizing splits every single-finger device with its source on a rail into two fingers of half the width, the amplifiers' pairs and loads into four fingers of a quarter, the divider into two of half, and the replica, Miller and timer capacitors into units. ``make sizing`` was run again, and kept 14 and 13 Cd units with a node of 853.0 fF at tt (853.4 before). The delay factor, 1.672, was not taken again. Every binding row still holds on the schematic in the run above.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot_low
     - ff_cold_high
     - sf_hot_low
     - fs_cold_high
   * - f_low, f_high (MHz)
     - 9.70, 42.3
     - 7.83, 29.3
     - 12.08, 60.4
     - 7.96, 31.2
     - 11.87, 56.4
   * - swing (mV)
     - 399.4 to 405.4
     - 392.3 to 407.5
     - 375.2 to 379.5
     - 387.9 to 401.8
     - 386.2 to 388.8
   * - idd at 20 MHz (uA)
     - 155.2
     - 171.7
     - 135.1
     - 171.5
     - 135.9
   * - t_settle (us)
     - 0.636
     - 0.683
     - 0.596
     - 0.719
     - 0.606
   * - inl (%)
     - 0.12
     - 0.55
     - 0.88
     - 0.59
     - 0.98
   * - vbn_headroom (mV)
     - 1324
     - 317
     - 1919
     - 559
     - 1759
   * - powerdown (nA)
     - 1.63
     - 1.81
     - 1.69
     - 11.86
     - 1.68
   * - pushing (%/V)
     - 1.69
     - 2.33
     - 1.53
     - 2.06
     - 1.52

Against the section Node capacitance, tuning_high at ss_hot_low fell from 30.3 to 29.3 MHz, because MVI at two fingers of 1.4 um needs a higher VC for one current than at one of 2.8 um (the sizing's VC for 24 MHz at ss_hot_low rose from 1.920 to 1.976 V). The start-up time at sf_hot_low fell from 0.78 to 0.72 us, which still misses the 0.5 us stretch row. The power-down current at sf_hot_low rose from 6.6 to 11.9 nA against a 1,000 nA limit. Which device leaks more was not traced. Over 40 mismatch samples at tt the swing lies between 386.48 mV (sample 37) and 418.39 mV (sample 11), within 0.2 mV of the figures before the split.

The whole ``.ci/run`` took 18 min 13 s on 2 cores (wall time from ``/usr/bin/time``), with 2 min of unit tests, a spec check of 10 min 39 s and faults of 3 min 57 s. The same items took 26 min 51 s in the run of commit 43670b7 with a spec check of 17 min 7 s. The benches and their settings did not change between the two, and the difference was not traced, so the earlier figure stays the one that the budget is held to.

Pair capacitance
----------------

Every cell with pairs now gives each pair's pins on neighbouring columns, the first net left, and cd_array reaches the router on met2 (see the manual's Matched arrays and MiM arrays). The figures below come from ``.ci/run`` of commit 0193dcb in a fresh clone with an empty HOME, on 8 cores and not timed, on 2026-12-23. The run ran 923 unit tests (one expected failure, listed in signoff/pending), and ``make check`` passed with ``make pair-caps`` in it. Lock, drc, lvs and pex passed for all 25 cells, and the spec check failed only rows listed in signoff/pending. One fault, unequal_pair_routes, was not caught: its patch moved the second net's run one column to the left, onto the first net's column now that the first net is on the left, so the two routes shorted and ``make routes`` reported unlabelled nets instead of an unequal pair. Commit 19e8fc8 moves the run to the right, and on that patch ``make routes`` reports stage_demo's pair and cd_demo's three pairs unequal.

The table gives each pair's two totals of extracted wiring capacitance, each net's C lines to every other net in Magic's netlist, before the change (commit da4c116, ``signoff extract`` of each cell) and after it (``make pair-caps`` in the run above). The design review's figures for input_pair and stage_loads (finding 33), taken at commit e2099a2, are the same as those of da4c116.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pair
     - Before (fF)
     - Apart
     - After (fF)
     - Apart
   * - input_pair
     - OUTP, OUTN
     - 29.85, 26.48
     - 11.3%
     - 30.23, 30.32
     - 0.30%
   * - input_pair
     - INP, INN
     - 22.48, 24.67
     - 8.9%
     - 25.05, 25.06
     - 0.05%
   * - stage_loads
     - OUTP1, OUTN1
     - 11.45, 15.16
     - 24.5%
     - 24.17, 24.23
     - 0.24%
   * - stage_loads
     - OUTP2, OUTN2
     - 15.43, 15.73
     - 1.9%
     - 28.09, 28.10
     - 0.04%
   * - stage_loads
     - OUTP3, OUTN3
     - 16.02, 16.39
     - 2.3%
     - 28.89, 28.89
     - 0.01%
   * - load_pair
     - OUTP, OUTN
     - 7.77, 5.73
     - 26.2%
     - 11.22, 11.29
     - 0.61%
   * - stage_demo
     - OUTP, OUTN
     - 38.56, 33.18
     - 14.0%
     - 42.50, 42.51
     - 0.02%
   * - cd_array
     - n1p, n1n
     - 30.55, 31.44
     - 2.8%
     - 36.92, 37.14
     - 0.59%
   * - cd_array
     - n2p, n2n
     - 28.90, 26.25
     - 9.2%
     - 37.01, 37.18
     - 0.48%
   * - cd_array
     - OUTP, OUTN
     - 25.96, 26.55
     - 2.2%
     - 49.72, 49.86
     - 0.28%
   * - mim_demo
     - TA, TB
     - 7.59, 6.16
     - 18.7%
     - 11.92, 11.84
     - 0.66%
   * - cd_demo
     - n1p, n1n
     - (new)
     -
     - 65.79, 67.09
     - 1.95%
   * - cd_demo
     - n2p, n2n
     - (new)
     -
     - 70.78, 70.97
     - 0.26%
   * - cd_demo
     - OUTP, OUTN
     - (new)
     -
     - 84.32, 84.61
     - 0.34%
   * - vtoi_pair
     - drains (D, CG)
     - 6.99, 9.03
     - 22.6%
     - 11.85, 11.91
     - 0.52%
   * - vtoi_pair
     - gates (VD, X)
     - 10.70, 12.23
     - 12.6%
     - 14.69, 14.69
     - 0.01%
   * - replica_amp_pair
     - drains (D, O1)
     - 12.29, 16.64
     - 26.1%
     - 26.23, 26.29
     - 0.23%
   * - replica_amp_pair
     - gates (VREF, RI)
     - 23.00, 27.28
     - 15.7%
     - 35.30, 35.30
     - 0.00%
   * - sequence_pair
     - drains (D, CO)
     - 6.99, 9.03
     - 22.6%
     - 11.85, 11.91
     - 0.52%
   * - sequence_pair
     - gates (RI, VREF)
     - 10.70, 12.23
     - 12.6%
     - 14.69, 14.69
     - 0.01%

The before figures of load_pair, stage_demo, mim_demo and the three sub-block pairs come from a clone of commit da4c116, its netlists summed by the check's rule for the same pairs. The balance is bought with wire: every paired net carries more capacitance than before, stage_loads' outputs 9 to 13 fF more, because each line now starts at its channel's first via. cd_demo's n1 pair, at 1.95%, is the closest to the limit. Its two routes are of equal length and cuts, and the difference comes from the routes' neighbours, n1p's route being the outermost, which the router for the block is to handle.

cd_array was drawn three ways on the way to these figures, each extracted alone. With every dummy's tie on its right, n1p and n1n were 38.57 and 37.14 fF (3.7% apart) and TA and TB 12.34 and 11.84 fF (4.0%), because the left ring column's ties sat beside n1p's and TA's strips. With the ties of columns that carry no strip turned away from the array's centre, every pair came within 0.7%, which is the drawing kept. Spreading the centre column's two strips to tracks 0 and 4 moved OUTP and OUTN to 47.92 and 48.67 fF (1.5%), so it was reverted.

cd_array's outline grew from 86.19 by 55.57 um (4,790 um2) to 86.19 by 59.42 um (5,121 um2), for the six met3 bars, the shield and the pin row above the array. input_pair grew from 459 to 499 um2, stage_loads from 688 to 719 um2 with its bulk's met2 pins, load_pair from 204 to 213 um2 and mim_demo from 660 to 743 um2. Of the sub-blocks, replica_amp grew from 5,781 to 5,978 um2, sequence from 5,772 to 6,046 um2 and vtoi from 9,516 to 9,690 um2, and replica_switches shrank from 4,684 to 4,663 um2, with their MiM leaves redrawn and their input pairs paired.

Stage nodes
~~~~~~~~~~~

``make sizing`` was run again on the new cells (commit 6c4ccb6). The cells now put 116.4 fF (n1p), 116.8 fF (n1n), 120.4 fF (n2p), 120.7 fF (n2n), 133.9 fF (OUTP) and 134.1 fF (OUTN) on the stage nodes, against 91.9 to 97.8 fF at commit da4c116. Stage 3's nodes carry about 13 fF more than the others, because OUTP and OUTN each have three strips in cd_array where the other capacitors have two. The node at tt is 881.6 fF against the 888.2 fF target, and the Cd units stay at 14, and 13 on stage 3. The benches' wiring stand-ins were taken from the same sizing, 156.4 to 174.1 fF.

``signoff sim signoff/vco.toml tune --schematic`` on the same commit found the tt band run nearest 20 MHz at VC = 1.4111 V and 20.007 MHz, where it had been at 1.3646 V, and ``vco/delay_factor.py`` on that run gave I2 = 25.23 uA and a delay factor of 1.678, 0.4% from the 1.672 that the sizing uses, which therefore stays. tests/test_vco_point.py now runs the schematic at VC = 1.41 V.

Every binding row still holds on the schematic. Against the section Sub-block cells, tuning_high at ss_hot_low fell from 29.3 to 28.6 MHz and tuning_low at ff_cold_high from 12.08 to 11.69 MHz, as the heavier nodes lower every frequency by about 3%. The figures at five corners from the run above:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot_low
     - ff_cold_high
     - sf_hot_low
     - fs_cold_high
   * - f_low, f_high (MHz)
     - 9.42, 41.2
     - 7.63, 28.6
     - 11.69, 58.5
     - 7.75, 30.4
     - 11.49, 54.8
   * - swing (mV)
     - 396.5 to 402.4
     - 389.1 to 404.5
     - 372.7 to 377.6
     - 384.9 to 398.5
     - 383.7 to 386.5
   * - idd at 20 MHz (uA)
     - 159.9
     - 176.8
     - 138.1
     - 174.9
     - 139.2
   * - t_settle (us)
     - 0.634
     - 0.683
     - 0.586
     - 0.717
     - 0.593
   * - inl (%)
     - 0.17
     - 0.65
     - 0.69
     - 0.65
     - 0.74
   * - vbn_headroom (mV)
     - 1300
     - 279
     - 1903
     - 526
     - 1741
   * - powerdown (nA)
     - 1.63
     - 1.81
     - 1.69
     - 11.86
     - 1.68
   * - pushing (%/V)
     - 1.66
     - 2.62
     - 1.53
     - 2.04
     - 1.61

Over 40 mismatch samples at tt the swing lies between 383.94 mV (sample 37) and 415.09 mV (sample 11). Pushing at ss_hot_low rose from 2.33 to 2.62 %/V, still inside the 3 %/V stretch row. The run was not timed, so the 2-core budget of signoff/pending (part:timed_ci) was not measured again.

Router for the block
--------------------

The router now straps supplies, refuses overlapping placements and evens side-by-side pairs by stubs (see the manual's Router). The figures below come from ``.ci/run`` of commit 74189de in a fresh clone with an empty HOME, under ``taskset -c 0,1``, on 2026-12-23. The run took 17 min 50 s. 1011 unit tests passed with one expected failure, listed in signoff/pending, and ``make check`` and ``make sweep`` passed. Lock was not compared, because the clone did not lie beside ../shared. Drc, lvs and pex passed for all 27 cells, faults passed 5 of 5, and the spec check failed only rows listed in signoff/pending.

supply_demo and branch_demo were clean in the kit's KLayout deck and in Magic's full rules and matched their netlists in LVS with sizes. ``make routes`` and ``make pair-caps`` gave:

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Pair
     - Lengths (um)
     - Cuts
     - Capacitance (fF)
     - Apart (%)
   * - supply_demo
     - 2,989.7
     - each OUTPk, OUTNk
     - 7.360, 7.360
     - 2, 2
     - 42.545, 42.554
     - 0.02
   * - branch_demo
     - 2,134.7
     - OUTP, OUTN
     - 35.420, 35.420
     - 6, 6
     - 58.870, 58.226
     - 1.09

In branch_demo OUTP was routed first and OUTN followed it, and OUTP then took a stub of three steps (1.38 um) on met1 from the left load's lower pin, which the record lists under ``detours``. Without stubs the router refuses that placement, as tests/test_router.py shows. cd_demo's n1 pair is still 1.95% apart. The router evens lengths and cuts and not the routes' neighbours, so the outermost route keeps its extra fringe.

signoff's fault check planted the new tests/faults/unequal_pair_routes.patch, and ``make routes`` reported every routed pair unequal: 1.840 um apart in stage_demo, cd_demo and supply_demo, and 3.220 um apart with 6 and 4 cuts in branch_demo, where the patch took the first way tried, whose cuts differ, and lengthened its second net further.

``make route-benchmark`` was run three times in the working checkout of commit 3aca8eb under ``taskset -c 4,5`` while nothing else ran on those cores. The table gives the middle of the three times. The pairs field is 100 by 100 tracks with six blocks, six pairs whose pins lie on neighbouring columns, the first net left (three of three pins a net, three of four), twelve other nets of two or three pins, and VDD and VSS as met1 straps along rows 96 and 4 over five pads each. Its pairs took 25 steps of stubs (Q0 10, Q3 5, Q5 10), four of its pair nets (P4, Q4, P5 and Q0) were routed at a cut price of 80, and P2 and Q2 were equal with Q2 routed first and P2 following it.

.. list-table::
   :header-rows: 1

   * - Case
     - Nets routed
     - Pairs
     - Grid steps routed
     - Time (s)
     - Peak memory (MiB)
   * - stage_demo
     - 2
     - 1
     - 32
     - 0.02
     - 84.5
   * - field
     - 26
     - 2
     - 1815
     - 0.35
     - 84.7
   * - pairs
     - 24
     - 6
     - 2441
     - 2.64
     - 86.3

In the CI run above ``make sweep`` routed the pairs field again, signoff's DRC found it clean, and the routes check passed its six pairs, 32.66 to 82.80 um long with 3 to 7 vias, the two nets of each within one step. tests/test_router.py extracts both made-up fields with klayout, and every net's pins, the supplies' pads included, were on one net and no two nets were joined.

``bench/pair_trials.py``, which ``make route-benchmark`` also runs, routes input_pair's outputs to two load_pairs at 600 placements drawn from seed 20261224, each load above or below the pair with its outline at least 3 um from the others, so each output is a net of three pins. In the same runs the router took each way as follows. The router of commit 6cf7745, run on the same 600 placements with the same cells, routed the 510 of the first row and refused the other 90.

.. list-table::
   :header-rows: 1

   * - Way
     - Placements
   * - side by side at the cut price of 20, as before
     - 510
   * - side by side at other cut prices
     - 11
   * - evened by stubs (2, 3 or 4 steps on 44, 18 and 8 placements)
     - 70
   * - refused, the cut counts unequal every way
     - 9

No placement was routed equal by the second net following the first without stubs. A first form of the trials, in the working checkout of commit 74189de, kept each load 3 um from the other but not from the pair, and there stubs of 21 to 63 steps were taken at 9 of 600 placements. Each of those placements has a load whose outline comes within 3 um of the pair's, which the present form leaves out.

Block assembly
--------------

``vco/layout.py`` assembles ring_vco from its thirteen cells (see the manual's Block assembly). The figures below come from ``.ci/run`` of commit c397a48 in a fresh clone beside ../shared with an empty HOME, under ``taskset -c 0,1``, on 2026-12-24, unless another run is named. The run ended ``SIGNOFF OPEN``: lock, drc, lvs and pex passed for all 30 cells, faults passed 6 of 6, and the spec check failed only the two rows listed in signoff/pending. 1062 unit tests passed with one expected failure, listed in signoff/pending, and ``make check`` and ``make sweep`` passed.

Layout
~~~~~~

ring_vco has no violation in the kit's KLayout deck or in Magic's full rules, and its 190 devices and 8 ports match the netlist for LVS, build/schematic/ring_vco.spice, with sizes. Magic's netlist of the block holds 950 devices, which the reduction merges to 408, and 4,998 fF of wiring. ``make dummies`` found the 48 dummies that the extraction keeps equal to the 48 that the netlist for LVS lists: 4 on each stage's tail, 2 on each of the mirror's five halves in the cascodes, 4 on each of the three amplifiers' tails, 2 on VREF beside the park switches, and 12 on the other off-rail nets of the smaller leaves.

The block's outline is 257.46 by 269.95 um, 69,501 um2, against the 20,000 um2 of the area row, which is a stretch row. Its thirteen cells take 45,428 um2 by signoff's areas, 40,306 um2 without cd_array, which lies over the others, and the seven sub-blocks 34,457 um2 of that, up from 31,661 um2 before their supply bars and port pads. The rows' channels, the supplies' spines and the pads take the rest. ``python vco/layout.py --cd-study`` on the same build estimates 84,800 um2 with cd_array above the pMOS row and 90,326 um2 with it left of the rows, so the array lies over them. tests/test_layout.py holds both estimates to a hand calculation.

``vco/layout.py`` drew the stage pairs and placed, strapped and routed the block's 30 nets in 36 s on one idle core (``taskset -c 3``, commit c397a48's tree). Each stage pair was routed side by side with its N net first and its P net following, at the cut price of 20. N1N took a stub of two steps on met1 and OUTP one of two steps, and the routes check, which counts each output pad as a run of its net, gave:

.. list-table::
   :header-rows: 1

   * - Pair
     - Length (um)
     - Layers (um)
     - Cuts
   * - N1P, N1N
     - 72.220, 72.220
     - met1 57.500, met2 14.720; met1 58.420, met2 13.800
     - 7, 7 (vias)
   * - N2P, N2N
     - 57.040, 57.500
     - li1 0.920, met1 33.580, met2 22.540; li1 0.460, met1 34.500, met2 22.540
     - 8, 8 (6 vias and 2 mcons each)
   * - OUTP, OUTN
     - 91.760, 91.760
     - met1 58.420, met2 33.340; met1 57.500, met2 34.260
     - 10, 10 (vias)

The rings check found 47 rings in ring_vco flattened, each closed around its diffusion, 70 in all, and crossed_pair and output_pair each pass the gates, centroid, neighbour, rings and pair-capacitance checks on their own (0.30% on the drains and 0.05% on the gates).

Stage nodes
~~~~~~~~~~~

The table gives each stage node's wiring in Magic's netlist of the block, every C line on the net (``make pair-caps``), against the sizing's figure, the cells' wiring read from their own extraction and the 40 fF route allowance (``[node.stand_in_ff]`` of vco/sizing.toml). The block's routes and the park switches' cell add 30.5 to 35.9 fF to the cells' wiring, so every node is 4.1 to 9.5 fF lighter than the sizing took, and the MiM units are the sizing's, 14 on each inner node and 13 on the outputs. Each pair's two nets lie within 1% of each other.

.. list-table::
   :header-rows: 1

   * - Node
     - Sizing (fF)
     - Extracted (fF)
     - Pair apart
   * - N1P, N1N
     - 156.4, 156.7
     - 149.4, 150.9
     - 0.96%
   * - N2P, N2N
     - 160.4, 160.7
     - 151.3, 151.2
     - 0.09%
   * - OUTP, OUTN
     - 173.9, 174.1
     - 169.4, 170.0
     - 0.41%

Rows after extraction
~~~~~~~~~~~~~~~~~~~~~

Every row is now judged on the block's reduced extraction, with 50 fF on each output and no stand-in. The table gives the extracted figure at each corner beside the schematic's from the run in Pair capacitance (Stage nodes), which carried the stand-ins. Every binding row holds where it is measured. At ss_hot_low the tune bench left out f_low_mhz and f_high_mhz, because the in-band runs' crossing count and ``.meas`` differed by 0.669% (0.5% allowed), and both tuning rows fail there. The bench's in-band runs last 1.8 us with their window from 1.2 us, and the ring there settles in 1.44 us, so the frequency still drifts in the window. The coarse pass's ends at ss_hot_low, which the tune bench does not use as the rows' figures, ran at 7.83 MHz (VC = 0.5 V) and 28.81 MHz (2.5 V).

.. list-table::
   :header-rows: 1

   * - Figure, extracted (schematic)
     - tt
     - ss_hot_low
     - ff_cold_high
     - sf_hot_low
     - fs_cold_high
   * - f_low (MHz)
     - 9.73 (9.42)
     - left out (7.63)
     - 12.10 (11.69)
     - 7.95 (7.75)
     - 11.91 (11.49)
   * - f_high (MHz)
     - 41.27 (41.2)
     - left out (28.6)
     - 58.95 (58.5)
     - 30.48 (30.4)
     - 55.16 (54.8)
   * - swing (mV)
     - 371.5 to 375.7 (396.5 to 402.4)
     - 363.6 to 381.7 (389.1 to 404.5)
     - 344.4 to 350.6 (372.7 to 377.6)
     - 360.5 to 376.4 (384.9 to 398.5)
     - 354.2 to 358.7 (383.7 to 386.5)
   * - idd at 20 MHz (uA)
     - 156.6 (159.9)
     - 174.9 (176.8)
     - 138.1 (138.1)
     - 174.1 (174.9)
     - 151.0 (139.2)
   * - t_settle (us)
     - 1.149 (0.634)
     - 1.441 (0.683)
     - 0.930 (0.586)
     - 1.312 (0.717)
     - 0.952 (0.593)
   * - inl (%)
     - 0.73 (0.17)
     - 2.46 (0.65)
     - 0.81 (0.69)
     - 1.79 (0.65)
     - 0.91 (0.74)
   * - vbn_headroom (mV)
     - 1313 (1300)
     - 299 (279)
     - 1913 (1903)
     - 538 (526)
     - 1752 (1741)
   * - powerdown (nA)
     - 1.79 (1.63)
     - 1.96 (1.81)
     - 1.86 (1.69)
     - 12.01 (11.86)
     - 1.86 (1.68)
   * - pushing (%/V)
     - 1.78 (1.66)
     - left out (2.62)
     - 1.52 (1.53)
     - left out (2.04)
     - 1.60 (1.61)

Over 40 mismatch samples at tt the swing lies between 357.06 mV (sample 25) and 396.94 mV (sample 39), against 383.94 and 415.09 mV on the schematic. The swing fell by 22 to 30 mV at every corner, and ff_cold_high's least swing is 4.4 mV from its limit. The start-up time rose at every corner, to 1.44 us at ss_hot_low. In band_1 at ss_hot_low (16.48 MHz) VBN stays low until about 0.5 us, as the sequence holds it until the replica drain first reaches VREF, rises to 1.906 V by 0.8 us, and then falls by 70 mV to 1.835 V by 2 us, which sets the ring's last drift. The pushing bench left its figure out at ss_hot_low and sf_hot_low, because its run at the corner's supply landed at 19.33 and 19.48 MHz, more than 1% from 20 MHz: its 1.6 us coarse runs end before the ring has settled there, so the VC that it interpolates for 20 MHz is off. These are the closure's work.

Faults on the layout
~~~~~~~~~~~~~~~~~~~~

The replica at double W was first planted in the layout under signoff, in a copy of the tree at commit b31ef70 with the layout form of tests/faults/replica_double_w.patch, and ``fails = "spec:swing_high"``:

- With ``build = "make reduced"``, ``signoff extract`` of ring_vco stopped with "the layout does not match the schematic: XREPLICA_XM5 is nfet_g5v0d10v5 W=2.4 L=2.5 in the schematic and W=4.8 L=2.5 in the layout" and wrote no netlist, so the build failed, which signoff reported as no catch.
- With ``build = "make build/gds/ring_vco.gds"``, which redraws the layout alone, signoff's fault run judged swing_high on the reduced netlist that signoff/vco.toml names, still the clean block's, and the row passed with 381.724 mV at ss_hot_low as on the clean block. signoff reported that no item of spec:swing_high went from pass to fail.

signoff therefore judges no spec row on a layout that fails LVS, and both faults are held to LVS of ring_vco. In the run above every fault was caught: ibias_left_on by spec:powerdown_current (2012 nA at sf_hot_low), pair_ring_cut by ``make rings`` on ring_vco, metal_spacing_cut by drc (KLayout's m2.2 at 52.135, -52.52 um), unequal_pair_routes by ``make routes`` on ring_vco's N1P and N1N, replica_double_w by LVS (M5's W 4.8 um against 2.4 um) and vtoi_open by LVS (PM unmatched). The schematic forms of the two spec faults fail nothing now: in ``signoff run`` of commit b31ef70 (8 cores, not timed) signoff reported that no item of spec:swing_high/schematic or spec:tuning_high/schematic went from pass to fail, because with a layout it judges every row on the extraction alone.

Run time
~~~~~~~~

The run above took 30 min 24 s. The table sets it against the plan's budget table. The benches' times are the sums over their runs' folders of the time from each deck to its post script's output.

.. list-table::
   :header-rows: 1

   * - Item
     - Plan
     - This run
   * - ahead of signoff: install, unit tests, build with the router, make check and the sweeps
     - 6 core-minutes, about 4 minutes on 2 cores
     - 4 min 30 s (unit tests 2 min 0 s)
   * - DRC, LVS and extraction of every cell and of ring_vco
     - 8 core-minutes
     - drc 29 s; lvs and pex 2 min 56 s, beside the benches
   * - tune bench, 5 corners
     - 11 core-minutes
     - 12.9 core-minutes (2 min 25 s to 2 min 43 s a corner)
   * - swing bench, 40 samples
     - 18 core-minutes
     - 24.6 core-minutes (about 37 s a sample)
   * - powerdown, pushing and jitter, 5 corners
     - 8 core-minutes
     - 5.3 core-minutes; jitter not built
   * - model bench
     - 2 core-minutes
     - not built
   * - spec faults on the tune bench, two at once
     - 13 minutes of tail
     - none: the two are held to LVS
   * - faults, two at once
     - 4 minutes of tail
     - 3 min 49 s for all six
   * - whole run on 2 cores
     - about 45 minutes
     - 30 min 24 s (signoff 25 min 50 s)

The run is 14 minutes under the plan's 45. The jitter and model benches and the closure's runs are still to come, so the tune bench's coarse pass and windows were not cut.

Matching repairs
----------------

MiM pairs in one column
~~~~~~~~~~~~~~~~~~~~~~~

tests/cases/mim/two_pairs.toml is four capacitors of six 4.85 um units, two pairs (P1 and N1, P2 and N2), each with a unit in every column of a point-symmetric pattern of four rows by six, inside a dummy ring. Each drawing below was extracted alone by ``signoff extract``, as tests/test_mim.py does, and judged by ``python -m wurlay.checks.pair_caps``. The first and the last three rows are the drawers of commits c021b96, 24615b1 and ebfe7c0; the others are the steps between, drawn from the working tree.

.. list-table::
   :header-rows: 1

   * - Strips in each column
     - P1, N1 (fF)
     - Apart
     - P2, N2 (fF)
     - Apart
   * - in bar order from the left, each ending on its own bar (c021b96)
     - 56.63, 64.05
     - 11.58%
     - 65.14, 57.70
     - 11.43%
   * - nested about the column's centre
     - 56.63, 56.93
     - 0.52%
     - 64.79, 65.17
     - 0.58%
   * - nested and centred between the ties
     - 56.16, 57.19
     - 1.80%
     - 64.79, 65.17
     - 0.58%
   * - nested, a pair's strips ending on its outer bar
     - 57.92, 57.21
     - 1.23%
     - 66.44, 66.25
     - 0.29%
   * - nested, centred, a pair's strips ending on its outer bar (24615b1)
     - 57.45, 57.47
     - 0.03%
     - 66.43, 66.24
     - 0.28%
   * - the same, spread over the column (ebfe7c0)
     - 56.28, 56.38
     - 0.17%
     - 60.07, 59.88
     - 0.31%

In bar order every P strip but one had its partner on one side only, and N1's strip ran one bar further than P1's, beside E's. Nesting the pairs about the column's centre gave each strip the same neighbours along the array. What was left came from two sources. A strip that ends on its own bar leaves its partner running on alone for one bar pitch, and the outer strips were 300 nm from the left neighbour's ties in the ring row and 1.5 um from their own. The drawer therefore centres a column of two or more strips between those ties and ends both strips of a pair that share a column on the outer of their two bars. Spreading the strips over the column lowers the coupling between the two strips of a pair, which acts twice across a differential node (Closure after extraction, below).

cd_array, in its pattern of that time (one capacitor a column, 14 and 13 units), was extracted in the same way:

.. list-table::
   :header-rows: 1

   * - Drawer
     - n1p, n1n
     - n2p, n2n
     - OUTP, OUTN
   * - c021b96
     - 36.92, 37.14 fF (0.59%)
     - 37.01, 37.18 fF (0.48%)
     - 49.72, 49.86 fF (0.28%)
   * - 24615b1
     - 36.91, 37.13 fF (0.61%)
     - 37.02, 37.19 fF (0.47%)
     - 49.88, 50.35 fF (0.95%)
   * - ebfe7c0
     - 36.95, 37.17 fF (0.58%)
     - 37.04, 37.22 fF (0.48%)
     - 48.10, 48.89 fF (1.63%)

Only cd_array's centre column holds two strips (OUTP and OUTN) in that pattern, and its five inner dummies tie on the right, beside OUTN's strip, while the column to its left holds one inner dummy. Centring a lone strip as well was tried and reverted: it took cd_array's OUTP and OUTN to 2.58% and mim_demo's TA and TB to 2.57% apart, where the lone strips at the 45 nm inset give 0.28% and 0.66%. mim_demo draws the same bytes as before. The closure after extraction replaced cd_array's pattern with one that holds a pair in every column (Closure after extraction, below).

Cuts of matched fingers
~~~~~~~~~~~~~~~~~~~~~~~

``python -m wurlay.checks.cuts`` runs in ``make check`` on every array, stage pair and leaf, 48 cells in all. In a run on commit 38218fa every cell passed with one group of equal counts. input_pair, crossed_pair and output_pair have 24 active fingers with 29 licons, 27 mcons and 1 via on each source and drain strip and 3 gate licons on each head of two gates. tests/test_cuts.py drops one drain licon from each of input_pair's two devices in turn, one shared source licon, one mcon and one licon of a gate head, and each is reported with the finger and both counts. A head whose size occurs once in its group has nothing to be compared with, so a cut dropped there is not caught: tail_mirror's middle-row head of 38 gates, bias_level's head, sequence_stacks' head of three and cascodes_reference's heads of 12 and 26, and every leaf of a single device.

Strap refusal and the VCO scripts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A supply strap refused over a placed cell's metal now names the pin labelled there, as in "VDD's strap touches met2 of pair at (1710,-160;1970,160), pin pair/OUTN, which is no VDD pin", or says that the metal is unlabelled; tests/test_router.py holds both messages. vco/leaves.py holds the flattened schematic, the partition into cells and the leaves' tables, which vco/schematic.py and vco/blocks.py both import, so the scripts depend one way (blocks on schematic on leaves), which tests/test_blocks.py checks by importing each alone. Every cell, block netlist and record drawn at c021b96 with and without the move was byte-identical when built from the same folder.

Closure after extraction
------------------------

The block
~~~~~~~~~

Every bench now loads OUTP and OUTN with 100 fF, which the plan's next release budgets for the ASK switch network with its filter, the loop's limiter and their wiring, and stage 3 takes 12 Cd units where stages 1 and 2 take 14. cd_array was redrawn so that every column holds one pair, alternating down the column (manual, MiM cells). Drawn by the drawer of commit ebfe7c0 in the pattern of commit 4121495, extracted alone by ``signoff extract`` and judged by ``python -m wurlay.checks.pair_caps``, its pairs came 0.04%, 0.45% and 0.11% apart, with 59.5 to 61.0 fF on each net. With the strips of a column at the least pitch of 0.8 um, the same pattern put 30.0 fF between n1p and n1n and 65.2 fF on each; spread over the column (commit ebfe7c0) they share 16.8 fF. Coupling between the two nets of a stage node counts twice against the differential swing, and the sizing, which counts coupling as if to ground, leaves that to the delay factor.

The sizing reads the six stage nodes from ring_vco's reduced extraction. ``make sizing`` on the block drawn from the committed sizing writes the same file again (``make sizing-check``), so the layout, the schematic and the sizing agree. The table gives each node at tt as the sizing counts it.

.. list-table::
   :header-rows: 1

   * - Node
     - MiM
     - Load
     - Junctions
     - Extracted wiring
     - Total
   * - n1p, n1n
     - 700 fF
     - 
     - 17.9 fF
     - 171.7, 172.9 fF
     - 889.6, 890.8 fF
   * - n2p, n2n
     - 700 fF
     - 
     - 17.9 fF
     - 174.8, 174.4 fF
     - 892.7, 892.3 fF
   * - OUTP, OUTN
     - 600 fF
     - 100 fF
     - 17.9 fF
     - 180.7, 181.2 fF
     - 898.6, 899.1 fF

The sizing takes the mean, 893.9 fF, against its target of 896.7 fF, and keeps 14 units. The cells and routes put 171.7 to 181.2 fF of wiring on each node, where the benches' stand-ins had counted 156.4 to 174.1 fF. ``vco/delay_factor.py`` on the first tt run of the tune bench on the extracted block (``signoff sim``, on the working tree that became commit 4121495 while the sizing still had 1.672: band_4, 20.016 MHz at VC = 1.4193 V, I2 = 25.45 uA) gave 1.6876, which the sizing takes as 1.688. On the tt run of the ``.ci/run`` of commit b6119a2 it gave 1.6859 (band_4, 20.007 MHz at 1.4199 V).

Rows on the extracted block
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The extracted figures come from ``.ci/run`` of commit b6119a2 in a clean clone beside ../shared with an empty HOME under ``taskset -c 0,1``, which ended SIGNOFF PASS, and ``signoff sim`` of the same four benches on the build of the working tree that became commit 8a8c1c3 gave the same figures. The schematic figures come from ``signoff sim signoff/vco.toml tune swing pushing powerdown --schematic`` on that build, which runs build/spice/ring_vco.spice with neither wiring nor stand-ins.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic, worst
     - Extracted, worst
   * - tuning_low
     - at most 16 MHz
     - 14.56 MHz (ff_cold_high)
     - 11.72 MHz (ff_cold_high)
   * - tuning_high
     - at least 24 MHz
     - 33.84 MHz (ss_hot_low)
     - 28.14 MHz (ss_hot_low)
   * - swing_low
     - at least 340 mV
     - 363.64 mV (ff_cold_high)
     - 346.96 mV (ff_cold_high)
   * - swing_high
     - at most 460 mV
     - 409.14 mV (ss_hot_low)
     - 384.63 mV (ss_hot_low)
   * - swing_mc_low
     - at least 340 mV
     - 380.94 mV (sample 40)
     - 361.42 mV (sample 27)
   * - swing_mc_high
     - at most 460 mV
     - 411.21 mV (sample 28)
     - 397.00 mV (sample 19)
   * - supply_current
     - at most 250 uA
     - 154.40 uA (ss_hot_low)
     - 175.53 uA (sf_hot_low)
   * - startup
     - at most 2 us
     - 0.94 us (ff_cold_high)
     - 1.49 us (ss_hot_low)
   * - powerdown_current
     - at most 1000 nA
     - 12.00 nA (sf_hot_low)
     - 12.01 nA (sf_hot_low)
   * - linearity
     - at most 10%
     - 3.84% (fs_cold_high)
     - 1.07% (ss_hot_low)
   * - supply_pushing (stretch)
     - at most 3 %/V
     - 2.45 %/V (ss_hot_low)
     - 3.03 %/V (ss_hot_low)
   * - startup_fast (stretch)
     - at most 0.5 us
     - 0.94 us (ff_cold_high)
     - 1.49 us (ss_hot_low)

Every binding row holds on the extraction at the five corners and over the 40 samples. The tightest is swing_low at ff_cold_high, 6.96 mV above its limit. The extraction lowers the swing by 17 to 25 mV and slows the start-up by 0.3 to 0.8 us against the schematic, which has no wiring at all. The tune bench's frequencies at ss_hot_low were left out before the closure, because its coarse runs at VC of 2 V and above still slowed down in their windows (count and ``.meas`` 0.52% to 0.85% apart against the bench's 0.5%), so the coarse pass now measures from 1.8 to 2.8 us, the in-band runs from 1.8 to 2.4 us, and the pushing bench's seek from 1.6 to 2.2 us and its three supplies from 1.8 to 3.3 us. The pushing row is measured at all five corners again, and misses its stretch limit at ss_hot_low by 0.03 %/V.

The aim of a swing within 380 to 420 mV is not met: the extraction spans 346.96 to 384.63 mV at the corners and 361.42 to 397.00 mV over the samples. Three attempts lowered the replica's current, each in a copy of the reduced netlist and the LVS netlist, run by ``signoff sim ... tune``. Each raised the swing, and each broke the oscillation at ff_cold_high with VC at 0.5 and 0.75 V, where VBN's loop relaxes with periods 100 to 146 ns apart, so the replica keeps 26 fingers and a 3 uA sink.

.. list-table::
   :header-rows: 1

   * - Replica current
     - Swing at the corners
     - ff_cold_high at VC = 0.5 V
   * - 26/24 of the tail less 3 uA (kept)
     - 346.96 to 384.63 mV
     - 11.72 MHz, 352.7 mV
   * - 25/24 of the tail less 3 uA
     - 372.42 to 409.41 mV
     - count and ``.meas`` 4.83% apart, 583 mV
   * - 26/24 of the tail less 4 uA
     - 373.91 to 407.14 mV
     - no regular oscillation
   * - 26/24 of the tail less 3.5 uA
     - 362.59 mV at ff_cold_high, 382.67 to 392.42 mV at tt (those two corners only)
     - no regular oscillation

Spec faults on the layout
~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff extract`` still writes no netlist of a layout that differs from its schematic: the former vtoi_open, which cut MCAS's drain in the drawer alone, stopped ``make reduced`` at vtoi with "the layout does not match the schematic: in the layout, port PM lacks 1 nfet_g5v0d10v5 source/drain". Both spec faults therefore now change the layout and the schematic alike: replica_double_w gives M5 a sizing entry of eight fingers that stage_loads' pattern and the schematic both take, and vtoi_open puts MCAS's drain on a net of its own in the schematic that the drawer follows. Each rebuilds with ``make reduced``, passes LVS, and is judged on the extracted block. In runs of the tune bench at tt and ss_hot_low on a copy with each patch, replica_double_w gave a swing of 1221 mV at tt, and vtoi_open tuning_high of 9.48 MHz at tt and 7.67 MHz at ss_hot_low. In the ``.ci/run`` of commit b6119a2 signoff's fault check caught both: replica_double_w on swing_high, with 1221 to 1425 mV at three corners and no in-band run at the other two, and vtoi_open on tuning_high, 7.67 to 11.72 MHz at the five corners. The other four faults were caught as before, six of six in 715 s.

Corner crossings
~~~~~~~~~~~~~~~~

``signoff sim tests/cases/crossings.toml tune powerdown`` at the four crossings, on the reduced extraction of the build of the working tree that became commit 8a8c1c3, which the ``.ci/run`` of commit b6119a2 matched figure for figure at the five corners:

.. list-table::
   :header-rows: 1

   * - Crossing
     - tuning_low
     - tuning_high
     - swing
     - supply current
     - startup
     - powerdown
   * - ss_cold_low
     - 9.11 MHz
     - 42.94 MHz
     - 373.5 to 375.8 mV
     - 161.9 uA
     - 1.23 us
     - 1.34 nA
   * - ff_hot_low
     - 9.58 MHz
     - 36.59 MHz
     - 363.3 to 374.6 mV
     - 169.0 uA
     - 1.12 us
     - 5.56 nA
   * - ss_hot_low_caplow
     - 9.35 MHz
     - 33.89 MHz
     - 369.9 to 383.9 mV
     - 152.6 uA
     - 1.30 us
     - 1.96 nA
   * - ff_cold_high_caphigh
     - 9.58 MHz
     - 47.32 MHz
     - 359.7 to 366.6 mV
     - 206.9 uA
     - 0.96 us
     - 1.86 nA

Every binding row holds at every crossing, and none sets a new worst case: the five corners' worst figures stay ff_cold_high's swing and ss_hot_low's tuning_high and start-up. Linearity stays under 0.64%.

Power-down current
~~~~~~~~~~~~~~~~~~

With EN low the sequence's logic stays powered, so every gate leaks through its off device. An operating point of the reduced extraction at sf_hot_low, with every device's drain current printed, gives 12.01 nA from VDD, of which each inverter, nand or nor of the sequence whose output is high carries about 0.95 nA through its off nMOS (two fingers of 0.5 um by 0.5 um), a gate with two such nMOS in parallel 1.9 nA, and no bias or ring device more than 0.25 nA. The nMOS leak at 85 C in the sf corner: one off nFET of 1 um by 0.5 um at 2.8 V leaks 0.48 nA, and two fingers of 0.5 um leak 0.95 nA, because the leakage of a narrow finger does not scale with its width. The sub-block split of commit b747568 drew the logic's nMOS as two 0.5 um fingers where the schematic had one of 1 um, which accounts for the rise from 6.6 to 11.9 nA then. It stays 83 times under the 1000 nA limit.

Run time
~~~~~~~~

``.ci/run`` of commit b6119a2, in a clean clone beside ../shared with an empty HOME under ``taskset -c 0,1``, ended with status 0 and SIGNOFF PASS in 43 min 33 s, 1101 tests passed. The table sets the benches against the plan's budget, each the sum over its runs' folders of the time from the deck to its post script's output.

.. list-table::
   :header-rows: 1

   * - Item
     - Plan
     - This run
   * - tune bench, 5 corners
     - 11 core-minutes
     - 17.8 core-minutes (214 s a corner)
   * - swing bench, 40 samples
     - 18 core-minutes
     - 26.8 core-minutes (40 s a sample)
   * - powerdown and pushing, 5 corners
     - 8 core-minutes
     - 5.8 core-minutes
   * - faults, with the two spec faults on the tune bench
     - 17 minutes of tail
     - 11 min 55 s for all six
   * - whole run on 2 cores
     - about 45 minutes
     - 43 min 33 s (spec 25 min 46 s)

The tune bench grew by its later windows. The model bench and its fault came after this run, so the timed runs of the tune bench were then shortened: the first and last in-band runs last 4.65 us with their window from 4.05 us, and the restart ends at 6.65 us, which takes 6 us from each corner. On the build of commit 5296333 the five corners gave the same tuning, swing and settling figures with the shorter windows as with the longer (``signoff sim ... tune``).

The VCO's views
---------------

LEF abstract
~~~~~~~~~~~~

``make lef`` writes build/lef/ring_vco.lef from ring_vco's GDS: SIZE 257.46 by 269.95 um with ORIGIN at the layout's lower-left corner, eight pins (VDD and VSS with their met1 rails and met2 spines, the six signal pins on their met2 pads) and the rest of li1 to met4 as obstructions, merged per layer. signoff's lef check passed on it (size, 8 pins, 0 pieces of metal under no PIN or OBS) in the run below. Three broken copies of the file were each refused by the same check, one item each: the met1 obstructions left out (1,753 pieces of metal under no PIN or OBS), ORIGIN at 0 0 (a shape outside SIZE), and OUTP and OUTN swapped (a pin off its net's met2).

Pins of the device cells
~~~~~~~~~~~~~~~~~~~~~~~~

nfet_load and pfet_pair take ``met2_pins = true``: D, G and S each cross the ring on met2 to a pad on a router node, as the arrays' pins do, drawn by the same code in ``wurlay.mos``. Both cells stay clean in DRC and match in LVS, and their outlines grew to 70.5 and 71.1 um2 with the pads. tests/test_router.py routes a net to nfet_load's G, which the router refused before for want of a free node on the pin. The other 71 cells of ``make cells`` drew the same bytes as before.

Behavioural model
~~~~~~~~~~~~~~~~~

``make fit-model`` on the sign-off run of the ``.ci/run`` of commit b6119a2 wrote vco/model/params.va, whose frequency fits the 20 coarse runs (tt, ss_hot_low, ff_cold_high and sf_hot_low at VC = 0.5 to 2.5 V in 0.5 V steps) with an rms error of 0.73%. The model bench ran it beside the extracted block at VC = 0.75, 1.25, 1.75 and 2.25 V (``signoff sim signoff/vco.toml tune model`` on the build of commit 5296333, 6 cores):

.. list-table::
   :header-rows: 1

   * - Corner
     - Frequency error
     - Settling-time error
   * - tt
     - 1.33% (0.75 V)
     - 11.3% (0.75 V)
   * - ss_hot_low
     - 0.89%
     - 15.4% (0.75 V)
   * - ff_cold_high
     - 0.24%
     - 29.2% (0.75 V)
   * - sf_hot_low
     - 1.94% (0.75 V)
     - 9.7%
   * - fs_cold_high, not fitted
     - 2.90% (2.25 V)
     - 14.5% (0.75 V)

The frequency holds within 3% at every corner, the corner left out of the fit included. The settling time does not hold within 10%: the block's, by the tune bench's rule, moves irregularly with VC, 1.263 us at 0.75 V and 0.789 us at 1.25 V at ff_cold_high, while the model's follows only the corner (0.85 to 0.89 us there). Three more fits were computed on the tune bench's coarse runs without building them into the model: least squares over the corner, the offset current's share and the frequency (worst 25% at the bench's points), each corner's mean over the fitted runs (worst 32%), and linear interpolation in VC between the fitted runs (worst 23%, ff_cold_high at 1.25 V). The block's own settling time moves by 43% between points 0.25 V apart (0.881 and 1.258 us at ss_hot_low, 1.0 and 1.25 V) and by 60% over 0.5 V (1.263 and 0.788 us at ff_cold_high, 0.75 and 1.25 V), so no model smooth in VC holds 10% between the fitted points, and the model_restart row stays on the pending list as out of reach.

At tt and the VC that gives 20 MHz on the extracted block (band_4 of the tune bench, 1.4199 V, 20.007 MHz and 376.1 mV), the model by hand: the knee lies at vt0 = 0.9198 V, the drive is 0.0685 ln(1 + e^(0.5002 / 0.0685)) = 0.5002 V, the V-to-I part 22.08 MHz/V x 0.5002 V / (1 + 0.5002 / 10.87) = 10.56 MHz, and with the offset's 9.553 MHz the frequency is 20.11 MHz, 0.52% above the block. The swing is sw0 + swf (f - 20 MHz) = 377.5 - 0.12 = 377.3 mV, 0.3% above the block. The neighbouring in-band runs lie 5.7% apart in frequency, and a swing halved would be 50% off. tests/test_model.py holds the compiled model's transient at tt and VC = 1.5 V to the fit's formula within 0.2%, its swing within 0.1% and its current with EN low within 0.1%.

signoff's fault check planted tests/faults/model_gain.patch (the gain kv 5% high) in the final run below.
