Results
=======

ring_vco is a replica-bias ring VCO for SKY130, three source-coupled delay stages of the kit's g5v0d10v5 devices with MiM capacitors on the stage nodes. wurlay draws it from array, MiM and sub-block cells, and signoff judges its rows on the block's reduced extraction with 100 fF on each output. The datasheet that ``make datasheet`` writes carries the block's figures against the specification: the worst figure and corner of every row with typical values, f(VC), swing, start-up, supply current, the mismatch histogram, area and outline, the model's errors and jitter. The results below are those of the cells and of the studies and checks that the datasheet does not carry, each from the latest run that made it. Earlier figures are kept in git's history. Unless another setting is given, a ``.ci/run`` below was made in a fresh clone with an empty HOME under ``taskset -c 0,1``.

Device cells
------------

The standalone device cells were run through ``signoff run signoff/vco.toml`` (signoff 1.6c) on commit 56787ca, on 8 cores after ``make all``. Each was clean in the kit's KLayout deck and in Magic's full rules and matched its netlist in LVS with sizes. Run alone from a configuration in build/times/ that lists one cell, DRC took 3.1 to 4.0 s a cell over cells of 2.8 to 69 um2. nfet_load and pfet_pair have since been given guard rings (see Guard rings).

=========  ===============  ==========  =======================
Cell       Devices matched  Area (um2)  Wiring capacitance (fF)
=========  ===============  ==========  =======================
nfet_min   1                2.80        0.548
pfet_min   1                3.62        1.05
nfet_odd   2                4.35        1.15
pfet_odd   3                9.77        3.45
pfet_wide  2                68.6        22.3
=========  ===============  ==========  =======================

``make sweep`` draws the specs of tests/cases/drawer_sweep/ into build/sweep/ and runs ``signoff run tests/cases/drawer_sweep.toml --only drc,lvs``, and CI runs it as well. With the drawer of commit 56787ca all twelve devices below were clean in both decks and matched in LVS. Where the tap below a row does not reach the top of the diffusion, the drawer adds a second tap above the drain bus, and it refuses fingers wider than 25 um.

==========  ======  ======  =======
Device      W (um)  L (um)  Fingers
==========  ======  ======  =======
nFET, pFET  0.425   0.505   2
nFET, pFET  1.235   0.55    3
nFET, pFET  5       20      1
pFET        0.42    0.5     5
nFET        0.42    0.5     6
nFET        0.765   1.005   7
nFET, pFET  25      0.5     2
pFET        0.43    3.335   1
==========  ======  ======  =======

Matched arrays
--------------

In ``.ci/run`` of commit 15cd37d each array cell was clean in both decks and matched its netlist in LVS with sizes, and ``make check`` printed the centroid and neighbour figures below from the GDS. input_pair's count includes its four end dummies, which sit on TAIL with their gates on VDD and are listed in its netlist. LVS dropped the shorted dummies of the other two cells. tests/test_matching.py holds both checks to hand values on tests/cases/arrays/interdigitated.toml.

===========  ===============  =====================================  ===========================================================
Cell         Devices matched  Centroid offset (nm)                   Neighbours
===========  ===============  =====================================  ===========================================================
input_pair   28               0.00 (M1 and M2 at (5605, -11410) nm)  24 active fingers in 2 rows at a 780 nm pitch, none missing
stage_loads  28               0.00 (all seven at (22385, -4010) nm)  28 active fingers in 2 rows at 2780 nm, none missing
tail_mirror  110              0.00 (all five at (85745, -6720) nm)   110 active fingers in 3 rows at 4280 nm, none missing
===========  ===============  =====================================  ===========================================================

Cuts of matched fingers
~~~~~~~~~~~~~~~~~~~~~~~

``python -m wurlay.checks.cuts`` runs in ``make check`` on every array, stage pair and leaf, 48 cells in all. In a run on commit 38218fa each cell passed with one group of equal counts. input_pair, crossed_pair and output_pair each have 24 active fingers, with 29 licons, 27 mcons and 1 via on each source and drain strip and 3 gate licons on each head of two gates. tests/test_cuts.py removes in turn a drain licon from each of input_pair's two devices, a shared source licon, an mcon and a licon of a gate head, and requires each to be reported with the finger and both counts. A head whose size occurs once in its group has nothing to be compared with, so a cut dropped there is not caught. Such heads are tail_mirror's middle-row head of 38 gates, bias_level's head, sequence_stacks' head of three, cascodes_reference's heads of 12 and 26, and the leaves of a single device.

MiM arrays
----------

The kit's MiM model at the nominal corner gives 2 fF/um2 over (W + 0.15 um) (L + 0.15 um), which is 50 fF for the 4.85 um unit. tests/test_mim.py computes each capacitor by hand from the capm rectangles in the GDS and measures it with a 1 MHz AC run of the cell's netlist at tt. In ``.ci/run`` of commit a421961 the two agreed within 0.001 fF on mim_demo and cd_array, where the test allows 2%. Both cells were clean in both decks and matched in LVS with sizes, and LVS dropped the dummy units, whose plates are both on VSS.

