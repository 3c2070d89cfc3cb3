Design review
=============

These are the faults found in the plan before any block was built, each with the fix that the plan took and the test or run that must show it. A covering test that does not exist yet is marked "no", and the part that it belongs to is listed in signoff/pending.

Plan review
-----------

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - 1
     - powerdown bench: an ideal IBIAS source that stays on with EN low forces 2 uA through the open switch and reads about 2000 nA against the 1000 nA limit
     - high
     - the bench's reference current follows EN and is fed from VDD, and V(IBIAS) is asserted within the rails with EN low
     - powerdown bench at 5 corners, and the planted case fault:ibias_left_on, which must read about 2 uA and fail
     - yes
   * - 2
     - replica loop at tt and fs_cold_high, 16 MHz: with MS1's well on VDD the body effect pushes A1's output to its floor, VBN stays high and the swing drops to 0.21 to 0.31 V, which would also hide the replica double-W fault
     - high
     - MS1 in its own n-well on VBN, rings on any net, A1's output range checked by the sizing script at every corner and band edge
     - vco/sizing.py range check, tune bench swing rows, fault:replica_double_w
     - partly: the sizing script's range check, the tune bench's swing rows, and rings on any net (the ring sweep draws a pFET with its n-well and ring on VBN); fault:replica_double_w is planted on the schematic and caught on swing_high there, and must move to the layout generator
   * - 3
     - array ``DABBAD``: a dummy with source and drain on the bulk shares diffusion with A's drain and shorts a stage output to a rail
     - high
     - dummy gate tied off, dummy source and drain on the shared strip's net, arrays end on source strips where the source is the bulk
     - LVS of every array cell, an array test that traces each dummy's terminals
     - yes: LVS of input_pair, stage_loads and tail_mirror, and tests/test_array.py, which traces every dummy of the array cells and the planted cases on klayout's extracted netlist
   * - 4
     - clean checkout: the model would be fitted, and the datasheet built, from a sign-off run that does not exist at make time, and a model fitted and checked at tt passes by construction
     - high
     - fitted parameters committed with their generator and run, fitting outside CI, the model checked at VC points and corners not used in the fit, the datasheet built after signoff run
     - model bench in CI, CI from a clean clone
     - no
   * - 5
     - tune bench at ff_cold_high: 16 to 24 MHz spans about 0.19 V of VC, so a uniform sweep leaves one or two in-band points and the line fit reads 0%
     - high
     - a coarse pass, then seven or more points placed by frequency, and the bench fails with fewer than five in-band points
     - tune bench at 5 corners, fit tests on two and four points, which must fail
     - yes
   * - 6
     - tune bench at VC = 0.5 V and the V-to-I open fault: with no oscillation a failed .meas voids the run or the post script crashes, and a crossing count on noise reports a false frequency
     - high
     - a point oscillates only with five cycles above 50 mV, .meas is used only there and listed in may_fail, and with nothing oscillating the bench prints values that fail both tuning rows
     - post-script tests on no oscillation, one cycle and noise alone, fault:vtoi_open
     - partly: the post-script tests, and fault:vtoi_open planted on the schematic and caught on tuning_high there; it must move to the layout generator
   * - 7
     - CI on 2 cores: the budgets add to about 76 core-minutes, and the two spec faults rerun the five-corner tune rows
     - high
     - a budget table with faults and the model bench, about 9 s a point, a whole run timed under taskset on 2 cores, windows and point counts cut first
     - the timed 2-core run in doc/results.rst, Run time
     - yes; .ci/run of commit 94cbac3 with every bench and all seven faults on the extracted block took 40 min 59 s under taskset -c 0,1, with no window or point count cut
   * - 8
     - start-up with a 1 us bias time constant in a 3 us window: the final swing taken from the run's own end reads 1.93 us where the truth is 2.30 us
     - medium
     - final values from a window at least three times the limit after EN or a long run, a settling time near the window's end fails, drift printed
     - settle-time tests on a slow exponential and on a run that never settles
     - yes
   * - 9
     - start-up from power-down: VBN comes up before I2, the loads drain the parked nodes in about 90 ns and the ring restarts from its balanced point
     - medium
     - VBN held low and the park closed until the replica drain first reaches VREF, a start-up budget sizes the loops
     - tune bench's t_settle at 5 corners, a start-up run that records the first crossing after release
     - partly: t_settle at 5 corners; the bench does not print the first crossing after release
   * - 10
     - swing_mc_low at tt: a nominal swing of 360 to 370 mV, 50 fF more on stage 3 and 3.4% mismatch sigma put the worst of 40 samples near 332 mV
     - medium
     - typical swing centred on 400 mV with the I1:I2 finger ratio, stage 3's Cd reduced by the load, MI1 and M12 at 60 um2 or more, A1's inputs at 20 um2 or more
     - swing bench with 40 samples
     - yes: the swing bench on 40 fixed-seed samples at tt, judged on the schematic until the layout exists, with MI1 at 104 um2, M12 at 96 um2 and each of A1's inputs at 80 um2; the worst sample gave 386.3 mV, 46.3 mV above the limit, and the sigma at the three points was 5.4 to 6.6 mV (doc/results.rst, Swing over mismatch and supply pushing)
   * - 11
     - pushing at 3.3 V: with the divider's gates on VDD, Vd moves by about 6 mV/V, about 2.7%/V of frequency
     - low
     - the divider's gates driven from a level that does not follow VDD
     - pushing bench at 5 corners
     - yes: the pushing bench at 5 corners, judged on the schematic until the layout exists, with the divider's gates on the bias's level VG; it gave 1.52 to 2.26%/V against the stretch row's 3%/V (doc/results.rst, Swing over mismatch and supply pushing)
   * - 12
     - ss_hot_low at 24 MHz: the 2/2.5 load needs VBN of 2.6 V, a five-transistor A1 clamps VBN near 2.3 V and the swing reaches 568 mV
     - high
     - VBN's ceiling computed from the chain at the hot corners with 50 mV to spare, wider loads or a two-stage A1, the corner spread measured again at a load that meets the ceiling
     - vco/sizing.py ceiling check, tune bench at ss_hot_low and sf_hot_low
     - yes; on ring_vco's reduced extraction in .ci/run of commit b6119a2, VBN's headroom at ss_hot_low was 260 mV and every swing row held (the tune bench's vbn_headroom_mv and the datasheet's specification table)
   * - 13
     - centring tt on 400 mV puts ff_cold_high at 319 to 336 mV, and an 8:9 ratio cannot be drawn if every device must have equal fingers
     - high
     - centre the midpoint of the corner spread, ratioed mirrors with a declared ratio and the centroid check kept
     - swing rows at 5 corners, a test of an 8:9 mirror's centroids
     - yes: the swing rows at 5 corners, and tests/test_matching.py on tests/cases/arrays/mirror_8_9.toml, with the refusal of counts that break the ratio in tests/test_array.py
   * - 14
     - start-up stretch: VBN climbs from 0 after release with the loads off, and the ring step alone takes about 0.14 us
     - low
     - boosted pull-up until the replica drain falls back through VREF, park released at that second crossing
     - tune bench's t_settle
     - yes
   * - 15
     - area stretch: about 130 MiM units of 50 fF and their dummies take 5,900 to 6,700 um2
     - low
     - the Cd array placed over the device rows on met3 and met4
     - the area row
     - no