In ``.ci/run`` of commit 0334b0f ``make mim-checks`` found both MiM cells as their records give them, with no difference from the spec, and each active unit had a unit on each side at a pitch of 5.69 um along both axes. ``make sweep`` ran both checks on the four cells of tests/cases/mim_sweep/ (the smallest unit of 1.25 by 1 um, a 3 by 2 um unit whose W and L LVS must compare the right way round, the largest unit of 30 by 30 um, and a pattern of interleaved columns), and all four passed at pitches from 2.09 by 1.84 um to 30.84 by 30.84 um. In the unit tests of that run each of the four planted faults in tests/cases/mim/ failed with the lines that its case names, and mim_demo as drawn passed both checks. The unit drawn into TB fails the centroid check alone, since every unit keeps its four neighbours.

Pair capacitance
~~~~~~~~~~~~~~~~

tests/cases/mim/two_pairs.toml is four capacitors of six 4.85 um units forming two pairs (P1 and N1, P2 and N2), with a unit of each in every column of a point-symmetric pattern of four rows by six inside a dummy ring. Each drawing below was extracted alone by ``signoff extract``, as tests/test_mim.py does it, and judged by ``python -m wurlay.checks.pair_caps``.

=======  ===============================================================================  ============  ======  ============  ======
Drawer   Strips in each column                                                            P1, N1 (fF)   Apart   P2, N2 (fF)   Apart
=======  ===============================================================================  ============  ======  ============  ======
c021b96  in bar order from the left, each ending on its own bar                           56.63, 64.05  11.58%  65.14, 57.70  11.43%
24615b1  nested about the column's centre, centred between the ties, a pair's strips      57.45, 57.47  0.03%   66.43, 66.24  0.28%
         ending on its outer bar
ebfe7c0  as in 24615b1, spread over the column                                            56.28, 56.38  0.17%   60.07, 59.88  0.31%
=======  ===============================================================================  ============  ======  ============  ======

In bar order all P strips but one had their partner on one side only, and N1's strip ran one bar further than P1's. Nesting the pairs about the column's centre gives each strip the same neighbours along the array. A strip that ends on its own bar leaves its partner running on alone for one bar pitch, and the outer strips lay 300 nm from the left neighbour's ties in the ring row and 1.5 um from their own. The drawer therefore centres a column of two or more strips between those ties and ends both strips of a pair that share a column on the outer of their two bars. Spreading the strips over the column lowers the coupling between the two strips of a pair, which acts twice across a differential node.

cd_array was extracted and judged in the same way. The first row is ``signoff extract`` of the cell at commit da4c116, before the pins of each pair were put on neighbouring columns. The next three are the drawers of commits c021b96, 24615b1 and ebfe7c0 in the pattern of that time, one capacitor a column with 14 and 13 units.

=======  ====================  ====================  ====================
Drawer   n1p, n1n (fF)         n2p, n2n (fF)         OUTP, OUTN (fF)
=======  ====================  ====================  ====================
da4c116  30.55, 31.44 (2.8%)   28.90, 26.25 (9.2%)   25.96, 26.55 (2.2%)
c021b96  36.92, 37.14 (0.59%)  37.01, 37.18 (0.48%)  49.72, 49.86 (0.28%)
24615b1  36.91, 37.13 (0.61%)  37.02, 37.19 (0.47%)  49.88, 50.35 (0.95%)
ebfe7c0  36.95, 37.17 (0.58%)  37.04, 37.22 (0.48%)  48.10, 48.89 (1.63%)
=======  ====================  ====================  ====================

The block's cd_array now holds one pair in every column, alternating down the column. Drawn by the drawer of commit ebfe7c0 in the pattern of commit 4121495 and judged in the same way, its pairs came 0.04%, 0.45% and 0.11% apart, with 59.5 to 61.0 fF on each net. With the strips of a column at the least pitch of 0.8 um, that pattern put 30.0 fF between n1p and n1n and 65.2 fF on each, and spread over the column as in commit ebfe7c0 the two share 16.8 fF.

The other cells with pairs also give each pair's pins on neighbouring columns, the first net on the left. The table compares each pair's two totals of extracted wiring capacitance (each net's C lines to every other net in Magic's netlist) at commit da4c116, by ``signoff extract`` of each cell, with those of ``make pair-caps`` in ``.ci/run`` of commit 0193dcb, which ran on 8 cores and was not timed.

================  ================  ============  =====  ============  =====
Cell              Pair              Before (fF)   Apart  After (fF)    Apart
================  ================  ============  =====  ============  =====
input_pair        OUTP, OUTN        29.85, 26.48  11.3%  30.23, 30.32  0.30%
input_pair        INP, INN          22.48, 24.67  8.9%   25.05, 25.06  0.05%
stage_loads       OUTP1, OUTN1      11.45, 15.16  24.5%  24.17, 24.23  0.24%
stage_loads       OUTP2, OUTN2      15.43, 15.73  1.9%   28.09, 28.10  0.04%
stage_loads       OUTP3, OUTN3      16.02, 16.39  2.3%   28.89, 28.89  0.01%
load_pair         OUTP, OUTN        7.77, 5.73    26.2%  11.22, 11.29  0.61%
stage_demo        OUTP, OUTN        38.56, 33.18  14.0%  42.50, 42.51  0.02%
mim_demo          TA, TB            7.59, 6.16    18.7%  11.92, 11.84  0.66%
cd_demo           n1p, n1n          (new)                65.79, 67.09  1.95%
cd_demo           n2p, n2n          (new)                70.78, 70.97  0.26%
cd_demo           OUTP, OUTN        (new)                84.32, 84.61  0.34%
vtoi_pair         D, CG (drains)    6.99, 9.03    22.6%  11.85, 11.91  0.52%
vtoi_pair         VD, X (gates)     10.70, 12.23  12.6%  14.69, 14.69  0.01%
replica_amp_pair  D, O1 (drains)    12.29, 16.64  26.1%  26.23, 26.29  0.23%
replica_amp_pair  VREF, RI (gates)  23.00, 27.28  15.7%  35.30, 35.30  0.00%
sequence_pair     D, CO (drains)    6.99, 9.03    22.6%  11.85, 11.91  0.52%
sequence_pair     RI, VREF (gates)  10.70, 12.23  12.6%  14.69, 14.69  0.01%
================  ================  ============  =====  ============  =====

The before figures of load_pair, stage_demo, mim_demo and the three sub-block pairs come from a clone of commit da4c116, summed by the check's rule for the same pairs. The balance is bought with wire. Each paired net carries more capacitance than before, and stage_loads' outputs 9 to 13 fF more, because each line now starts at its channel's first via. cd_demo's n1 pair is the closest to the limit. Its two routes have equal lengths and cuts, and the difference comes from their neighbours, since n1p's route is the outermost and the router does not even out fringe. The pins, bars and shields grew the outlines in the same run: cd_array from 86.19 by 55.57 um (4,790 um2) to 86.19 by 59.42 um (5,121 um2), input_pair from 459 to 499 um2, stage_loads from 688 to 719 um2, load_pair from 204 to 213 um2 and mim_demo from 660 to 743 um2.

Guard rings
-----------

In ``.ci/run`` of commit a95fcb4 the five ringed cells were clean in both decks, matched their netlists in LVS with sizes and were extracted, and ``make rings`` found in each one closed ring of the right kind, with one hole, around every diffusion. Against the sign-off run of commit c41b40b, which drew tap strips in place of the rings, the added wiring capacitance lies almost all on the ring's net (VDD in input_pair rose from 63.0 to 80.9 fF). The stage nodes moved by less than 0.2 fF, input_pair's OUTP and OUTN from 23.47 and 21.51 to 23.55 and 21.61 fF and each output of stage_loads by 0.01 fF, so the rings leave the sizing's node capacitance as it was.

===========  ============  ===================================
Cell         Ring          Hole (um)
===========  ============  ===================================
nfet_load    p-tap on VSS  (-0.37, -0.585) to (11.78, 2.665)
pfet_pair    n-tap on VDD  (-0.37, -0.495) to (3.78, 10.665)
input_pair   n-tap on VDD  (-0.37, -24.64) to (13.695, 1.82)
stage_loads  p-tap on VSS  (-0.37, -9.44) to (48.455, 1.42)
tail_mirror  n-tap on VDD  (-0.37, -16.055) to (174.375, 1.42)
===========  ============  ===================================

In the same run ``make sweep`` drew the six specs of tests/cases/ring_sweep/, and each was clean in both decks, matched in LVS and passed the ring check. They are the smallest nFET (hole 1.81 by 1.61 um), three pFET fingers ending on a drain strip, the widest pFET finger (25 um), which the ring alone keeps within the latch-up reach, a 20/0.5 pFET with its n-well and ring on VBN, and two-row nFET and pFET arrays, the latter on VBN. nfet_load and pfet_pair now take ``met2_pins = true``, so D, G and S cross the ring on met2 to pads on router nodes, and the ring sweep draws two device cells with such pins. No named run of these forms is recorded yet.

Router
------

The block's router straps supplies, refuses overlapping placements and evens side-by-side pairs by stubs. In ``.ci/run`` of commit 74189de supply_demo and branch_demo were clean in both decks and matched in LVS with sizes, and ``make routes`` and ``make pair-caps`` gave the figures below. In branch_demo OUTP was routed first and OUTN followed it, and OUTP then took a stub of three steps (1.38 um) on met1 from the left load's lower pin, which the record lists under ``detours``. Without stubs the router refuses that placement, which tests/test_router.py shows.

===========  ==========  =================  ==============  =====  ==============  =========
Cell         Area (um2)  Pair               Lengths (um)    Cuts   C (fF)          Apart (%)
===========  ==========  =================  ==============  =====  ==============  =========
supply_demo  2,989.7     each OUTPk, OUTNk  7.360, 7.360    2, 2   42.545, 42.554  0.02
branch_demo  2,134.7     OUTP, OUTN         35.420, 35.420  6, 6   58.870, 58.226  1.09
===========  ==========  =================  ==============  =====  ==============  =========

In the same run ``make sweep`` routed the pairs field, signoff's DRC found it clean, and the routes check passed its six pairs, 32.66 to 82.80 um long with 3 to 7 vias, the two nets of each within one step. In ``.ci/run`` of commit 708c853 the field was found clean by KLayout and Magic DRC, and the routes check passed its two pairs, 28.52 and 18.40 um long with four vias each. The fields' cells of pins hold no device, so LVS cannot match them. tests/test_router.py extracts both fields with klayout instead, and in the run of commit 74189de each net's pins, the supplies' pads included, were on one net and no two nets were joined. A supply strap refused over a placed cell's metal names the pin labelled there, as in "VDD's strap touches met2 of pair at (1710,-160;1970,160), pin pair/OUTN, which is no VDD pin", or reports the metal as unlabelled. tests/test_router.py holds both messages.