Second review
-------------

The four cases below were found by reading the plan and the specification. Cases 1 to 3 concern the power-down and restart logic and the pins of the ring VCO. They were found before the VCO existed and were not simulated then. The schematic now follows each rule, and the tune bench holds it at every corner: its coarse pass must start the ring from EN at VC = 0.5 V and 2.5 V, and its restart run drops EN for 1 us and is timed from the second edge. Case 4 was shown by a short ngspice run, tests/cases/transient_noise.sp, in which one g5v0d10v5 stage gave a peak-to-peak spread of exactly 0 V over 1 us of transient while ``.noise`` gave 0.96 mV rms at its output.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Rule for the part
     - Covered by
     - Exists
   * - R1
     - ss_hot_low with VC = 2.5 V at EN rising: the loads need more VBN than the chain can give, the replica drain never falls back through VREF, the park is never released and the ring stays dead, while the tune bench drops the point and every row passes
     - high
     - release the park at the second crossing or a fixed delay after the first, whichever comes first
     - the tune bench, which must fail unless the ring starts from EN at VC = 2.5 V at every corner (case:restart_vc_high)
     - yes
   * - R2
     - EN low for 1 us, then high: nothing discharges the replica drain, so a level-sensing release fires early without I2, and an edge-sensing one never sees a first crossing and hangs
     - high
     - clamp the replica drain to VSS and reset the sequence logic while EN is low
     - a run, drop EN and restart case at every corner (case:restart_after_powerdown)
     - yes
   * - R3
     - the parking needs VREF while EN is low, but the reference block that supplies VREF is disabled with the VCO, so all six nodes sit at 0 V and the detector can step through both crossings before VREF is present
     - medium
     - VREF must be valid before EN rises and stay at 400 mV while EN is low, and only the IBIAS output is disabled with the VCO
     - the pin table of the VCO's datasheet and its benches (case:vref_during_powerdown)
     - yes, in the manual's pin table and every bench
   * - R4
     - jitter bench: ngspice adds no MOS noise to a transient run, so a plain deck reports only time-step error and passes whatever the circuit's jitter
     - medium
     - seeded trnoise current sources for the ring and bias devices, scaled to their .noise densities with flicker noise, and a check that the jitter doubles when their amplitude does
     - the jitter bench (finding 19 of the plan's review), and tests/test_transient_noise.py for the premise
     - yes; the jitter bench injects each conducting device's .noise density, flicker included, as seeded trrandom sources, because trnoise does not repeat under any seed in ngspice 45; in .ci/run of commit 94cbac3 the doubled sources raised the jitter 1.982 times and the run without them gave 0.017 of the figure at tt (doc/results.rst, Jitter)


Third review
------------

Once the schematic, the arrays and the MiM array had landed, they were measured on their own terms and the plan for the VCO's layout was read once more. Cases 20 and 21 come from the measurements, 22 to 26 from the reading.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - 20
     - every tune run: the bench had no 50 fF on OUTP and OUTN, so stage 3, one MiM unit short for that load, ran about 6% light, the frequency read 1.5 to 1.9% high and the swing 6 to 8 mV high at every corner, and the delay factor, the finger ratio and the replica sink had been chosen on the unloaded ring
     - high
     - every bench that runs the ring loads both outputs with 50 fF; the delay factor taken again on the loaded bench and the sizing run again
     - ``bench/loads.py`` on every deck in bench/ (tests/test_loads.py, with the planted decks in tests/cases/loads/), the tune and powerdown benches at 5 corners with the load, tests/test_vco_point.py on a loaded deck
     - yes
   * - 21
     - mim_demo with one ring dummy deleted beside an active unit passes DRC, LVS and the MiM centroid check, and with an active unit deleted the check reports one capacitor fewer and still passes
     - medium
     - the MiM check compares the capacitors and unit counts that it finds with the spec, and every active unit has a unit on each of its four sides
     - ``make mim-checks``: the MiM centroid check reads the cell's record beside the GDS and compares capacitors, unit counts, dummies and bottom net with it, and the MiM neighbour check; the planted cases in tests/cases/mim/ (a lost ring dummy, a lost active unit, a unit drawn into the other capacitor, a lost dummy inside cd_array), each failing, in tests/test_mim.py
     - yes
   * - 22
     - ss_hot_low at 24 MHz after layout: the schematic has no junction capacitance and no wiring, while the extracted cells add 80 to 96 fF a node, which moves VBN to about 2.47 V against the 2.49 V bar and tuning_high to about 25 MHz
     - high
     - each finger's areas and perimeters in the schematic, the cells' wiring and a route allowance in the sizing, the delay factor taken again on that schematic, VBN's headroom printed by the tune bench
     - ``vco/schematic.py`` writing every transistor's mean drain and source areas and perimeters, held within 5% of Magic's extraction of input_pair and stage_loads in tests/test_schematic.py; ``vco/sizing.py`` counting each node's junctions and its wiring in ring_vco's reduced extraction and choosing the Cd units on them, with ``make sizing-check`` comparing the committed sizing with a run on the same checkout's extraction; ``bench/loads.py`` refusing any capacitor inside the ring; the delay factor taken again on the extracted block by ``vco/delay_factor.py``; the tune bench's vbn_headroom_mv at 5 corners and the sizing's ceiling check
     - yes; the sizing reads each stage node from ring_vco's reduced extraction and make sizing-check holds it to a fixed point, with 171.7 to 181.2 fF of wiring a node; the benches carry no stand-in, and every row held on the extraction in .ci/run of commit b6119a2
   * - 23
     - the V-to-I opened or the replica at double W: no run in band and 20 MHz not bracketed, so the tune post script exited 1 at every corner, signoff voided the runs' figures, and the row became an error, which a fault check does not count as a catch
     - high
     - a post script exits non-zero only for unreadable input or a rail fault, and otherwise prints what it can and leaves out what depends on the missed condition
     - tests/test_tune_post.py, one case for each missed condition and the unreadable and rail exits; fault:replica_double_w and fault:vtoi_open planted in the layout's generators and the schematic alike and caught by signoff's fault check on the extracted block
     - yes; both faults change the layout and the schematic alike and were caught on swing_high and tuning_high on the extracted block in .ci/run of commit b6119a2
   * - 24
     - CI on 2 cores once the block is extracted: Magic keeps one device per finger, and a transient with every finger written out took five times as long, past the budget
     - high
     - sign off on the project's own reduction of Magic's netlist, parallel fingers merged and every capacitor kept, faults budgeted as a tail, the tune bench's coarse pass and windows cut first
     - ``wurlay/reduce.py``, run by ``make reduced`` after ``signoff extract`` on every array cell and cd_array, with ``extracted =`` in signoff/vco.toml so that signoff's LVS and pex checks hold the reduced netlists on every run; tests/test_reduce.py (device counts of tail_mirror and input_pair, a step and an AC run before and after reduction within 0.1%, a finger apart for each differing terminal, W, L or area, garbled and missing netlists refused); a timed 2-core run whenever a bench is added
     - yes; .ci/run of commit 94cbac3 with ring_vco's reduced extraction and every bench, the jitter bench included, took 40 min 59 s under taskset -c 0,1 (doc/results.rst, Run time)
   * - 25
     - a wrong model fit with CI green: signoff runs only benches whose figures a row names, and no row names the model bench's
     - medium
     - the project's own rows in signoff/vco.toml for model_f_err_pct (at most 3%) and model_restart_err_pct (at most 10%)
     - the model bench in every sign-off run
     - partly; model_frequency holds within 3% at every corner, model_restart misses its 10% (pending vco:spec:model_restart)
   * - 26
     - the replica's capacitor given as one 31.5 um square, which the MiM drawer refuses, and a single unit with no dummy ring
     - low
     - the replica and timer capacitors drawn as arrays of units with their rings
     - their sub-block cells' DRC, LVS and MiM check
     - no (part:vco_layout)

Fourth review
-------------

With the rings and the router built, the plan for assembling ring_vco was read once more and the router was tried on trial placements of the built cells. Cases 27 to 31 come from the reading and those trials, 32 and 33 from measurements of the arrays' extraction.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - 27
     - placing cd_array in a routed cell: its pins were labels on met4 bars, which the router does not take, and OUTP's bar lay nested under n2n's, so it could leave only across the array
     - high
     - with ``met2_pins``, every strip runs the full column and past the sheet, each capacitor has a full-width met3 bar beyond capm.11 with a bottom-net shield bar outermost, and each bar drops through via2 to a met2 stub that ends in one pin row; met4 bars were given up, because bars on one side that do not nest can't all span the centre column, as six centred capacitors must
     - DRC and LVS of cd_array and mim_demo; the MiM centroid check failing a capacitor or bottom plate that reaches no met2 (tests/cases/mim/lost_via2.toml, cd_lost_via2.toml, lost_shield_via2.toml); cd_demo, which routes stage_loads' six outputs to cd_array's pins as three pairs and VSS on met2, clean in DRC and LVS
     - yes; the drops lie inside cd_array, so the routes check does not count them, and their balance is held by the pair-capacitance check
   * - 28
     - the replica at double W planted in the layout: the array drawer refuses two widths in stage_loads, so the fault would be a refused build and no catch
     - high
     - the fault doubles M5's fingers with a declared ratio, the V-to-I open is a cut in its sub-block's generator, and each layout fault rebuilds the GDS, the extraction and the reduction; tried under signoff, a layout that fails LVS gets no spec row judged on it (signoff extract writes no netlist of it, and a build without extraction leaves the row on the clean block's netlist), so both faults are held to LVS of ring_vco
     - tests/faults/replica_double_w.patch (M5 at eight fingers in stage_loads, centred, ratio declared) and tests/faults/vtoi_open.patch (MCAS's drain on a net of its own inside vtoi), each caught by signoff's fault check on lvs:ring_vco; the experiment in doc/results.rst, Faults on the layout
     - yes for LVS; the spec rows' form no (fault:replica_double_w_spec, fault:vtoi_open_spec, a 'tool:' reason)
   * - 29
     - LVS of ring_vco: the amplifiers' pairs, the cascodes and the divider keep off-rail dummies as devices, which the planned netlist left out
     - medium
     - ring_vco's LVS netlist is the schematic with the kept dummies of every placed cell, taken from the cells' own netlists
     - LVS of ring_vco through signoff against build/schematic/ring_vco.spice, which vco/layout.py writes with the 48 kept dummies of its cells; ``make dummies`` (vco/dummies.py) holds the dummies that Magic's extraction of the block keeps to that list, and tests/test_dummies.py and tests/test_layout.py hold the comparison and the renaming
     - yes
   * - 30
     - VDD and VSS by straps: every port of a placed cell must be on a net or exported, and straps drawn after routing are unseen by the router
     - medium
     - supplies are a key of the net list, their pins are not routed, the straps enter the grid as obstructions and the netlist joins them by name
     - supply_demo (three input_pairs on one VDD strap over their rings, their loads on one VSS strap below) and branch_demo (VSS straps on two loads joined through met2 and vias), both clean in DRC and LVS through signoff; tests/test_router.py builds both and refuses a supply pin that misses its strap (by name), a strap in pieces, over another net's pin or over other metal, and straps of two supplies that touch
     - yes
   * - 31
     - the CI budget as tabulated left out the layout faults' rebuilds and the fourth cheap fault, about 64 minutes on 2 cores in all
     - medium
     - the omitted items enter the table, and the benches' coarse passes, windows and point counts are cut, never the rows, corners or samples
     - the whole .ci/run timed under taskset -c 0,1 on a clean clone with the extracted block, every bench and every fault (doc/results.rst, Run time)
     - yes; 40 min 59 s at commit 94cbac3, the jitter and model benches and their rows included
   * - 32
     - the ring's pairs by this router: input_pair gave OUTN left of OUTP and stage_loads OUTPk left of OUTNk, so neither pair mode could join them
     - high
     - every cell gives a pair's pins on neighbouring columns, the first net left: the array drawer's and the MiM drawer's ``pairs`` key. Side by side, the router tries both orders at seven pairs of cut prices, then with the second net drawn to the first's flanks, and evens a pair with equal cuts by stubs of whole grid steps on its shorter net's own tracks before it refuses
     - tests/test_array.py (neighbouring columns, first net left, shields and the lines' order and span); the MiM pin order in tests/test_mim.py; stage_demo, cd_demo and supply_demo, whose pairs are routed alike; branch_demo, a pair of three pins a net off the pair's axis that takes a three-step stub, clean in DRC and LVS and passed by the routes check; tests/test_router.py's pairs of three and four pins off any axis, refused without stubs and routed with them, and a pair whose shorter net has no free track, refused with the reason
     - yes; ring_vco's three stage pairs are routed alike and passed by the routes check (doc/results.rst, Block assembly)
   * - overlap
     - two placements whose cells overlap were routed and written without a word, and only DRC and LVS of the routed cell failed
     - medium
     - placements whose drawn shapes overlap or touch on any layer are refused before routing, naming both instances, and nothing is written
     - tests/test_router.py (two nfet_odd placements two columns apart, and two made-up cells whose met1 only touches)
     - yes
   * - 33
     - the arrays' parasitics unmatched: extracted alone at commit da4c116, input_pair's OUTP carried 29.85 fF against OUTN's 26.48 fF, and stage_loads' OUTP1 11.45 fF against OUTN1's 15.16 fF, because the pin columns and lines had different neighbours on each side
     - medium for the library, low for this ring
     - each pair between bulk shields on neighbouring columns, its lines side by side in the other order on odd rows, every line from its channel's first via and the pair's two ending together; in the MiM arrays, pairs on neighbouring bar levels of equal length and pins between bottom-net pins
     - ``make pair-caps`` in ``make check``, on every cell with pairs (input_pair, stage_loads, load_pair, cd_array, mim_demo, stage_demo, cd_demo and the sub-blocks' three input pairs), with tests/test_pair_caps.py at 1.9% and 2.1% in both orders
     - yes; ring_vco's three stage pairs in Magic's netlist of the block, within 1% (doc/results.rst, Block assembly)

Schematic design
----------------

Designing the VCO's schematic turned up the cases below. Each was fixed in the schematic, and the last column names what now holds it.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Fix
     - Held by
   * - S1
     - restart run of the tune bench: when EN fell, the IBIAS switch's gate pulled the floating pin about 0.25 V below VSS, and the tune bench's rail check failed at tt and ff_cold_high
     - the pin is tied to VSS while EN is low
     - the rail check on every tune run and on the powerdown bench
   * - S2
     - replica loop at the cold corners: M5 runs close to saturation, the replica drain's impedance rises and the loop with a single compensation capacitor rang
     - a two-stage A1 with a Miller capacitor and a triode nulling resistor, and 2 pF on the replica drain
     - the tune bench's settle and drift figures at five corners
   * - S3
     - ss_hot_low above 24 MHz: a five-transistor A1 reached its output ceiling, its gain fell and VBN crept for about 1 us, so the coarse runs' two frequency counts disagreed by more than 0.5%
     - the two-stage A1, whose output reaches close to VDD
     - the sizing script's a1_high and ceiling checks, f_check_pct at five corners
   * - S4
     - A1 with a long, weak first-stage load: the second stage's gate sat far from the load's, which gave a systematic offset of tens of millivolts at ss_hot_low and moved the swing
     - the output stage sized at twice the load's W/L
     - the swing rows at five corners
   * - S5
     - the replica source against the tails: with the cascode line close to the mirror devices' saturation voltage, I1:I2 moved from 1.10 at tt to 1.19 at ff_cold_high, against the 1.08 of the finger ratio
     - a weaker cascode diode, so the mirror devices keep more headroom
     - the swing rows at five corners
   * - S6
     - the swing over the band and corners: with I1 = I2 the loads' curvature at a small overdrive narrowed the swing at the cold corners' low band edge to 275 to 310 mV in runs with an ideal replica amplifier
     - a 13:12 finger ratio and a 3 uA sink on the replica drain
     - the swing rows at five corners
   * - S7
     - stage gain at sf_hot_low, 24 MHz: with six fingers in each half of the pair an AC run of one stage gave less than 3
     - twelve fingers in each half, and a gain in the sizing script that counts the pair's output conductance
     - the sizing script's gain check, tests/test_vco_point.py against an AC run

Layout design
-------------

Drawing the matched arrays, the MiM arrays and the guard rings turned up the cases below.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Fix
     - Held by
   * - L1
     - a device with a drain of its own shares each drain strip only with its own fingers or with dummies on that drain, so in a row that ends on source strips it has an even number of fingers; MI1's 13 fingers and the single-finger loads and M5 could not be drawn with end dummies on the bulk, and a single finger pair per device gives no common centroid
     - the loads and M5 as four 0.6/2.5 fingers, the tail mirror as 1/4 fingers at twice the counts (MI1 26), with the sizing and the schematic benches run again; MI1's odd count of finger pairs is centred on the axis of a middle row that is its own mirror image
     - the array generator's refusals, the centroid check on stage_loads and tail_mirror, the tune and powerdown rows at five corners
   * - L2
     - input_pair's end dummies share strips with TAIL and have their gates on VDD, so they are off devices and not shorted ones, and LVS does not drop them
     - the cell's netlist lists each such dummy as a device, so LVS compares it and simulation sees its load on TAIL
     - LVS of input_pair, tests/test_array.py
   * - L3
     - top plates joined on met4 alone can't cross. With a strip along each column and bars beyond the array, a column that holds two capacitors in turn (``AB/BA``) or columns that interleave on both sides can't be joined, and the inner bars lie inside the outer ones, so their pins are not on the array's edge
     - each column serves at most two capacitors, one from each side, the columns nest along each side, and the generator refuses any other pattern; the Cd array is drawn in mirrored whole columns, and its pins are to be taken down to met2 beside the array by the VCO's layout
     - the MiM generator's refusals in tests/test_mim.py, the interleaved case of the MiM sweep, part:vco_layout
   * - L4
     - stage 3's 17 units per node: an odd count has its centroid on the array centre only in an array of odd columns and rows and with a unit off the mirrored pairs, so two mirrored columns of 9 can't hold it
     - cd_array is 13 by 9 units; C3P and C3N each give one unit of each of their columns to a dummy, two rows above or below the middle, and take one unit at an end of the centre column
     - the MiM centroid check on cd_array
   * - L5
     - a double guard ring, an n-tap ring inside a p-tap ring: the first ring check gave each diffusion only to the innermost ring that holds it, so it failed the outer ring as guarding no diffusion
     - every ring that holds a diffusion counts it, and only the innermost must be of the kind that guards it
     - the planted cases nested_ntap_inside, nested_ptap_inside and nested_wrong_inside in tests/cases/rings/
   * - L6
     - an array's ports were labelled on met2 lines inside its ring, where no route can reach them: the ring's met1 loop closes them off on met1, and a met2 approach from outside crosses the lines of other nets, such as the dummies' gate line on the bulk, which runs the whole width of the array
     - every port other than the bulk has a strap on a column of the router's grid that runs past the outermost lines to a via, and from there a met2 pin crosses the ring above and below and ends on a grid node outside it, where the port is labelled
     - stage_demo, routed from input_pair's lower pins to load_pair's upper pins, clean in DRC and matched in LVS with sizes
   * - L7
     - the sub-blocks' devices in arrays with end dummies: every single-finger device with its source on a rail (the logic, the switches, MVI, MN2, MCS, MS1, the VG diodes) ends a row on a drain strip, and a pair of single fingers (the amplifiers' inputs and loads, the divider) has no common centroid
     - the sizing splits each such device into two fingers of half the width, the amplifiers' pairs and loads into four fingers of a quarter, and the divider into two of half, keeping each W and L as a total; the sizing and the schematic benches were run again
     - the leaves' DRC and LVS through their cells, the centroid check on the matched leaves, ``make coverage``, the schematic's rows in the sign-off run of this change
   * - L8
     - the schematic's buffered enable was a net ``en`` at the top, where the pin is ``EN``; ngspice and netgen read names in either case as one net, so the second enable inverter drove the EN pin itself and every ``en`` gate hung on the pin
     - the buffered enable is ``ena``, and flattening the schematic refuses two nets of one subcircuit that differ only in case
     - tests/test_blocks.py (a planted ``en`` beside ``EN``), LVS of sequence, whose ports hold both
   * - L9
     - routing a sub-block: the router landed a net on a guard ring's met1 side, which is as narrow as a via's landing, and the landing stuck out beside the ring's corner and left a notch under met1.2 (KLayout m1.2 and Magic met1.2 on vtoi and sequence)
     - a node inside a pin's metal is a landing only where the whole landing lies on that metal; the sub-blocks' leaves have met2 pins on their bulk
     - tests/test_router.py (a landing on a 0.26 um side is refused), DRC of the seven sub-block cells
   * - L10
     - the sub-blocks' capacitors in the router's reach: the MiM drawer labelled top plates on met4 and bottom plates on met3, which the router does not use
     - ``met2_pins = true`` takes every capacitor down to a met2 pad on the router's grid and the bottom plate too, for arrays whose bars do not nest; cd_array, whose bars nest, took met2 pins with finding 27, and every array with met2 pins now joins its top plates on met3 bars
     - the MiM sweep's three pinned cases in DRC and LVS, tests/test_mim.py, LVS of the four sub-blocks with capacitors