``make route-benchmark`` routes each case in a process of its own. It was run three times in the working checkout of commit 3aca8eb under ``taskset -c 4,5`` while nothing else ran on those cores, and the table gives the middle of the three times. Peak memory is the process's largest resident size. The field is 100 by 100 tracks (46 um square) with 22 nets of two or three pins, two mirrored pairs and eight blocks of met1 and met2, drawn from a fixed seed. The pairs field is 100 by 100 tracks with six blocks, six pairs whose pins lie on neighbouring columns with the first net left (three of three pins a net, three of four), twelve other nets of two or three pins, and VDD and VSS as met1 straps along rows 96 and 4 over five pads each. Its pairs took 25 steps of stubs (Q0 10, Q3 5, Q5 10), four of its pair nets (P4, Q4, P5 and Q0) were routed at a cut price of 80, and P2 and Q2 came out equal with Q2 routed first and P2 following it.

==========  ===========  =====  =================  ========  =================
Case        Nets routed  Pairs  Grid steps routed  Time (s)  Peak memory (MiB)
==========  ===========  =====  =================  ========  =================
stage_demo  2            1      32                 0.02      84.5
field       26           2      1815               0.35      84.7
pairs       24           6      2441               2.64      86.3
==========  ===========  =====  =================  ========  =================

``bench/pair_trials.py``, which ``make route-benchmark`` also runs, routes input_pair's outputs to two load_pairs at 600 placements drawn from seed 20261224. Each load lies above or below the pair with its outline at least 3 um from the others, so each output is a net of three pins. The table gives how the router of the same runs took each placement. The router of commit 6cf7745, run on the same 600 placements with the same cells, routed the 510 of the first row and refused the other 90. No placement was routed equal by the second net following the first without stubs.

=============================================================  ==========
Way                                                            Placements
=============================================================  ==========
side by side at the cut price of 20                            510
side by side at other cut prices                               11
evened by stubs (2, 3 or 4 steps on 44, 18 and 8 placements)   70
refused, the cut counts unequal every way                      9
=============================================================  ==========

Sub-block cells
---------------

Every device of ring_vco is drawn in one of its layout cells, seven of them sub-blocks that vco/blocks.py draws from arrays and MiM arrays and routes. In ``.ci/run`` of commit b747568 all 21 cells then built passed lock, drc, lvs and pex, and ``make check`` passed with the coverage check in it. The fingers and units are those that ``make coverage`` counted in Magic's netlist of each cell, dummies left out, and they equal the schematic's at every kind and size. Kept dummies are the ``XDUMMY`` lines that the cells' netlists for LVS take from their leaves. The cells' areas with the block's supply bars and port pads are summed under Block assembly. vco/leaves.py holds the flattened schematic, its partition into cells and the leaves' tables, so the scripts depend one way (blocks on schematic on leaves), which tests/test_blocks.py checks by importing each alone. The cells, block netlists and records drawn at commit c021b96 with and without that move were byte-identical when built from the same folder.

================  =================  =================  ============  ============
Cell              Schematic devices  Fingers and units  Leaves (MiM)  Kept dummies
================  =================  =================  ============  ============
bias              15                 40                 9             4
vtoi              12                 42                 9 (1)         6
replica_amp       10                 41                 7 (1)         6
replica_switches  7                  35                 6 (1)         2
sequence          62                 135                11 (1)        6
cascodes          6                  112                3             10
park              6                  12                 1             2
================  =================  =================  ============  ============

Block assembly
--------------

``vco/layout.py`` assembles ring_vco from its thirteen cells. The figures below come from ``.ci/run`` of commit c397a48 unless another run is named. ring_vco has no violation in the kit's KLayout deck or in Magic's full rules, and its 190 devices and 8 ports match build/schematic/ring_vco.spice, the netlist for LVS, with sizes. Magic's netlist of the block holds 950 devices, which the reduction merges to 408, and 4,998 fF of wiring. ``make dummies`` found the 48 dummies that the extraction keeps equal to the 48 that the netlist for LVS lists: 4 on each stage's tail, 2 on each of the mirror's five halves in the cascodes, 4 on each of the three amplifiers' tails, 2 on VREF beside the park switches, and 12 on the other off-rail nets of the smaller leaves.

=================================================  ==========
Part                                               Area (um2)
=================================================  ==========
outline, 257.46 by 269.95 um                       69,501
thirteen cells, by signoff's areas                 45,428
the same without cd_array, which lies over them    40,306
seven sub-blocks, of those                         34,457
=================================================  ==========

The rows' channels, the supplies' spines and the pads take the rest of the outline. The sub-blocks took 31,661 um2 before their supply bars and port pads. ``python vco/layout.py --cd-study`` on the same build estimates 84,800 um2 with cd_array above the pMOS row and 90,326 um2 with it left of the rows, so the array lies over them, and tests/test_layout.py holds both estimates to a hand calculation.

On commit c397a48's tree ``vco/layout.py`` drew the stage pairs and placed, strapped and routed the block's 30 nets in 36 s on one idle core (``taskset -c 3``). Each stage pair was routed side by side with its N net first and its P net following, at the cut price of 20. N1N took a stub of two steps on met1 and OUTP one of two steps. The routes check, which counts each output pad as a run of its net, gave:

==========  ==============  ==============================  ===================================================================
Pair        Length (um)     Cuts                            Layers (um)
==========  ==============  ==============================  ===================================================================
N1P, N1N    72.220, 72.220  7, 7 (vias)                     met1 57.500, met2 14.720; met1 58.420, met2 13.800
N2P, N2N    57.040, 57.500  8, 8 (6 vias and 2 mcons each)  li1 0.920, met1 33.580, met2 22.540; li1 0.460, met1 34.500, met2 22.540
OUTP, OUTN  91.760, 91.760  10, 10 (vias)                   met1 58.420, met2 33.340; met1 57.500, met2 34.260
==========  ==============  ==============================  ===================================================================

The rings check found 47 rings in ring_vco flattened, each closed around its diffusion, 70 in all. crossed_pair and output_pair each pass the gates, centroid, neighbour, rings and pair-capacitance checks on their own, with 0.30% on the drains and 0.05% on the gates.

Sizing from the extraction
--------------------------

The sizing reads the six stage nodes from ring_vco's reduced extraction. ``make sizing`` on the block drawn from the committed sizing writes the same file again, which ``make sizing-check`` holds, so the layout, the schematic and the sizing agree. The benches load OUTP and OUTN with 100 fF, the plan's next-release budget for the ASK switch network with its filter, the loop's limiter and their wiring, and stage 3 takes 12 Cd units where stages 1 and 2 take 14. The table gives each node at tt as vco/sizing.toml of commit 4121495 counts it.

==========  ========  =========  ==============  =====================  ============
Node        MiM (fF)  Load (fF)  Junctions (fF)  Extracted wiring (fF)  Total (fF)
==========  ========  =========  ==============  =====================  ============
n1p, n1n    700                  17.9            171.7, 172.9           889.6, 890.8
n2p, n2n    700                  17.9            174.8, 174.4           892.7, 892.3
OUTP, OUTN  600       100        17.9            180.7, 181.2           898.6, 899.1
==========  ========  =========  ==============  =====================  ============

The sizing takes the mean, 893.9 fF, against its target of 896.7 fF, and keeps 14 units. The benches' wiring stand-ins had counted 156.4 to 174.1 fF a node, against the 171.7 to 181.2 fF that the cells and routes put there. The sizing counts coupling as if to ground, so coupling between the two nets of a stage node, which counts twice against the differential swing, is left to the delay factor. ``vco/delay_factor.py`` on the first tt run of the tune bench on the extracted block (``signoff sim`` on the working tree that became commit 4121495, while the sizing still had 1.672) found band_4 at 20.016 MHz and VC = 1.4193 V with I2 = 25.45 uA, and gave 1.6876, which the sizing takes as 1.688. On the tt run of ``.ci/run`` of commit b6119a2 it gave 1.6859 (band_4, 20.007 MHz at 1.4199 V).

Swing aim
~~~~~~~~~

The project aims for a swing within 380 to 420 mV at every corner and sample. In ``.ci/run`` of commit b6119a2 the extraction spans 346.96 to 384.63 mV at the corners and 361.42 to 397.00 mV over the 40 samples, so the aim is not met. Three attempts lowered the replica's current, each in a copy of the reduced netlist and of the netlist for LVS, run by ``signoff sim ... tune``. Each raised the swing and broke the oscillation at ff_cold_high with VC at 0.5 and 0.75 V, where VBN's loop relaxes with periods 100 to 146 ns apart, so the replica keeps 26 fingers and a 3 uA sink.

=============================  ==============================================================  =======================================
Replica current                Swing at the corners                                            ff_cold_high at VC = 0.5 V
=============================  ==============================================================  =======================================
26/24 of the tail less 3 uA    346.96 to 384.63 mV                                             11.72 MHz, 352.7 mV
25/24 of the tail less 3 uA    372.42 to 409.41 mV                                             count and ``.meas`` 4.83% apart, 583 mV
26/24 of the tail less 4 uA    373.91 to 407.14 mV                                             no regular oscillation
26/24 of the tail less 3.5 uA  362.59 mV at ff_cold_high and 382.67 to 392.42 mV at tt only    no regular oscillation
=============================  ==============================================================  =======================================

Reduced netlists
----------------

``make reduced`` writes the reduced netlist of every array cell and of cd_array with equal fingers merged, and signoff's LVS and pex checks passed on them in ``.ci/run`` of commit 080a4e1. The device counts are those of the reduced files' first lines. ring_vco's reduction is given under Block assembly.

===========  ===============  =======  ============================================================
Cell         Magic's devices  Reduced  Merged instances (m)
===========  ===============  =======  ============================================================
tail_mirror  116              8        26, 24, 24, 24, 12, and dummies 3 and 2; one dummy alone
input_pair   28               5        12, 12, and dummies 2; two dummies alone, with unequal areas
stage_loads  32               10       4 (seven devices), and dummies 2
load_pair    12               5        4, 4, and dummies 2
cd_array     135              135      none, because MiM units are kept as they are
===========  ===============  =======  ============================================================

In tests/test_reduce.py a 4 us step of tail_mirror's reference current and a step of input_pair's gates gave the same node voltages before and after reduction, to the 7 digits that ngspice printed, and an AC run of input_pair's gain from 1 kHz to 1 GHz agreed within 0.1% (identically with tightened tolerances). Timed five times on one core (``taskset -c 6``, ngspice's own analysis time, 2026-12-23, the middle of five), the tail_mirror step took 2.06 s on Magic's netlist, 0.146 s on the reduced one and 0.096 s on the five mirror devices alone as the schematic writes them. input_pair's step took 0.476 s and 0.101 s. The reduced cell thus costs about 1.5 times the schematic's form, from its kept dummies and wiring capacitors, and Magic's about 21 times.

Second simulations
------------------

``signoff sim`` of the tune, swing, pushing and powerdown benches on the build of the working tree that became commit 8a8c1c3 gave the same figures as ``.ci/run`` of commit b6119a2. ``signoff sim signoff/vco.toml tune swing pushing powerdown --schematic`` on that build runs build/spice/ring_vco.spice with neither wiring nor stand-ins, and against it the extraction lowers the swing by 17 to 25 mV and slows the start-up by 0.3 to 0.8 us. After the run of commit b6119a2 the tune bench's timed runs were shortened. The first and last in-band runs last 4.65 us with their window from 4.05 us, and the restart ends at 6.65 us, which takes 6 us from each corner. On the build of commit 5296333 the five corners gave the same tuning, swing and settling figures with the shorter windows as with the longer (``signoff sim ... tune``).

tests/test_bench_points.py repeats a swing and a pushing figure by plain transients. In a run of it in the working checkout of commit 43670b7, on the schematic, sample 1 put point_20 at VC = 1.32703 V, the VC that signoff's sample 1 also found, and the circuit without mismatch gave 19.164 MHz at that VC. The pushing figure is the bench's at tt, and the transients were run at its VC at 3.2, 3.3 and 3.4 V, giving 19.9605, 19.9952 and 20.0286 MHz by ``.meas`` over 20 periods.

=============================  ===========  ================================
Figure                         Bench        Plain transient, ``.meas``
=============================  ===========  ================================
sample 1, point_20, swing      396.90 mV    396.93 mV over the same window
sample 1, point_20, frequency  19.9968 MHz  19.9976 MHz over the same window
pushing at tt                  1.7046 %/V   1.7045 %/V
=============================  ===========  ================================

Corner crossings
----------------

CI runs the five corners. The four crossings below were run by ``signoff sim tests/cases/crossings.toml tune powerdown`` on the reduced extraction of the build of the working tree that became commit 8a8c1c3, which ``.ci/run`` of commit b6119a2 matched figure for figure at the five corners. Each binding row holds at all four crossings, and none sets a new worst case, so the worst figures stay ff_cold_high's swing and ss_hot_low's tuning_high and start-up. Linearity stays under 0.64%.

====================  ========================  ==========  ===========  ==============  =======  =======  =========
Crossing              Process, VDD, T, R and C  tuning_low  tuning_high  Swing           Current  Startup  Powerdown
                                                (MHz)       (MHz)        (mV)            (uA)     (us)     (nA)
====================  ========================  ==========  ===========  ==============  =======  =======  =========
ss_cold_low           ss, 2.8 V, -20 C, high    9.11        42.94        373.5 to 375.8  161.9    1.23     1.34
ff_hot_low            ff, 2.8 V, 85 C, low      9.58        36.59        363.3 to 374.6  169.0    1.12     5.56
ss_hot_low_caplow     ss, 2.8 V, 85 C, low      9.35        33.89        369.9 to 383.9  152.6    1.30     1.96
ff_cold_high_caphigh  ff, 3.6 V, -20 C, high    9.58        47.32        359.7 to 366.6  206.9    0.96     1.86
====================  ========================  ==========  ===========  ==============  =======  =======  =========

Faults caught
-------------

``signoff extract`` writes no netlist of a layout that differs from its schematic, so a spec fault planted in the layout alone stops the build. Both spec faults therefore change the layout and the schematic alike. replica_double_w gives M5 a sizing entry of eight fingers that stage_loads' pattern and the schematic both take, and vtoi_open puts MCAS's drain on a net of its own in the schematic, which the drawer follows. Each rebuilds with ``make reduced``, passes LVS and is judged on the extracted block. ``.ci/run`` of commit 94cbac3 caught all seven faults in 629 s:

===================  ==========================================================================================
Fault                Caught by
===================  ==========================================================================================
ibias_left_on        powerdown_current, 2012 nA at sf_hot_low
pair_ring_cut        ``make rings``, which printed ``FAIL rings build/gds/ring_vco.gds``
metal_spacing_cut    drc, KLayout's m2.2 at (52.135, -52.52) um in ring_vco
unequal_pair_routes  ``make routes``, which printed ``pair N1P, N1N is unequal``
vtoi_open            tuning_high, 7.67 MHz at ss_hot_low and at most 11.72 MHz at the five corners
replica_double_w     swing_high, with no in-band swing printed at two corners
model_gain           model_frequency, 4.74% at sf_hot_low (the model's gain kv 5% high)
===================  ==========================================================================================

Power-down current
------------------

With EN low the sequence's logic stays powered, so each gate leaks through its off device. An operating point of the reduced extraction at sf_hot_low, with each device's drain current printed, gives 12.01 nA from VDD. Each inverter, nand or nor of the sequence whose output is high carries about 0.95 nA through its off nMOS (two fingers of 0.5 um by 0.5 um), a gate with two such nMOS in parallel 1.9 nA, and no bias or ring device more than 0.25 nA. At 85 C in the sf corner one off nFET of 1 um by 0.5 um at 2.8 V leaks 0.48 nA and two fingers of 0.5 um leak 0.95 nA, because the leakage of a narrow finger does not scale with its width. The sub-block split of commit b747568 drew the logic's nMOS as two 0.5 um fingers where the schematic had one of 1 um, which accounts for the rise at sf_hot_low from 6.6 to 11.9 nA in that run. The current stays 83 times under the 1000 nA limit.

The VCO's views
---------------

LEF abstract
~~~~~~~~~~~~

``make lef`` writes build/lef/ring_vco.lef from ring_vco's GDS. SIZE is the block's outline with ORIGIN at the layout's lower-left corner, the eight pins are VDD and VSS with their met1 rails and met2 spines and the six signal pins on their met2 pads, and the rest of li1 to met4 is given as obstructions merged per layer. signoff's lef check compares the size, the pins and any metal under no PIN or OBS. In ``.ci/run`` of commit 94cbac3 it passed on ring_vco: 257.46 by 269.95 um, 8 pins and no piece of metal under no PIN or OBS.

Behavioural model
~~~~~~~~~~~~~~~~~

``make fit-model`` on the sign-off run of the ``.ci/run`` of commit b6119a2 wrote vco/model/params.va, whose frequency fits the 20 coarse runs (tt, ss_hot_low, ff_cold_high and sf_hot_low at VC = 0.5 to 2.5 V in 0.5 V steps) with an rms error of 0.73%. The model bench ran it beside the extracted block at VC = 0.75, 1.25, 1.75 and 2.25 V (``signoff sim signoff/vco.toml tune model`` on the build of commit 5296333, 6 cores). The table gives the worst error at each corner, with its VC where it was recorded.

========================  ===============  ====================
Corner                    Frequency error  Settling-time error
========================  ===============  ====================
tt                        1.33% (0.75 V)   11.3% (0.75 V)
ss_hot_low                0.89%            15.4% (0.75 V)
ff_cold_high              0.24%            29.2% (0.75 V)
sf_hot_low                1.94% (0.75 V)   9.7%
fs_cold_high, not fitted  2.90% (2.25 V)   14.5% (0.75 V)
========================  ===============  ====================

The frequency holds within 3% at all five corners, the corner left out of the fit included. The settling time does not hold within 10%. The block's settling time, by the tune bench's rule, moves irregularly with VC, 1.263 us at 0.75 V and 0.789 us at 1.25 V at ff_cold_high, while the model's follows only the corner (0.85 to 0.89 us there). Three more fits were computed on the tune bench's coarse runs of the same sign-off run and not built into the model, as the three attempt records of model_restart describe: least squares over the corner, the offset current's share and the frequency (worst 25% at the bench's points), each corner's mean over the fitted runs (worst 32%), and linear interpolation in VC between the fitted runs (worst 23%, ff_cold_high at 1.25 V). No model smooth in VC holds 10% between the fitted points, so the model_restart row stays on the pending list as out of reach.

At tt and the VC that gives 20 MHz on the extracted block (band_4 of the tune bench in ``.ci/run`` of commit b6119a2, 1.4199 V, 20.007 MHz and 376.1 mV), the model by hand: the knee lies at vt0 = 0.9198 V, the drive is 0.0685 ln(1 + e^(0.5002 / 0.0685)) = 0.5002 V, the V-to-I part 22.08 MHz/V x 0.5002 V / (1 + 0.5002 / 10.87) = 10.56 MHz, and with the offset's 9.553 MHz the frequency is 20.11 MHz, 0.52% above the block. The swing is sw0 + swf (f - 20 MHz) = 377.5 - 0.12 = 377.3 mV, 0.3% above the block. The neighbouring in-band runs lie 5.7% apart in frequency, and a swing halved would be 50% off. tests/test_model.py holds the compiled model's transient at tt and VC = 1.5 V to the fit's formula within 0.2%, its swing within 0.1% and its current with EN low within 0.1%.

Jitter
------

The jitter bench (``bench/jitter.py``) runs ring_vco's reduced extraction at the VC that gives 20 MHz, with each conducting device's drain-current noise injected as seeded sources. At tt, 58 of the block's 207 MOS devices carry at least 10 nA with at least 50 mV across them and get sources. The off devices, the sequence's logic at rest and the switches that are fully on are left out.

Noise sources
~~~~~~~~~~~~~

trnoise does not repeat in ngspice 45. Two runs of one deck with a trnoise current source into 1 kOhm gave waveforms that differed by as much as the noise itself under each of ``setseed 5`` followed by ``reset``, ``set rndseed=5`` in .spiceinit and ``-D rndseed=5``, and two transients in one process after ``setseed 5`` and ``reset`` each differed too. Under gdb, ngspice called srand with its process id at start-up, before it read the deck, and its source fills trnoise's Gaussian pool then. trrandom draws from the generator that ``setseed`` sets: two processes of the same trrandom deck with ``setseed 5`` wrote the same bytes. The bench therefore builds its sources from trrandom, white noise as one value held for 1 ns and flicker noise as a Voss sum of held values (doc/manual.rst, Benches).

tests/test_jitter.py measures the sources on a second simulation, a periodogram of their ngspice waveform into 1 Ohm. A white source set to 2e-24 A^2/Hz read within 5% of it between 5 and 60 MHz, and a flicker source set to 1e-17 / f A^2/Hz within 20% over 0.3 to 10 MHz. The same seed wrote the same bytes twice and seed 2 did not.

Five corners
~~~~~~~~~~~~

``.ci/run`` of commit 94cbac3 (the run in Run time below) gave:

============  ======  ===============  ======================  ==============================================
Corner        VC (V)  Frequency (MHz)  Period jitter (ps rms)  Bench time (s)
============  ======  ===============  ======================  ==============================================
tt            1.4214  20.030           42.02                   224, with the doubled run and the run at zero
ss_hot_low    1.7936  19.899           36.31                   85
ff_cold_high  1.2046  19.924           51.77                   87
sf_hot_low    1.6729  19.944           40.23                   91
fs_cold_high  1.3061  19.966           50.92                   94
============  ======  ===============  ======================  ==============================================

Every corner holds the stretch row's 100 ps with a margin of 48% or more. The cold corners are the worst because at 20 MHz they carry the least tail current with the smallest swing, so the charge on each node, q_max below, falls further than the noise density. The bench time is the span of the run's folder on 2 cores shared with the other benches; each transient of 12.7 us with its sources took about 75 s of it.

At tt the bench ran the same sources doubled and at zero. Doubled, the sources raised the jitter to 83.27 ps, 1.982 times (window 1.5 to 2.7, row jitter_doubling), and at zero it fell to 0.727 ps, 0.017 of the figure (at most 0.2, row jitter_floor). The run at zero keeps its sources so that it takes the same time steps; an earlier form of the bench that left them out, run by ``signoff sim`` on the working tree before commit fb4056c, stepped at 1 ns and read a floor of 19.9 ps, 0.47 of the figure, so the floor is the time step's and not the circuit's.

Spread over seeds
~~~~~~~~~~~~~~~~~

``signoff sim`` of the jitter bench at tt with seeds 1 to 5 (``--seed N``), on the working tree of commit fb4056c, gave 42.02, 41.82, 39.82, 42.31 and 43.01 ps: a mean of 41.80 ps, a standard deviation of 1.20 ps (2.9%) and a range of 3.19 ps (7.6% of the mean). The sample standard deviation of 200 periods has a relative standard error of 1/sqrt(2 x 199), 5.0%, which the spread does not exceed. The doubled runs took the same seeds and gave ratios of 1.982 to 1.999, and every run without sources gave 0.727 ps. The ratio's spread, under 1%, lies far inside the doubling window of 1.5 to 2.7, which would also hold a doubled run with a seed of its own, whose ratio would move by about 4% at one standard deviation. Seed 1 at tt gave 42.0173 ps in the seed study, again in a later ``signoff run --only spec`` on the same build, and in the ``.ci/run`` above, which built everything afresh in a clean clone.

Hand estimate
~~~~~~~~~~~~~

The period jitter of a ring from white noise follows from its impulse sensitivity function ("Jitter and Phase Noise in Ring Oscillators", A. Hajimiri, S. Limotyrakis and T. H. Lee, IEEE Journal of Solid-State Circuits, 1999, the section on timing jitter from the impulse sensitivity function). A node of capacitance C whose voltage swings with amplitude A holds a charge q_max = C A, and white current noise of one-sided density S at the node makes the phase diffuse by Gamma_rms^2 S / (2 q_max^2) per second, where Gamma_rms is the rms of the node's impulse sensitivity function. Over one period T the period varies by sigma_T^2 = T sum(Gamma_rms^2 S / (2 q_max^2)) / omega_0^2, summed over the ring's nodes.

At tt and 20.03 MHz each of the six stage nodes carries the channel noise of its pair device, 1.738e-24 A^2/Hz, and of its load, 1.245e-24 A^2/Hz (the bench's devices.txt of the run above), so S = 2.983e-24 A^2/Hz. The node capacitance is 893.9 fF (``vco/sizing.toml``, from the reduced extraction), and the tune bench's band_4 at 20.007 MHz in the same run gave a differential swing of 376.1 mV peak to peak, so each node swings with A = 94.0 mV and q_max = 84.0 fC. The waveforms are near sines, so Gamma_rms = 1/sqrt(2). Each node adds 105.6 rad^2/s, the six 633.4 rad^2/s, and over T = 49.92 ns

    sigma_T = sqrt(633.4 x 49.92e-9) / (2 pi x 20.03e6) = 44.7 ps

against 42.02 ps from the bench, 6% apart. The estimate leaves out the tail and mirror noise (3.686e-24 and 0.851e-24 A^2/Hz), which at balance splits equally between a stage's two nodes and so moves them together; counted in full as half on each node it would give 59.3 ps, an upper bound.

Run time
--------

``.ci/run`` of commit 94cbac3, in a clean clone beside ../shared with an empty HOME under ``taskset -c 0,1``, ended with status 0 in 40 min 59 s, and 1200 tests passed. Its verdict was ``SIGNOFF OPEN``, because model_restart is unmet and listed as out of reach. Each bench's time is the sum over its runs' folders of the span of the files in the folder. The jitter bench costs more than the plan gave it, and the run still ends 4 minutes inside the plan's 45, so no window or coarse pass was cut.

==================================================  ==================  ========================================================
Item                                                Plan                .ci/run of commit 94cbac3
==================================================  ==================  ========================================================
tune bench, 5 corners                               11 core-minutes     12.1 core-minutes (146 s a corner)
swing bench, 40 samples                             18 core-minutes     20.8 core-minutes (31 s a sample)
powerdown, pushing and jitter, 5 corners            8 core-minutes      14.5 core-minutes, jitter 9.7 (85 to 94 s a corner, tt 224 s)
model bench, 5 corners                              2 core-minutes      3.5 core-minutes
faults, with the spec faults on their benches       17 minutes of tail  10 min 29 s for all seven
whole run on 2 cores                                about 45 minutes    40 min 59 s (spec 26 min 4 s)
==================================================  ==================  ========================================================
