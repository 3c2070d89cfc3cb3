wurlay reference manual
=======================

Device drawer
-------------

``wurlay.mos`` draws one row of ``sky130_fd_pr__nfet_g5v0d10v5`` or ``sky130_fd_pr__pfet_g5v0d10v5`` fingers. The diffusion runs horizontally with its lower left corner at the origin, and the gate fingers are vertical poly stripes of width L across a diffusion of height W. Fingers share diffusion, so a row of F fingers has F + 1 source and drain strips, numbered 0 to F from the left. Even strips are sources and odd strips are drains, so strip 0 is always a source.

Each strip carries a column of licons, a li1 stripe and a column of mcons under a met1 stripe. The finger pitch is L + 2 x licon.11 + licon.1, which is L + 0.28 um. The outer strips leave licon.5c of diffusion beyond their contacts, so the diffusion extends 0.285 um past the outer gates (poly.7 asks for 0.25 um).

The fingers are joined by a poly bar above the diffusion. Its licons lie 0.235 um above the diffusion edge, the spacing that licon.9 and psd.5a together set for a poly contact beside MV p-diffusion, and they sit on one npc rectangle (licon.15). The poly ends 0.13 um below the diffusion (poly.8).

Every coordinate is an integer in database units of 1 nm, and every vertex and label lies on the 5 nm grid. Contact columns are centred, and where a centre falls between grid points the column is moved down by 2.5 nm.

Layers
~~~~~~

.. list-table::
   :header-rows: 1

   * - Layer
     - GDS
     - Drawn as
   * - nsdm, psdm
     - 93/44, 94/20
     - diffusion and tap grown by 0.125 um (nsd.5a)
   * - hvi
     - 75/20
     - nFET: diffusion and tap grown by 0.19 um (difftap.22 asks for 0.18 um) and the gate bar. pFET: equal to its n-well (nwell.9)
   * - nwell
     - 64/20
     - pFET only, diffusion and tap grown by 0.33 um (difftap.17, difftap.19) and the gate bar
   * - hvntm
     - 125/20
     - nFET only, diffusion grown by 0.185 um (hvntm.3)

The rule values are in ``wurlay/tech.py``, named as the kit's KLayout deck and Magic tech file name them.

hvntm is drawn although neither DRC deck needs it. Magic ignores hvntm in GDS that it reads and generates it again when it writes, and the KLayout deck checks only its width and spacing. The GDS that wurlay writes is the one that would go to the mask shop, and there the g5v0d10v5 nFET needs its tip implant. The p-tap is therefore kept more than hvntm.4 (0.185 um) clear of the grown hvntm.

Cell specs
----------

A primitive is described by a TOML table.

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning
     - Range
   * - device
     - ``nfet_g5v0d10v5`` or ``pfet_g5v0d10v5``
     -
   * - w
     - finger width in um
     - 0.42 (difftap.2) to 25, on the 5 nm grid
   * - l
     - finger length in um
     - 0.5 (poly.13) to 20, on the 5 nm grid
   * - fingers
     - number of fingers
     - 1 to 64
   * - name
     - cell name, default the file's stem
     - a letter, then letters, digits and ``_``
   * - body_tap
     - draw a body tap, default true
     -
   * - ring
     - a guard ring instead of the body tap, ``{kind = "ptap", net = "VSS"}``, or ``"none"`` (the default)
     - ptap for an nFET, ntap for a pFET
   * - met2_pins
     - D, G and S on met2 pins across the ring, default false
     - only with a ring

The upper bound of L is that of the kit's model bins. A finger wider than 25 um is refused and must be split, so that taps on both sides of a row keep every point of its diffusion within the 15 um reach of LU.2 and LU.3. ``python -m wurlay cell SPEC.toml`` writes ``build/gds/NAME.gds``, ``build/spice/NAME.spice`` and ``build/cells/NAME.json``. Each file is written whole to a temporary name and then renamed, and it gets the mode that the umask gives a new file. The GDS carries no time stamps, so a rebuild of one spec gives the same bytes. A bad spec stops with a message that names the key and the rule, exits with status 2 and writes nothing.

Standalone device cells
-----------------------

A device cell wires its row to four met1 ports.

.. list-table::
   :header-rows: 1

   * - Port
     - Drawn as
   * - D
     - met1 bus above the gate bar, joining the odd strips
   * - G
     - met1 pad over strip 0, contacted to the gate bar's li1
   * - S
     - met1 bus below the diffusion, joining the even strips
   * - B, or the ring's net
     - the body tap's met1, or the guard ring's met1 (see Guard rings), a p-tap for an nFET or an n-tap inside the n-well for a pFET

Without a ring the body tap is a horizontal tap strip under the source bus, at least difftap.15b (0.37 um) from the diffusion. Where the top of the diffusion lies 15 um or more from its contacts, a second tap is drawn above the drain bus, and both carry a B label. A cell whose spec gives a ring is drawn inside it instead, and its body port takes the ring's net name. The body tap stays for the cells that stand for no group of the VCO and for the drawer's sweep.

With ``met2_pins = true`` a ringed cell gives D, G and S on met2 across its ring, as an array does (see Matched arrays), so that the router can reach a single device. The drain bus, the gate pad and the source bus each take a via on the column of the router's grid nearest their middle, and are widened where the via's landing needs it. The drain's column is moved right where its landing would come within met1.2 of the gate pad. From each via a met2 pin 0.26 um wide crosses the ring, D and G above it and S below, and ends on a grid node at least 0.3 um outside the ring's met1, running 0.16 um past the node. The ports are then labelled at these nodes alone, the bulk stays labelled on the ring, and the cell's record lists the pins as an array's does. The bulk gets no met2 pin, so a block joins it with a strap on the ring's met1. A spec that asks for met2 pins without a ring is refused. Without the key the ports are labelled on their met1, and the cell has no via or met2. nfet_load and pfet_pair ask for the pins, and their rings' holes are the same as without them.

The netlist has one kit device for each finger, in the order of the fingers, with the drawn W and L. Its drain and source areas and perimeters are those of the drawn strips, with a shared strip split half and half and the gate edge counted in the perimeter, as the models' ``permod = 1`` takes it and as Magic extracts it.

Demonstration cells
~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - W (um)
     - L (um)
     - Fingers
     - Stands for
   * - nfet_min
     - nFET
     - 0.42
     - 0.5
     - 1
     - the smallest device
   * - pfet_min
     - pFET
     - 0.42
     - 0.5
     - 1
     - the smallest device
   * - nfet_load
     - nFET
     - 2
     - 2.5
     - 4
     - the delay stage's triode load, in a p-tap ring on VSS, with met2 pins
   * - pfet_pair
     - pFET
     - 10
     - 0.5
     - 4
     - one side of the delay stage's input pair, in an n-tap ring on VDD, with met2 pins
   * - nfet_odd
     - nFET
     - 0.425
     - 0.505
     - 2
     - sizes off the 10 nm grid, whose contacts fall between grid points
   * - pfet_odd
     - pFET
     - 1.235
     - 0.55
     - 3
     - an odd finger count, which ends on a drain strip
   * - pfet_wide
     - pFET
     - 25
     - 0.5
     - 2
     - the widest finger, with a tap above and below

Matched arrays
--------------

``wurlay.array`` places the fingers of several devices of one W and L from a pattern string. Each letter is one finger of the device of that letter, ``D`` is a dummy finger, and ``/`` starts a new row. Rows are drawn from the top down at one vertical pitch and are centred on one vertical axis, so that a pattern whose rows are point-symmetric gives every device the same centroid. The spec names each letter's device and its drain, gate and source nets:

.. code-block:: toml

   device = "pfet_g5v0d10v5"
   sizing = "vco/sizing.toml"
   pattern = "DAABBAABBAABBD/DBBAABBAABBAAD"

   [device_map]
   A = { name = "M1", size = "pair", drain = "OUTN", gate = "INP", source = "TAIL" }
   B = { name = "M2", size = "pair", drain = "OUTP", gate = "INN", source = "TAIL" }

With ``sizing``, W and L come from the named ``[device.*]`` entries of the sizing file (a path from the repository root), which must agree, and each device must have exactly the fingers that its entry gives. Without it the spec gives ``w`` and ``l``. ``bulk`` names the body net, VDD for pFETs and VSS for nFETs by default. Every array is drawn inside a guard ring on its bulk. ``ring = {kind = "ntap", net = "VBN"}`` may give the ring, and its net then sets the bulk. A ring of the wrong kind for the devices, a ring on another net than a given ``bulk``, and ``ring = "none"`` are refused.

Fingers share diffusion, so each strip between two fingers carries one net. Every active finger has its source on one side and its drain on the other, and a dummy has both sides on the net of the strip that it shares. The generator assigns the strips row by row and prefers rows that end on source strips. Fingers of different devices can therefore only meet on a source strip that both devices share, so each device's fingers sit in pairs around a drain strip (``AA``). An even number of fingers in a row is not enough: ``DABCCBAD`` has two fingers of each device and is refused, while its paired form ``DAABBCCCCBBAAD`` is drawn.

A dummy's gate is tied to the bulk. A dummy whose strips are on the bulk as well (in a mirror on VDD or in the loads on VSS) is a shorted device, which LVS drops and the netlist leaves out. A dummy on any other net, such as the input pair's dummies on TAIL, is a real off device that loads its net, so the netlist lists it as ``XDUMMY_n`` and LVS compares it.

The generator refuses a spec, and writes nothing, when:

- the pattern is not rows of capital letters separated by single slashes;
- a letter has no device, or a device has no finger;
- the devices have unequal finger counts and no ratio is declared, or the counts do not follow the declared ratio exactly;
- an active finger ends a row, so that it lacks a neighbour on one side;
- fingers of different devices would meet on a strip that is not a source of both, in which case the message gives the row's paired form when that form can be drawn;
- a row ends on a drain strip while the devices' source is the bulk, which would put a dummy of a signal net where the ends should be quiet;
- a point of a row's diffusion lies more than LU.2 (15 um) from the ring's contacts.

A ratioed mirror declares its ratio in a ``[ratio]`` table of letters and whole numbers. The finger counts must be one common multiple of it, and the centroid check still holds every device to one centroid. The tail mirror is 6 : 13 : 12 : 12 : 12 for MP0, MI1 and the three M12, drawn at twice those counts. MI1 then has 13 pairs of fingers, an odd number, which only a row that is its own mirror image can centre, so the mirror has three rows and MI1's middle pair sits on the axis of the middle row.

Each row is a drawer row (see Device drawer) whose gate bar is split into one poly head for each run of neighbouring fingers with one gate net. Even rows have their heads above and their strips running down, odd rows are mirrored, so two neighbouring rows share one channel of met2 lines between them. Each row has its own half of the channel, with one line for each net that it brings there. A met1 column drops from each strip, or rises from each head's mcon, to its net's line with one via. Every port other than the bulk has a met1 strap to the right of the rows that joins its lines, one strap on each column of the router's grid. The guard ring is drawn around the rows and the straps, and its right side is the bulk's strap: the bulk's lines reach it and drop to its met1 with one via each. Lines are 0.26 um wide at a 0.40 um pitch, and the halves of a shared channel are 0.3 um apart so that the met1 ends that face across the gap keep met1.2.

Each strap runs past the outermost lines, above and below, to a via 0.225 um clear of them, and from each via a met2 pin 0.26 um wide crosses the ring. The pin ends on a node of the grid at least 0.3 um outside the ring's met1, so that a via there keeps met1.2 from the ring, and runs 0.16 um past that node, as the router's own wires do. A port is therefore labelled twice, at the end node of each of its pins, and the bulk is labelled on the ring. The router reaches an array only through these pins, because the ring closes the inside off on met1 and the lines of other nets cross every way in on met2.

With ``bulk_pins = true`` (the default is false) the bulk gets a strap and two met2 pins as well, joined to the bulk's lines inside the ring. The ring's met1 is 0.26 um wide, the width of a via's landing, so the router can land on it only where a grid line runs down its middle, and a cell whose rings must be joined by the router therefore asks for the bulk's pins. The VCO's sub-block cells do.

A spec may name its pairs, for example ``pairs = [["OUTP", "OUTN"], ["INP", "INN"]]``, each a drain, gate or source net other than the bulk, and no net in two pairs. Every cell of the library gives a pair's two pins on neighbouring columns, the first net left, so that routes between cells stay translations of each other. The straps of each pair come first, each pair between two shields (met1 straps on the bulk that reach the ring's met1 above and below), and the unpaired ports follow. In each channel a pair's lines lie side by side, in the other order on odd rows, so that over two rows each net of the pair has the same neighbours. Every line of a channel starts at the channel's first via, and the two lines of a pair end together past both straps, so that neighbouring lines run side by side over the same length whatever the pattern. input_pair, stage_loads and load_pair name their pairs, and so do the input pairs of A1, A2 and the detector among the sub-block leaves. The drawer adds wire to every paired net this way, which ``make sizing`` counts on the stage nodes, so that the two nets of each pair carry extracted capacitances within the pair-capacitance check's limit.

Array cells
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - W / L (um)
     - Pattern
     - Ports
   * - input_pair
     - M1, M2 (pFET, 12 fingers each)
     - 10 / 0.5
     - ``DAABBAABBAABBD/DBBAABBAABBAAD``
     - OUTN OUTP INP INN TAIL VDD
   * - stage_loads
     - the six loads M3 and M4 of stages A to C and the replica load M5 (nFET, 4 fingers each)
     - 0.6 / 2.5
     - ``DAABBCCEEFFGGRRD/DRRGGFFEECCBBAAD``
     - OUTP1 OUTN1 OUTP2 OUTN2 OUTP3 OUTN3 RI VBN VSS
   * - tail_mirror
     - MP0 (12), MI1 (26), M12A to M12C (24 each), pFET
     - 1 / 4
     - three rows, in cells/tail_mirror.toml
     - A0 AI A1 A2 A3 PM VDD
   * - load_pair
     - the two loads of one stage, M4 and M3 (nFET, 4 fingers each), for the routed stage
     - 0.6 / 2.5
     - ``DAABBD/DBBAAD``
     - OUTN OUTP VBN VSS

MiM arrays
----------

``wurlay.mim`` places equal ``cap_mim_m3_1`` units from a pattern string. Each letter is one unit of the capacitor of that letter, ``D`` is a dummy unit and ``/`` starts a new row. Units are placed at a pitch of W + 0.84 um across and L + 0.84 um down (capm.2a). With ``dummy_ring = true`` a ring of dummy units at the same pitch is added around the pattern, so that every active unit has a neighbour on each side. The spec names each letter's capacitor and its top-plate net:

.. code-block:: toml

   device = "cap_mim_m3_1"
   w = 4.85
   l = 4.85
   pattern = "ABBA"
   dummy_ring = true
   bottom = "VSS"

   [capacitors]
   A = { name = "CA", top = "TA" }
   B = { name = "CB", top = "TB" }

With ``sizing`` and ``size``, W and L come from that ``[device.*]`` entry of the sizing file, and each capacitor's ``count`` names the entry's field that gives its number of units, which the pattern must match. Unequal unit counts need a ``[ratio]`` table, as in the matched arrays.

Plates
~~~~~~

Each unit is a capm rectangle (89/44) over one met3 sheet (70/20), and the top plates are wired on met4 (71/20) through via3 (70/44). Labels are on 70/5 and 71/5. The sheet is the bottom plate of every unit, extends 0.84 um beyond the outer units and carries the bottom net's label. The top plate is taken up to met4 by a column of 0.2 um via3 cuts at a 0.4 um pitch, 0.14 um inside the capm (capm.4). An active unit's cuts lie under a met4 strip, 0.5 um wide and 45 nm in from the unit's left edge, that runs along its column. A dummy unit has both plates on the bottom net: a met4 tie over its right edge joins a column of cuts on its capm to a column of cuts on the sheet in the gap to its right, 0.32 um from the capm on either side (capm.5 asks for 0.14 um). A unit must be at least 1.25 um wide so that a strip and a tie fit on it side by side.

Without met2 pins the top plates are joined on met4 alone, so no capacitor's wiring crosses another's. A column carries at most two strips. The capacitor whose units lie in the upper part of the column is reached from a bar above the array, and the one in the lower part from a bar below it. A strip runs from its bar to the farthest unit of its capacitor in that column and so passes only over that capacitor's units and dummy units. Each capacitor is joined from one side. Along a side the columns of the capacitors must nest (``ABBA``) and never interleave (``ABAB``), and a capacitor whose columns span another's has its bar one level further out, at a pitch of 0.8 um. The generator tries every choice of sides for the capacitors that fill whole columns, the top first, and takes the first under which both sides nest. Each capacitor's pin is the label of its top net on its bar.

With ``met2_pins = true`` (the default is false) the top plates are joined on met3 instead, and every net gets met2 pins that the router can land on. Met4 bars serve no array whose capacitors are all centred, such as cd_array, because bars on one side that do not nest have disjoint spans while every centred capacitor spans the centre column. Every capacitor is joined from the top. Each column carries one strip for every capacitor that has a unit in it, side by side on tracks, and each strip keeps met4.2 from its neighbours and from a dummy's tie. A 4.85 um unit has room for five tracks at the least pitch of 0.8 um. A column's strips spread as wide as its unit allows, up to an even spread over the column's pitch, so that they lie no closer together than to the strips of the next column (2.845 um for two strips on a 4.85 um unit, 1.2 um for four), because the strips of a pair couple across a differential node. A column's pairs are nested about its centre, so that P and N of a pair see the same neighbours along the column: the first pair's P on the left and its N on the right, the next pair inside them, and a capacitor whose partner has no unit in the column in the middle, by bar level. A column of two or more strips is centred between the tie that reaches in from the left neighbour's dummies and the column's own ties, so that its outermost strips have equal spacing to their nearest shapes; a lone strip starts 45 nm from the unit's left edge. Where a column holds both strips of a pair, both end on the pair's outer bar, so that each runs beside the other to the same height. Every strip runs from the bottom edge of the pattern's lowest row up past the sheet and has cuts only on its own capacitor's units, so it passes over other capacitors' units and over dummies without a via. Columns that carry no strip tie their dummies on the side away from the array's centre.

Above the sheet each capacitor has one met3 bar, 0.5 um wide, that spans the whole array. The first bar lies 1.34 um from the units (capm.11), so 0.5 um from the sheet, and the bars follow at a 1 um pitch, so every bar has the same gap on both sides. The strips cross the inner bars on met4 and have one via3, on their own bar. A shield bar on the bottom net follows the last bar at the same pitch and is joined to the sheet by a 0.3 um met3 riser at each end, which the bars stop 0.5 um short of. The bars are ordered outward from the sheet by the ``pairs`` key, a list of ``[P, N]`` top nets: each pair on two neighbouring levels with P inside, the pairs in the order given, then every unpaired capacitor by letter.

.. code-block:: toml

   met2_pins = true
   pairs = [["TA", "TB"]]

Each bar takes a via2 to a met2 stub 0.28 um wide, which runs outward under the outer bars to one row of router nodes beyond the shield, so every pin has the same y. The pins sit on neighbouring columns of the router's 0.46 um grid, centred on the array: a bottom-net pin, then each pair P and N (or each unpaired capacitor alone), each followed by a bottom-net pin, whose via2 lands on the shield. Each pin carries its net's label on 69/5 at its node, where its stub is at least as large as the router's via landing, and the cell's record lists the pins. Each bar carries its top net's label on 70/5.

The netlist has one ``sky130_fd_pr__cap_mim_m3_1`` line for each active unit, top plate first, with the drawn W and L. Dummy units have both plates on one net, so LVS drops them and the netlist leaves them out.

The generator refuses a spec, and writes nothing, when:

- the pattern is empty, is not rows of capital letters separated by single slashes, or has rows of unequal length;
- a letter has no capacitor, a capacitor has no unit, or two capacitors share a name or a top net;
- the capacitors have unequal unit counts and no ratio is declared, or the counts do not follow the declared ratio;
- without a dummy ring, an active unit lies on the pattern's edge, so that it lacks a neighbour on one side;
- W or L is off the 5 nm grid, under 1 um (capm.1) or over 30 um, or W is under 1.25 um;
- without met2 pins, a column holds more than two capacitors, or holds two that alternate, or the columns interleave on both sides under every choice of sides;
- with met2 pins, a column holds more capacitors than the unit has tracks for;
- ``pairs`` is not a list of two-net lists, names a net that is no capacitor's top net, pairs a net with itself or puts a net in two pairs;
- a top net is the bottom net, or a count differs from the sizing.

MiM cells
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Cell
     - Capacitors
     - Unit W / L (um)
     - Pattern
     - Ports
   * - mim_demo
     - CA, CB (2 units each)
     - 4.85 / 4.85
     - ``ABBA`` in a dummy ring, met2 pins, TA and TB paired
     - TA TB VSS
   * - cd_array
     - C1P, C1N, C2P, C2N (14 units each), C3P, C3N (13 units each)
     - 4.85 / 4.85
     - 13 columns by 7 rows in a dummy ring, in cells/cd_array.toml, met2 pins, three pairs
     - n1p n1n n2p n2n OUTP OUTN VSS

cd_array is the Cd of the six stage nodes, with the unit and the counts of ``[device.cd]`` in vco/sizing.toml: 14 units a node and 12 on stage 3, whose outputs carry the 100 fF load. Each column holds the two capacitors of one pair, alternating down its seven rows, and each pair fills two columns on each side of the centre, mirrored about it, so that every capacitor's centroid lies on the array's centre and P and N of a pair share every column's surroundings. The first column of a pair holds four units of P and three of N, the second the reverse. Stage 3's columns give their middle unit to a dummy. The pairs are n1p and n1n, n2p and n2n, then OUTP and OUTN, so the bars lie in that order outward from the sheet and the pins read VSS n1p n1n VSS n2p n2n VSS OUTP OUTN VSS from the left.

Guard rings
-----------

``wurlay.rings`` draws a closed loop of tap around a group of devices: a p-tap ring (psdm) around nFETs, whose body is the substrate, and an n-tap ring (nsdm) inside the n-well around pFETs. The ring's net is a parameter, so an n-well and its ring can sit on VBN, as MS1's do, rather than on VDD. Every p-tap ring of a block ties the one substrate and must therefore be on its ground.

The tap is 0.29 um wide (licon.1 and licon.5c on both sides) and its implant extends nsd.5a beyond it on both sides. Licons run along the whole loop at the licon.2 spacing, under a li1 loop 0.17 um wide, with mcons at the ct.2 spacing under a met1 loop 0.26 um wide. The met1 is that wide so that a via from met2 can land anywhere on the ring. Along the top and bottom sides the contacts stay li.5 inside the li1's ends, and on the left and right sides they stay licon.2 and ct.2 from those of the top and bottom. The ring's net is labelled on its met1 at the middle of the bottom side.

The ring is drawn last, around everything drawn so far. Its hole, the box inside the tap's inner edge, is the smallest that keeps each layer its clearance from the tap:

.. list-table::
   :header-rows: 1

   * - Layer inside
     - Clearance to the tap (um)
     - Rule
   * - diffusion
     - 0.37
     - difftap.15b, which also keeps hvntm.3 and hvntm.4 and the two implants apart
   * - poly
     - 0.055
     - poly.5
   * - licon (the gate heads')
     - 0.235
     - licon.9 with psd.5a
   * - npc
     - 0.03
     - licon.4, less the ring's licon inset
   * - li1
     - 0.11
     - li.3, less the ring's licon inset
   * - mcon
     - 0.13
     - ct.2, less the ring's mcon inset
   * - met1
     - 0.125
     - met1.2, less the ring's met1 inset of 15 nm
   * - hvntm
     - 0.185
     - hvntm.4

A pFET's n-well and every device's hvi are drawn after the ring, so they grow to hold it, the n-well by difftap.19 (0.33 um) beyond the tap. The drawer refuses a group any point of whose diffusion lies more than LU.2 (15 um) from the ring's contacts. The JSON record of a ringed cell lists each ring's kind, net, outer box and hole in nm.

Ringed cells
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Cell
     - Ring
     - Net
   * - nfet_load
     - p-tap
     - VSS
   * - pfet_pair
     - n-tap
     - VDD
   * - input_pair
     - n-tap
     - VDD
   * - stage_loads
     - p-tap
     - VSS
   * - tail_mirror
     - n-tap
     - VDD
   * - load_pair
     - p-tap
     - VSS

The ring sweep (tests/cases/ring_sweep/) draws the smallest nFET, an odd finger count, the widest finger, a 20/0.5 pFET in an n-well and ring on VBN, and two-row nFET and pFET arrays, the latter on VBN. ``make sweep`` runs it through signoff's DRC and LVS and the ring check.

Router
------

``wurlay.router`` joins the pins of placed cells on a uniform grid of 0.46 um over li1, met1 and met2, with met1 horizontal, met2 vertical and li1 in both directions at four times the cost of a metal step. Grid nodes are the multiples of the pitch in the routed cell, and every placed cell's origin must be one. A node is free on a layer when a via landing there, 0.26 x 0.32 um on met1 and met2 and 0.17 um square on li1, keeps the layer's spacing from every placed shape. A cut is free where it keeps via.2 or ct.2 from every placed cut. Two landings on neighbouring nodes are 0.14 um apart, which is met1.2 and m2.2, so routes on neighbouring tracks and nodes never need a check of their own.

A net's pins are the labels that it names. The metal under a pin's labels, merged on the label's layer, blocks every other net, and the nodes inside it are where the net may land. Beside it, where a landing would leave a gap under the spacing, it blocks its own net too. A node inside it is a landing only where the whole via landing lies on that metal, because a landing that stuck out of a strip as narrow as itself, such as a ring's side, would leave a notch under the spacing beside it. Each net is grown as a tree from its first pin, to the nearest pin not yet joined, by an A* search over the free nodes. Wires are drawn as one box for each run along a track, 0.26 um wide on met1 and met2 and 0.17 um on li1, carried 0.16 um (0.085 um on li1) past their end nodes, so that a via at an end has via.5a and m2.5. A node where a route only passes between cuts gets a landing of its own.

Pairs are routed first, then the other nets from the shortest. Where a reflection across a grid line, or midway between two, maps each pin of one net of a pair onto a pin of the other, and the first net's pins all lie on one side of it, the first net is routed over nodes whose images are free for the second, and the second is drawn as its image. Otherwise, or where no such route exists, the two nets are routed side by side, one after the other. The router tries both orders, each at seven pairs of cut prices (the first and second net's cut at 5, 20 or 80 against a metal step of 10), and then the same again with the second net's steps onto the tracks beside the first net's route made 4 cheaper, so that it follows the first. It takes the first way in which the two lengths are within one grid step and the cut counts are equal.

Where no way meets both, the ways with equal cuts are taken in order of their length difference, smallest first, and the shorter net is lengthened by stubs until it is at most one step short. A stub carries the net on along its own track past one of its nodes, on met1 or met2, over nodes that no net owns and no placed shape comes near, so it adds whole grid steps and no cut. The router takes one stub of the whole difference where one fits, else the longest that fits, and repeats. A pair whose cut counts differ every way, or whose shorter net has no room for its stubs, is refused with each way's lengths and cuts.

Supplies are not routed. The net list names them under ``supplies`` with the layer of each one's strap, and the placement script returns the straps with the placements, as ``Strap(net, layer, box)`` boxes on li1, mcon, met1, via or met2. The straps are drawn before routing, so the grid sees them as placed metal that every routed net must keep clear of. Each supply's strap must be one piece, joined on each layer and through its own cuts, with every cut covered by the strap's metal above and below. It must touch every pin of its supply, on the pin's own layer, and no other metal of a placed cell, nor another supply's strap. The supply is labelled on its strap in the top cell, and the routed cell's netlist joins its pins by name. ``ring_metal(build_dir, cell, side)`` gives the met1 of one side of a built cell's guard ring, which is where a bulk supply's strap usually lies, and ``strap_via(net, x, y)`` gives a via with its two landings.

A routed cell's own pins are pads. The net list names the nets that have them under ``pads``, and the placement script returns each as ``Pad(net, layer, box)`` on li1, met1 or met2. A pad is drawn in the top cell before routing, with its net's label at its centre, and its net reaches it as it reaches a placed cell's pin, so a net of one cell pin and a pad is routed too. A pad must touch no placed metal on its layer and no other net's pad, and a supply's pad must touch its strap, which touches no other net's pad. A net with a pad is labelled on its pads and not on its route, so that a view written from the GDS finds each pin where the pad is. ``Keepout(box)`` returns a box whose nodes no route may use on any layer, such as the rows beyond a sub-block cell's supply bars (see Sub-block cells).

A pin that its own cell joins inside, such as the middle node of a gate stack that one array draws, is listed under ``internal``. It takes no route and no port, and the routed cell's netlist names its net after its label, which must not be a net or port of the routed cell nor the label of another internal pin.

Placements whose cells' drawn shapes overlap or touch on any layer are refused before anything is routed, naming both instances. The rule is the drawn shapes and not the outlines, so that a cell drawn only on met3 and met4 can lie over the device rows.

The routes are written into the routed cell's GDS with a label of each routed net on the leftmost node of its highest layer, and each exported pin is labelled in the top cell with its port name. The routed cell's netlist comes from the net list, with one instance of each placed cell and the placed cells' own netlists ahead of it, never from the routes. ``python -m wurlay route SCRIPT.py`` runs a placement script's ``placements(build_dir)``, which returns the placements, the straps, the pads and the keep-outs, routes the net list of the same name and writes the GDS, netlist and a JSON record into build/. A caller of ``wurlay.router.build`` may leave the netlist unwritten, as ring_vco does, whose netlist for LVS is written apart. The record gives each route's steps and cuts, the straps, the pads where there are any, how each pair was routed (mirror images, or side by side with the net routed first, the cut prices and whether the second followed the first) and, under ``detours``, each net that took stubs with their total steps and where each one starts. An error names the net, pin or instance and writes nothing.

Net lists
~~~~~~~~~

.. code-block:: toml

   ports = ["OUTP", "OUTN", "INP", "INN", "TAIL", "VBN", "VDD", "VSS"]
   pairs = [["OUTP", "OUTN"]]
   supplies = { VDD = "met1", VSS = "met1" }

   [nets]
   OUTP = ["pair/OUTP", "loads/OUTP"]
   OUTN = ["pair/OUTN", "loads/OUTN"]
   VDD = ["pair/VDD"]
   VSS = ["loads/VSS"]

   [exported]
   INP = "pair/INP"

A pin is INSTANCE/LABEL. ``nets`` gives each routed net two or more pins, a pad counting as one, and each supply one or more, ``exported`` makes a single pin a port without a route, ``pads`` lists the nets that have pads, ``internal`` the pins left inside their cells, and ``ports`` gives the routed cell's ports in order. The router refuses, and writes nothing, when:

- the file is not TOML, or has an unknown key, or lacks ``ports`` or ``nets``
- a pin is not INSTANCE/LABEL, names no placed instance, or names a label that the cell does not have or that is not a port of the cell's netlist
- a pin's label lies on no metal of its own layer, as when nfet_odd's met1 gate pad is deleted and its G label falls through to li1
- a pin is labelled only on met3 or met4
- a net has one pin, or a pin is on two nets, or a port of a placed cell is on no net and not exported
- a pair names a net with itself, a net that is not routed, a supply, or a net that is in another pair
- a port is neither a net nor exported, or an exported pin is not a port
- a supply is not a net of ``nets`` or its layer is not li1, met1 or met2
- ``pads`` is not a list of nets, lists a net twice, or names a net that is not a net of ``nets`` or not a port, a net of ``pads`` has no pad, or a pad is on another net, on another layer or not a box, touches placed metal on its layer or another net's pad, or is a supply's pad that its strap misses
- an internal pin is on a net too, or its label is a net or port of the routed cell or another internal pin's label
- a keep-out is not a box
- a placement's origin is off the grid, two placements have one name, or two placed cells overlap or touch
- a strap is on a net that is not a supply, on another layer, or not a box, a supply has no strap on its own layer, a strap is in pieces or has a cut that its metal does not cover, or a strap misses a pin of its supply, touches other metal of a placed cell, another supply's strap or another net's pad
- the metal of two nets' pins is one polygon, or a pin has no free node, or a net has no path, or a pair cannot be routed alike

Routed cells
~~~~~~~~~~~~

stage_demo is one delay stage: input_pair with load_pair centred under it, at least 3 um below, placed by cells/routed/stage_demo.py, and OUTP and OUTN routed as a pair from the pair's lower pins to the loads' upper pins. The loads' pins lie eight columns to the right of the pair's, so each output drops on met2, jogs on met1 and drops again, the two jogs on neighbouring tracks. Every other port is exported. stage_demo is in signoff/vco.toml's cell list with its own netlist.

cd_demo places stage_loads centred over cd_array, at least 3 um above its outline, by cells/routed/cd_demo.py, and routes each load's output from the loads' lower pins to its capacitor's pin (OUTP1 to n1p, and so on to OUTN3 to OUTN) as three pairs, and VSS from the loads' bulk pin to the array's. RI and VBN are exported. It is the routed case that reaches every node of cd_array through the router on met2, and it is in signoff/vco.toml's cell list with its own netlist.

supply_demo places three delay stages side by side, 24.38 um apart, each an input_pair with a load_pair centred under it as in stage_demo, by cells/routed/supply_demo.py. VDD is one met1 strap over the top sides of the three pairs' rings and VSS one under the bottom sides of the loads' rings, each running 0.3 um outward from the ring's met1, short of the pins' outer nodes. Each stage's outputs are routed as a pair, and the gates, tails and VBN lines are exported.

branch_demo joins one input_pair to two load_pairs placed off its axis and above it at different heights, so OUTP and OUTN are nets of three pins, by cells/routed/branch_demo.py. Its pair comes out unequal in length with equal cuts every way the router tries and takes a stub of three steps on OUTP. VDD is strapped on the pair's ring, and VSS runs along the top of each load's ring to the gap between the loads, where met2 and two vias join the two straps. Both cells are in signoff/vco.toml's cell list.

Extracted netlists
------------------

Magic's extraction keeps one transistor per finger, which a transient of the block could not afford. ``make reduced``, which ``make all`` calls, extracts every array cell and cd_array with ``signoff extract`` into ``build/extracted/CELL.spice`` and writes ``build/reduced/CELL.spice`` with ``python -m wurlay.reduce IN OUT``. signoff/vco.toml names the reduced netlists with ``extracted = "$reduced"``, so signoff's LVS and pex checks match each of them against the schematic and hold its capacitance against Magic's on every run, and the benches simulate them. Once a cell names its own netlist, ``signoff extract`` writes that one back, so the Makefile empties the variable (``-D reduced=``) to get Magic's.

Transistor fingers (X lines of a ``sky130_fd_pr__`` nFET or pFET) merge into one instance with ``m=N mult=N`` when they lie in the same subcircuit and have the same model, W, L, gate and bulk, the same two diffusion nets in either order with the same areas and perimeters on each net, and the same other parameters. The merged line keeps the first finger's name, orientation and per-finger values, in the first finger's place. Fingers whose areas differ stay apart, because the models drop a sidewall perimeter shorter than the gate width, so an average of unequal perimeters would not be exact. A finger that already carries ``m`` or ``mult`` is kept as it is. Every other line, capacitors, resistors, MiM units and comments included, is written unchanged and in order, and the output's first line gives the device counts before and after.

The reduction refuses (exit status 2, nothing written) a missing or unreadable file, a netlist without ``.subckt`` or with one left open, an ``.ends`` that closes nothing or another subcircuit, a transistor with other than four nodes or without W or L, a parameter that is not ``key=value`` or is given twice, a W, L, area or perimeter that is not a plain number, and a continuation with nothing to continue. Net names are compared as written, so nets that differ only in case are not merged.

Own checks
----------

``make check`` reads each built GDS with klayout.db and compares it with its spec. Gates are found as poly over diffusion. For each gate, L is the side that has source and drain diffusion on both ends, and W the other. The check fails when the number of gates differs from the spec's fingers (dummies included), when any gate's W or L differs from the spec, or when any vertex or label of the cell is off the 5 nm grid. A missing or unreadable GDS fails.

On every array cell ``make check`` also runs the centroid and neighbour checks. Both read the GDS alone and find transistors with klayout's LayoutToNetlist and its MOS4 extractor, over diffusion, poly, licon, li1, mcon, met1, via and met2 with their labels, and flatten the netlist. A transistor whose two diffusion sides are one net is taken as a dummy.

centroid
   The active fingers with one gate net and one pair of diffusion nets form a device, and devices of one kind and size that share a diffusion net form a matched group. Each device's centroid is the gate-area-weighted mean of its gate centres. A group passes when no two of its centroids are 2.5 nm (half the 5 nm grid) or more apart. The check prints every group with its devices, finger counts, centroids and offset, names the worst group, and fails on a cell without a group of two or more devices.

neighbours
   Fingers of one kind that span the same band across the fingers form a row, and the row's pitch is the smallest step between neighbouring gate centres. Every active finger must have a finger, active or dummy, exactly one pitch away on each side. The check prints each row's finger count and pitch and every finger that misses a neighbour.

A missing or unreadable GDS fails both checks.

On every array cell, stage pair and sub-block leaf ``make check`` also runs the cut check, ``python -m wurlay.checks.cuts GDS...``. It finds the transistors as the centroid and neighbour checks do, and reads the cell's record beside the GDS (``build/cells/NAME.json`` for ``build/gds/NAME.gds``) for each finger's row, position and device, and so for which of its two strips is the source. The active fingers of one kind, W and L in a cell form one group, which in an array cell is every active finger whatever its device. Dummies are left out.

For each active finger the check counts the licons on its source strip and on its drain strip, the mcons on the li1 that those licons land on and the vias on the met1 over those mcons, and the licons on the poly head that joins its gate. A strip between two gates is counted whole for both fingers that share it, so every finger of a uniform array reads the same, and a cut missing from a shared strip is reported on both fingers. Each count must be equal on every finger of the group. Head licons are compared only between fingers whose heads join the same number of gates, because a head carries cuts along its whole length. A head length that occurs once in a group is therefore compared with nothing. The check prints each group with its counts, and every finger whose count differs from the group's commonest value (the larger of two equally common) with its row, position, device, gate net and both values. It fails on any difference, on a finger that the record gives as a dummy and the GDS draws with two diffusion nets or the reverse, on a cell without an active finger, and on a missing or unreadable GDS or record.

tests/test_cuts.py edits a copy of input_pair's GDS. One licon is removed from a drain strip of M1 and of M2 in turn, one from a source strip that M1 and M2 share, one mcon, and one licon of a poly head that still joins its two gates through the other two, and each must fail. One strip is left with a licon more than every other, early and late in the fingers' order, and must fail too, while one licon removed from every strip leaves the counts equal and passes.

On every MiM cell ``make mim-checks``, which ``make check`` calls, runs the MiM centroid and neighbour checks. Both read the GDS and join capm, met3 and met4 with klayout's LayoutToNetlist, through via3 on capm for the top plate and via3 off capm for the bottom plate, with the met3 and met4 labels. Every capm rectangle over met3 is a unit, and its plates' nets are probed at its centre. A unit with both plates on one net is a dummy, and the other units are joined into capacitors by their top-plate net. Both checks fail on a capm that is not a rectangle or not over met3, on a plate whose net has no label, on a cell without capm or without an active unit, and on a missing or unreadable GDS.

mim_centroid
   Each capacitor's centroid is the area-weighted mean of its unit centres, and it must lie less than 2.5 nm from the array centre, the centre of the box around every unit, dummies included. The check also reads the cell's record that the drawer writes beside the GDS (``build/cells/NAME.json`` for ``build/gds/NAME.gds``), which carries the spec's capacitors, unit counts, dummies and bottom net. It fails when a capacitor of the spec is not found or has another number of units, when units are found on a top net that the spec does not name, when the number of dummies differs, and when the bottom plate is on another net. Where the record asks for met2 pins, the check also joins met3 to met2 through via2 and fails every capacitor whose top plate, and a bottom plate that, reaches no met2. A missing or garbled record fails. The check prints each capacitor with its unit count, area, centroid and offset, and every difference from the spec.

mim_neighbours
   Units whose capm spans the same band across an axis form a row or a column, and the array's pitch along each axis is the smallest step between units of one row or column. Every active unit must have a unit of its own size, active or dummy, exactly one pitch away on each of its four sides. The check prints the two pitches and every side of an active unit without such a unit.

The planted cases in tests/cases/mim/ replace a built cell's GDS with an edited or redrawn one and keep its record and netlist as the spec wrote them: mim_demo with the ring dummy left of the first TA unit removed, with that TA unit's capm removed (the strip's cuts then land on the bottom plate, so the other TA unit reads as a dummy), with the via2 under TA's pin or under every VSS pin removed, and drawn from ``ABBB`` so that one unit of TA belongs to TB, and cd_array with a dummy inside the array, between two OUTP units, or the via2 under OUTN's pin removed. Each must fail ``make mim-checks``, and mim_demo as drawn must pass. DRC and LVS pass the lost dummies, because LVS drops dummy units whose plates are shorted.

On every ringed cell ``make rings``, which ``make check`` calls, runs the ring check. It reads the GDS alone. The tap is merged into polygons, each of which is taken as a ring, and a ring's net is the label that tap, licon, li1, mcon, met1, via and met2 join it to. A ring is an n-tap when nsdm covers all of its tap and the tap lies wholly in n-well, and a p-tap when psdm covers all of it and no n-well touches it. Diffusion is p where psdm covers all of it and n where nsdm does. Every diffusion must lie wholly in a hole of a ring, and the innermost ring that holds it must be of the kind that guards it, a p-tap around n diffusion and an n-tap around p diffusion, so a double ring passes on its inner ring. The check prints each ring with its kind, net, hole count, the number of diffusions that it holds and the box of its hole. It fails on a ring without a hole (an open ring), with more than one hole, of no kind or the wrong kind, on no labelled net or with no diffusion inside, on diffusion outside every ring or under neither implant, and on a cell without tap and a missing or unreadable GDS. It checks closure and containment, not spacing, which is DRC's.

On every routed cell and on ring_vco ``make routes``, which ``make check`` calls, runs the routes check. It reads the pairs from the cell's net list, in cells/routed/ or, with ``--nets vco``, vco/ring_vco.toml, and everything else from the GDS alone. li1, met1 and met2 are joined through mcon and via with klayout's LayoutToNetlist and named by the top cell's labels, and of each paired net only the shapes of the top cell itself, the routes and any pad, are measured. ring_vco's output pads are met2 of the routes' width, so each counts as a run of its net. A net's length is the sum of its runs along their centrelines on the three layers, with each arm of a corner, T or cross counted once. Each merged polygon is shrunk to strips 2 nm wide that are split into horizontal and vertical runs, and a run's length is its strip's length less the two end caps plus the width lost in the shrink. Within a pair the lengths must differ by one grid step (0.46 um) or less and the cut counts, vias and mcons together, must be equal. The check prints each pair's lengths by layer and its cuts. It fails on a pair net that is not labelled in the top cell, on a wire narrower or wider than the router draws on its layer or one that its runs do not rebuild exactly, on a run shorter than its two end caps, on a net list without pairs, and on a missing or unreadable GDS or net list.

The planted cases in tests/cases/routes/ draw two routes on the grid over a cell of labelled pin landings: mirror images, one grid step apart (at the limit), one step and 5 nm apart, two steps apart with either net the longer, equal lengths with one more via on either net, a turn taken on li1, a net without its label and a spur 0.2 um wide. A net in a case can also be given as several paths that share nodes, and the branched cases are a T on met1, a T on li1 and a cross on met2, each measured against a hand count of grid steps, and a net that branches paired with one that turns through a via, equal, one grid step apart, and one step and 5 nm apart with either net the longer. tests/faults/unequal_pair_routes.patch is signoff's fault for the check: it lets the router take ring_vco's first stage pair, N1P and N1N, as it is first routed side by side, without comparing the two nets or evening them, and carries the second net on by stubs of three or four steps, and ``make routes`` must then report that pair of ring_vco unequal.

The planted cases in tests/cases/rings/ edit a built cell's GDS: cuts of one grid step (5 nm) through the left and right sides, cuts of a whole tap's length (0.29 um) through the top and bottom, a second hole, a finger beside the ring, a side moved 5 nm into the diffusion and 5 nm short of it, the implant of the ring swapped, the label taken away, and a ring inside a ring in both orders of kind. tests/faults/pair_ring_cut.patch is signoff's fault for the check: it opens the ring of stage 3's pair, output_pair, by one tap's length on its left side, and ``make rings`` must then report the ring open in ring_vco, which it checks flattened.

On every cell whose spec or net list has a top-level ``pairs`` line, ``make pair-caps``, which ``make check`` calls, runs the pair-capacitance check. It reads Magic's netlist of the cell rather than the GDS, ``build/extracted/CELL.spice`` as ``signoff extract`` writes it, because that capacitance is what the benches simulate. ``python -m wurlay.checks.pair_caps SPEC:NETLIST ...`` takes each spec with its netlist. The sub-blocks' input pairs (vtoi_pair, replica_amp_pair and sequence_pair) are in signoff/vco.toml's cell list so that ``signoff extract`` writes their netlists, and their specs are the ones that vco/blocks.py writes into build/blocks/. A net's total is the sum of every C line that has the net on exactly one terminal, so coupling to every other net counts, the other net of the pair included. Device lines do not count, MiM units included. The two totals of a pair must differ by no more than 2% of the larger. A net is found in either case, as ngspice reads it, because the extraction keeps a label's case only on the cell's ports (ring_vco's N1P is n1p in its netlist), and two nets of the netlist that differ only in case fail the pair. The check prints one line a pair with the cell, the two nets, their totals in fF, their difference in percent and OK or FAIL, and exits with status 1 when any pair fails or any input is bad.

A C line must read ``CNAME NET NET VALUE``, and may be continued on ``+`` lines. The value is a plain or exponent number with an optional SPICE scale suffix (such as f or p) and must not be negative. Any other C line fails the check, as do a missing or unreadable spec or netlist, a spec without ``pairs`` or with a pair that is not two different nets, a pair net that no C line names, a pair that carries no capacitance at all, and a netlist whose subcircuit is not the spec's cell. A netlist without a ``.subckt``, with one left open or without a C line fails too, and so does one with more than one subcircuit, because only a flat netlist can be summed by net. tests/test_pair_caps.py holds pairs 1.9% and 2.1% apart with either net the larger, a pair 1.99% apart, which is over the limit when taken of the smaller, a hand-summed netlist of several nets, and each bad input.

Ring VCO
--------

The ring VCO is three source-coupled delay stages with one crossover at stage 1, so the ring has one net inversion. Each stage steers its tail current I2 through a pMOS pair into two nMOS triode loads that share the gate line VBN. A replica load M5 carries the replica current I1 and is held by the amplifier A1 at a drain voltage of VREF, so that each stage load drops about VREF at the tail current. The stage delay follows the reference paper's relation t_delay = Cd VREF / I2 ("A 2.4 GHz Low Power ASK Transmitter for Wireless Capsule Endoscope Applications", section 3.1), and I2 comes from VC through a linear V-to-I converter, so the frequency is linear in VC.

The schematic is ``vco/ring_vco.spice``, whose sizes are fields of ``vco/sizing.toml``. ``make schematic`` fills them in with ``vco/schematic.py`` and writes ``build/spice/ring_vco.spice``. A line ``XNAME[N] ...`` is N parallel fingers of one kit device and is written as one instance with ``m=N mult=N``, so that the kit's mismatch is drawn for the whole area, as it is for N separate fingers, while the simulator handles one device. No subcircuit of the file's own carries ``m=``. Every transistor line is given its fingers' mean drain and source areas and perimeters (``ad``, ``as``, ``pd``, ``ps``), because the kit's models default to none and would leave out the junctions. A device whose size is drawn in one of the array cells of cells/ or in a leaf of a sub-block cell (see Sub-block cells) takes them from that array, where every finger has a neighbour or a dummy on each side and so shares both its strips. Every transistor size of the schematic is drawn in one, which tests/test_schematic.py holds. A size that no array draws would take them from a row of its own fingers as the device drawer plans it, with the two end strips whole and the inner strips shared. The expander refuses a line that gives its own areas and a size that two arrays draw with different diffusion. The block uses only ``sky130_fd_pr__nfet_g5v0d10v5``, ``sky130_fd_pr__pfet_g5v0d10v5`` and ``sky130_fd_pr__cap_mim_m3_1``, with the top plate of every MiM on the signal node.

Pins
~~~~

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - 2.8 to 3.6 V, 3.3 V nominal
   * - VSS
     - ground
     - substrate and source ground
   * - EN
     - input
     - active-high enable, full-swing logic from VDD
   * - VC
     - input
     - control voltage, 0.5 to 2.5 V, gate load only, moved no faster than the loop filter moves it
   * - VREF
     - input
     - 400 mV swing reference, valid before EN rises and held while EN is low. It feeds the V-to-I divider and sinks that current while EN is high, and the swing follows its voltage, so it needs a low-impedance source
   * - IBIAS
     - input
     - 2 uA reference current sunk by the block while EN is high, tied to VSS while EN is low
   * - OUTP, OUTN
     - output
     - differential carrier, stage 3 outputs

Sub-circuits
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Subcircuit
     - Contents
   * - vco_bias
     - IBIAS series switch and nMOS diode (line NB), pMOS diode (line PB), the cascode line PC, and the divider's gate level VG from two stacked nMOS diodes
   * - vco_vtoi
     - the divider (two long nMOS in triode from VREF, gates on VG), MVI in triode with VC on its gate, the cascode MCAS, amplifier A2 and the offset sink on the mirror line PM
   * - vco_mirror
     - MP0 with its cascode as the diode of PM, the three tail sources M12 and the replica source MI1, each with a cascode on PC
   * - vco_replica
     - M5, the replica sink, the replica drain's clamp and capacitor, A1, MS1 with its pull-up, the boosted pull-up and the VBN hold switch
   * - vco_a1
     - A1: a pMOS-input first stage, an nMOS common-source second stage whose output reaches to within a saturation voltage of VDD, and a Miller capacitor with a triode nulling resistor
   * - vco_ota
     - five-transistor amplifier with pMOS inputs, used as A2 and as the crossing detector's first stage
   * - vco_stage
     - the pair M1 and M2, the loads M3 and M4 and the two park switches
   * - vco_seq
     - the crossing detector, the latches of the first and second crossings, the fixed delay and the park, boost and hold outputs

The divider sets Vd, the drain voltage of MVI, to about VREF/2, so that I_VI = k (VC - Vt - Vd/2) Vd, and its gates are on VG rather than VDD so that Vd does not follow the supply. An offset sink of 6 uA on PM adds to I_VI, so that the ring runs at VC = 0.5 V at every corner, and at 6 MHz or more there, which the tune bench's coarse run needs for five whole cycles in its 1 us window. MP0 carries I_VI plus the offset, and each tail carries twice that (24 fingers against 12).

MS1 is a pMOS source follower from A1's output to VBN, in an n-well of its own on VBN, so that its gate-source voltage carries no body effect. With a two-stage A1 the ceiling of VBN is the pull-up's, about one overdrive below VDD, and ``vco/sizing.py`` holds VBN at least 50 mV under it at both band edges.

The replica source MI1 has 26 fingers against each tail's 24, and a sink of 3 uA (six fingers of the NB line) takes current from the replica drain. A constant sink is a larger share of I1 at low current, where the loads run at a small overdrive and their curvature narrows the swing, so it flattens the swing over the band and the corners. The finger ratio and the sink were chosen from schematic runs over the five corners, with the midpoint of the swing spread near 400 mV. On the extracted block the swing lies 17 to 25 mV lower, and less replica current (25/24 of the tail, or a sink of 3.5 or 4 uA) raised it but broke the oscillation at ff_cold_high with VC under 0.8 V, so both stay.

A1's loop is compensated with the Miller capacitor (0.67 pF), a nulling resistor (a triode nMOS on VG) and a 2 pF capacitor on the replica drain. The loop's plant gain changes widely between the corners, because M5 runs close to saturation at the cold corners and deep in triode at the hot ones, and the capacitor on the replica drain keeps the loop stable where the plant gain is high. A step of VC faster than the loop filter's response (a 1 uA charge pump into 0.42 pF, with 420 kOhm and 5.9 pF) can leave A1's loop in a lasting oscillation at the cold corners, which only EN falling ends.

Start-up and power-down
~~~~~~~~~~~~~~~~~~~~~~~

With EN low every path from VDD is cut: the IBIAS switch opens and the pin is tied to VSS, NB and VG are pulled to VSS, PB and PM to VDD, the cascode line PC to VSS with its diode's source switched off, and A2's output to VSS. The replica drain is clamped to VSS, the latches are reset and the delay capacitor is discharged. The positive stage outputs are parked at VREF and the negative ones at VSS through nMOS switches, a state that is inconsistent at stage 1 only.

When EN rises, the bias comes up and MI1 charges the replica drain while VBN is held low. The crossing detector (an amplifier, a common-source stage and an inverter) sets the first latch when the replica drain passes VREF. VBN is then released, the boosted pull-up (10 uA) is switched on, and the fixed delay starts. The park is released when the replica drain falls back through VREF (the second latch) or when the delay ends (a 1 uA source charging 0.3 pF to an inverter's threshold), whichever comes first, and the boost is switched off with it. The ring then starts from a full-swing state.

Sizing
~~~~~~

``make sizing`` runs ``vco/sizing.py``, which writes ``vco/sizing.toml``. The device table and the design choices live in the script, and the analysis reads each corner of ``signoff/vco.limits.toml`` and the kit's models through one ngspice deck of device curves per corner. The node capacitance of one MiM unit comes from the kit's ``sw_cap_mim_ca`` and ``sw_cap_mim_dw`` at each capacitor corner.

``make sizing`` reads the six stage nodes from ring_vco's reduced extraction (``build/reduced/ring_vco.spice``), so the sizing follows the block as drawn and routed. The block is drawn from the sizing it reads, so the committed sizing must be a fixed point: ``make sizing-check``, part of ``make check``, runs the script on the extraction of the same checkout and compares its output with ``vco/sizing.toml`` byte for byte. Where a count changes, ``make sizing`` is run again on the redrawn block until it holds. ``vco/sizing.toml`` records each node's capacitance by part under ``[node]``, with the node's total at tt (``total_ff``, which ``vco/delay_factor.py`` divides by) and each node's extracted wiring under ``[node.wiring_ff]``, and under ``[ceiling]`` VBN's ceiling at every corner of the specification and of tests/cases/crossings.toml.

The tail current needed at a frequency is I2 = 6 f C VREF / K, where C is the capacitance of one stage node and K is the ratio of the schematic's frequency to the delay relation's. C is the node's MiM, the drain junctions of its pair, loads and park switch, and its wiring. The junctions are taken from the kit's models at each corner (the ``capbd`` of each device with its schematic areas, the node at 0.2 V). The wiring is the sum of every capacitor on the node's net in ring_vco's reduced extraction: the cells' lines, the routes, cd_array's strips and bars and the pair's lines between the cells. Coupling to another net is counted as if to ground, and the sizing takes the mean of the six nodes. K = 1.688 covers the gates on each node, the coupling between a node's two nets, which the differential swing doubles, and the waveform not settling within a half period. It is taken at the 20 MHz point of the tune bench at tt on the extracted block, with the 100 fF output load, by ``vco/delay_factor.py RUN``, which reads the run folder that ``signoff sim`` leaves, finds the band run nearest 20 MHz and takes I2 from an operating point of the schematic at its VC with EN high, where the extraction, which adds only capacitance, has the same operating point.

The Cd units make MiM plus junctions and wiring come nearest the node capacitance that gives 20 MHz at a tail target of 25.5 uA, within whole pairs of units, so that each of cd_array's columns holds a pair with the same number of units of each. Stage 3's outputs carry the 100 fF load and take two units fewer.

At each corner and at 16, 20 and 24 MHz the script finds VBN from the replica load's curve, the stage gain at the balanced point from the pair's transconductance and the load's and pair's output conductances, A1's output (VBN less MS1's source-gate voltage) and its range, VBN's ceiling, and the VC that gives the frequency from MVI's curve at the divider's Vd. It fails (exit status 1) when a check fails.

.. list-table::
   :header-rows: 1

   * - Check
     - Holds when
     - Where
   * - gain
     - stage gain at the balanced point is 3 or more
     - 16, 20 and 24 MHz
   * - a1_low, a1_high
     - A1's output lies between its output stage's overdrive and VDD less its pull-up's overdrive
     - 16 and 24 MHz
   * - ceiling
     - VBN lies at least 50 mV under its ceiling
     - 16 and 24 MHz
   * - vc_low, vc_high
     - 16 MHz needs VC of 0.5 V or more and 24 MHz needs 2.5 V or less
     - 16 and 24 MHz

.. list-table::
   :header-rows: 1

   * - Device
     - Kind
     - W/L (um)
     - Fingers
   * - pair M1, M2
     - pFET, bulk on VDD
     - 10/0.5
     - 12 each
   * - loads M3, M4, replica M5
     - nFET
     - 0.6/2.5
     - 4 each
   * - tails M12, replica source MI1, diode MP0
     - pFET
     - 1/4
     - 24, 26, 12
   * - their cascodes
     - pFET
     - 4/1
     - as their sources
   * - MS1
     - pFET, well on VBN
     - 20/0.5
     - 1
   * - A1 input pair, load, output stage
     - pFET, nFET, nFET
     - 10/8, 4/4, 4/2
     - 1
   * - MVI, MCAS
     - nFET
     - 2.8/4, 10/1
     - 1
   * - divider
     - nFET
     - 1/20
     - 1 each
   * - Cd unit
     - cap_mim_m3_1
     - 4.85/4.85
     - 14 a node, 13 on OUTP and OUTN

Sub-block cells
~~~~~~~~~~~~~~~

Every device of ring_vco is drawn in exactly one layout cell. The arrays hold the stage pairs (input_pair for stage 2, and crossed_pair and output_pair for stages 1 and 3, which ``vco/layout.py`` draws from input_pair's spec, see Block assembly), the stage and replica loads (stage_loads), the tail mirror without its cascodes (tail_mirror) and Cd (cd_array). ``vco/blocks.py`` draws the rest as seven sub-block cells. A device is named by its path in the schematic, the instance names from the top down (``XREPLICA.XA1.XMA`` is A1's first input).

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Pins
     - Leaves
   * - bias
     - every device of XBIAS (MSW, MIBOFF, MB0, MNBOFF, MB1, MBP, MPBOFF, MBC, MPCS, MPC, MPCOFF, MGP, MG1, MG2, MGOFF)
     - IBIAS ENA ENB NB PB PC VG VDD VSS
     - the NB mirror MB0 : MB1 : MBC (4 : 8 : 4, two rows), the VG diode stack, the four nMOS off switches, MSW, and in the pMOS leaves MBP, MGP, MPBOFF, MPCS and MPC
   * - vtoi
     - every device of XVTOI, A2 included
     - VC VREF ENB NB PB PM VG VDD VSS
     - the divider MDU and MDL, MVI, MCAS, A2's loads, MCGOFF, the offset sink MOFF (two rows), A2's tail, A2's input pair, and CC as one unit in a dummy ring
   * - replica_amp
     - every device of XREPLICA.XA1, and XREPLICA.XMS1
     - VREF PB RI VBN VG VDD VSS
     - A1's loads, MN2, MRZ, A1's tail and second-stage source MT : MP2 (8 : 8), A1's input pair, MS1 in its own ring on VBN, and CM as 2 x 2 units in a dummy ring
   * - replica_switches
     - XREPLICA's MRS, MRCLAMP, MHOLD, MPU, MBP, MBS and CRI
     - BOOSTB ENB HOLD NB PB RI VBN VDD VSS
     - MRS, MRCLAMP with MHOLD, MPU, the boost source MBP, MBS, and CRI as 3 x 3 units in a dummy ring
   * - sequence
     - every device of XSEQ, and the enable inverters XE1 and XE2
     - EN VREF BOOSTB ENA ENB HOLD PARK PB RI VDD VSS
     - the nMOS of the nine inverters with the latches' first nMOS and MTD (two rows), the nand stacks with the latches' second nMOS (two rows), MCS, the detector's loads, the matching two pMOS leaves, MCSOFF with MTS, the detector's tail with MCSL (4 : 2), MTP, the detector's input pair, and CT as 2 x 2 units in a dummy ring
   * - cascodes
     - XMIRROR's MP0C, M12AC, M12BC, M12CC, MI1C and MPMOFF
     - ENA PC PM RI T1 T2 T3 XMIRROR_A0 to XMIRROR_A3 XMIRROR_AI VDD
     - the three stage cascodes in three rows, MP0C and MI1C in two rows, and MPMOFF
   * - park
     - the park switches MPP and MPN of the three stages
     - VREF OUTP OUTN N1N N1P N2N N2P PARK VSS
     - one leaf, MPP of each stage in one row on VREF and MPN in the other on VSS, whose pins give each stage node's P left of its N

Each leaf is an array of one polarity, W and L (see Matched arrays), or an array of MiM units, in a ring of its own on its devices' bulk, and its name is the cell's with the leaf's added (bias_mirror). The leaves whose offset matters are matched: A1's, A2's and the detector's input pairs and loads in two-row common-centroid patterns, the divider as ``DBAABD``, and the NB mirror and the two tail mirrors. ``make check`` runs the centroid check on these and the neighbour, gates and rings checks on every transistor leaf, the MiM checks on every MiM leaf, and the rings check on each cell as a whole. A transistor leaf takes its W and L from the sizing and names each device's size, so the expander gives every finger the leaf's diffusion. The leaves ask for the bulk's met2 pins and the MiM leaves for ``met2_pins``, so that the router reaches every net on met2.

The array drawer fixes some finger counts. A row whose devices have their source on the bulk must end on source strips, so such a device alone in a row needs an even number of fingers, and a matched pair in two rows needs four fingers each. The sizing therefore splits every single-finger device with its source on a rail into two fingers of half the width, and gives the amplifiers' pairs and loads four fingers of a quarter of the width, and the divider two fingers of half. The split keeps each device's W and L as a total, and the sizing and the schematic were run again with it (see the results). Two devices that drain into one net cannot share a leaf, so the parallel pMOS of each nand and the parallel nMOS of each nor are in different leaves. The replica capacitor (31.5 um square in the first sizing, over the drawer's 30 um) is nine units of 10.5 um, the Miller capacitor four units of 9.075 um and the timer four units of 6 um, each in a ring of dummy units, because the MiM drawer gives every active unit a neighbour on each side. The schematic writes these as units in parallel.

``python vco/blocks.py CELL`` draws the cell's leaves into build/, writes the router's net list into build/blocks/CELL/, places the leaves and routes them with ``wurlay.router``. The schematic is flattened, every net of the top keeping its name in upper case and every inner net named by its path (``XBIAS_PCS``). The cell's ports are the nets that other cells or the block's pins use, and the supplies. A net that two leaves reach is routed, and so is every port, to its pad at the cell's edge. A net that one leaf reaches and no other cell uses, such as the middle node of a nand's stack, is joined inside that leaf and is an internal pin of the net list. The leaves are placed in shelves, the pMOS leaves first, then the nMOS and the MiM leaves, each kind tallest first, with 2.76 um between leaves and a channel of eight routing tracks under each shelf (4.6 um and ten tracks in sequence, whose logic leaves bring about forty lines to their channels), and no shelf wider than the widest leaf or the side of a square of 1.2 times the leaves' area.

Each cell meets the level above at its edges. VDD has a met1 bar 0.46 um tall across the top of the leaves and VSS one across their bottom, each on the fifth grid row beyond the leaves, and the cell's route of each supply reaches its bar. A keep-out beyond each bar holds every route inside it, so the bar is the cell's outermost metal on its side, and a strap of the level above meets it from outside. The cell checks this after routing and refuses itself when any other metal or cut lies within 0.3 um of a bar's inner edge or beyond it. Every other port has a met1 pad of a via landing's size two rows inside the bar on the cell's pin side. That is the top for every cell but two: vtoi's pads face the row below it, and sequence's lie along its bottom, because its channels above the leaves left no room for the pads' routes (XSEQ_TN found no path to its pullup leaf with the pads on top). A pad lies on the free column nearest the mean of its leaves' labels, at least three columns from the next pad. A route of the level above reaches a pad on met2 down its column, which nothing of the cell's own blocks, because the pad keeps other nets' met2 off the rows beside it and no route of the cell goes beyond the bar.

The cell's netlist for LVS (build/schematic/CELL.spice) is not the routed netlist. It is the cell's devices from the schematic, flattened and sized by the schematic's own expander, with the leaves' kept dummies (``XDUMMY_n`` on a net other than the bulk) added, so that LVS compares the layout with the schematic and not with itself. Each cell is listed in signoff/vco.toml with that netlist and with its reduced extraction.

``make coverage`` (part of ``make check``) runs ``vco/coverage.py`` on Magic's netlist of each of ring_vco's thirteen cells. It first holds the partition: every device of the schematic in exactly one cell, and every device of a sub-block in exactly one of its leaves. It then counts the fingers and MiM units of each extracted netlist by kind, W and L, leaving out dummies (drain on source, or both plates on one net), and compares each cell, times the number of its placements, and the whole with the expanded schematic's ``m`` counts. A device drawn twice or not at all, a finger more or less, a size 1% off and a dummy off its strip each fail. A missing, unknown or unreadable netlist is an error (exit status 2). tests/test_coverage.py holds these cases on netlists written in Magic's form, and tests/test_blocks.py applies tests/faults/coverage_drop.patch (the leaf of XBIAS.XMSW removed) and tests/faults/coverage_twice.patch (XBIAS.XMNBOFF drawn in two leaves) to a copy of vco/leaves.py, which holds the partition and the leaves' tables for vco/blocks.py and vco/schematic.py, and requires the partition to be refused.

Block assembly
~~~~~~~~~~~~~~

``vco/layout.py`` assembles ring_vco from its thirteen cells, and ``make cells`` runs it once they are built. It draws crossed_pair and output_pair from cells/input_pair.toml into build/blocks/ring_vco/ and build/, places every cell, draws the supplies' straps and the block's pads, routes the net list ``vco/ring_vco.toml`` with ``wurlay.router``, and writes build/gds/ring_vco.gds with its record and the netlist for LVS, build/schematic/ring_vco.spice. The router's own netlist is not written, because build/spice/ring_vco.spice is the schematic.

Stage 1's pair takes the ring's crossover, OUTP on its INN and OUTN on its INP. crossed_pair is input_pair's spec with its gates' pair given in the other order, INN left of INP, so that every cell gives each stage node's P pin one column left of its N pin and each stage's two nets can be routed side by side as translations of each other. output_pair is input_pair's spec under a name of its own, so that stage 3's ring, which drives the block's outputs, can be told from the others (the pair_ring_cut fault opens it alone). Both are in signoff/vco.toml's cell list, and ``make check`` runs the gates, centroid, neighbour, rings and pair-capacitance checks on them.

.. list-table::
   :header-rows: 1

   * - Row, from the top
     - Cells, from the left
   * - pMOS row
     - crossed_pair, input_pair, output_pair, tail_mirror, 2.76 um apart, their tops in line
   * - over the pMOS row
     - cd_array, its pin stubs starting 2 um above the pairs
   * - first nMOS row, 9.2 um (20 tracks) below
     - stage_loads and park under the pairs, vtoi, and cascodes under the mirror's pins
   * - second nMOS row, 11.04 um (24 tracks) below
     - replica_amp, sequence, replica_switches, bias

cd_array lies over the three pairs and the left end of the mirror, and reaches down over the tops of stage_loads, park and vtoi. Its units and sheet are met3 and met4, which no cell under it uses, since none there holds a MiM leaf, and its bottom plate on VSS shields the rows. Its met2 stubs and pin row lie above the pMOS row and its strap, so the stage nodes reach the Cd pins in a channel above the pairs and the loads and park switches in the channel below them. Over the rows the block takes 69,501 um2. ``python vco/layout.py --cd-study`` estimates the block with the array beside the rows from the outlines of the cells placed so, grown by the built block's margin: 84,800 um2 with it above the pMOS row and a channel between, and 90,326 um2 with it left of the rows. The array therefore lies over the rows.

VDD and VSS are straps, drawn before the routes and given to the router as supplies. VDD's strap lies on the top sides of the four pMOS rings, run 0.3 um outward and joined across the gaps, and on a met1 rail along the VDD bars of each row of sub-blocks. Every bar of a row lies half a bar above a grid row, so the bars of a row are in line, and the assembler refuses the floorplan otherwise. A met2 spine 3.68 um right of the cells joins the rails through a via on each. VSS has a met1 rail under each nMOS row on the VSS bar of its tallest cell (vtoi and replica_amp), a met2 riser with a via at each end from every other bar and from the VSS pins of stage_loads and park, and a met1 strap along cd_array's pin row from its leftmost VSS pin, whose via's met2 is no wider than the pin, because the next pin is 0.18 um away. A met2 spine left of the cells joins them. The supplies' pads are the spines' outer ends, VDD's at the top right corner and VSS's at the bottom left.

Every other pin of the block is a met2 pad 0.26 um wide and 1 um long on a grid node at the block's edge, labelled with the pin's name: VC, VREF and EN beyond the VSS spine on the left, IBIAS beyond the VDD spine on the right, and OUTP and OUTN above cd_array's output pins, P left of N.

The net list routes the six stage nodes as three pairs, each net joining its pair's drains, the next pair's gates, its load, its Cd pin and its park switch, and the block's outputs their pads too. The other nets join the tails and the mirror's halves to the cascodes, the bias lines, the replica loop, the sequence's lines and the inputs to their pads. The route takes about 40 s. Its record gives each pair's way and the stubs that evened it (doc/results.rst, Block assembly, has the lengths and cuts of a run).

The netlist for LVS is the schematic with every device flattened to the top, sized by the schematic's own expander as the sub-block cells' are, and the kept dummies of every placed cell. These are the dummy lines of each cell's netlist for LVS (the drawer's for the arrays and stage pairs, a sub-block's own for a sub-block), renamed into the instance (``Xpair1_DUMMY_0``), with each net on a port of the cell taken to the block's net on that port, as TAIL to T1. A sub-block's inner nets already carry the schematic's flattened names. ``make dummies`` (part of ``make check``) runs ``vco/dummies.py`` on Magic's netlist of the block and this netlist. A kept dummy is a transistor whose drain and source are one net other than its bulk, counted by that net, its gate, its bulk, model, W and L, with names in lower case as ngspice and netgen read them. The check fails when the two counts differ in any key, and a missing file, a transistor without four nets or without a plain W, L and m, and a netlist that ends inside a ``.subckt`` are errors (exit status 2). tests/test_dummies.py holds a dummy more on either side, one of another L, net or gate, a bulk dummy that neither side counts, ``m``, and each bad input.

signoff/vco.toml gives ring_vco this layout and netlist with parasitics "c" and its reduced extraction (``make reduced``), on which every row is judged. ``make check`` runs the rings check on ring_vco flattened, so every ring of its cells is found where it is placed, the routes check with its pairs from vco/ring_vco.toml, and the pair-capacitance check on each stage's two nets in Magic's netlist of the block.

.. list-table::
   :header-rows: 1

   * - Fault
     - Planted as
     - Must fail
   * - ibias_left_on
     - the powerdown bench's reference left on with EN low
     - spec:powerdown_current
   * - pair_ring_cut
     - output_pair's ring opened by one tap's length in the ring drawer
     - make rings on ring_vco
   * - metal_spacing_cut
     - the met2 riser from stage_loads' VSS pin moved 0.15 um toward its VBN pin, 0.05 um from it
     - drc
   * - unequal_pair_routes
     - the router's comparing and evening skipped for N1P and N1N, the second carried on by stubs
     - make routes on ring_vco
   * - replica_double_w
     - M5 drawn at eight fingers in stage_loads, centred, with the ratio declared
     - lvs:ring_vco
   * - vtoi_open
     - MCAS's drain drawn on a net of its own inside vtoi, so that no route joins the V-to-I output to PM
     - lvs:ring_vco

Each layout fault's build is ``make cells``, which rebuilds what its patch touches and ring_vco. The plan holds the last two to spec:swing_high and spec:tuning_high. signoff cannot judge a spec row on a layout that fails LVS, so they are held to LVS and their spec rows' form is a pending row (doc/results.rst, Faults on the layout, says what was seen).

LEF abstract
~~~~~~~~~~~~

``python -m wurlay.lef GDS --out LEF`` writes the LEF 5.8 abstract of a cell from its GDS, one macro of CLASS BLOCK in 1000 database units a micron. The cell is the file's only top cell, or the one that ``--cell`` names. ``make lef``, part of ``make all``, writes build/lef/ring_vco.lef from build/gds/ring_vco.gds.

SIZE is the bounding box of every shape of the cell and its subcells. The shapes keep the layout's coordinates, and ORIGIN is the box's lower left corner negated, so that this corner lands on the placement point. FOREIGN names the cell with no offset. signoff's lef check reads a macro's outline from SIZE and ORIGIN in the same way and lays the shapes on the layout unmoved.

The ports and their directions and uses are given on the command line, one ``--pin NAME DIRECTION USE`` each. Every port must be labelled in the top cell on the label layer (purpose 5) of li1, met1, met2, met3 or met4. Its PORT holds each shape of that metal, merged over the cell and its subcells, that one of its labels lies on, so a port labelled on two metals has shapes on both. Every other shape on li1 to met4 is merged by layer and written under OBS, with the ports' shapes left out, so that the level above can reach them. A merged shape with holes is cut into convex pieces, rectangles in a Manhattan layout, because a LEF POLYGON has no holes.

A routed cell also carries a label on each routed net without a pad. ``--nets`` reads the router's net list of the cell: its ports must be exactly those of the command line, and the labels of its other nets are left out of the pins, their metal staying under OBS.

.. list-table:: ring_vco's pins
   :header-rows: 1

   * - Pin
     - Direction
     - Use
     - Shapes
   * - VDD
     - INOUT
     - POWER
     - the met1 strap over the pMOS rings, and the met2 spine with its pad
   * - VSS
     - INOUT
     - GROUND
     - one met1 rail, and the met2 spine with its pad
   * - EN, VC, VREF
     - INPUT
     - SIGNAL
     - the met2 pad
   * - IBIAS
     - INPUT
     - ANALOG
     - the met2 pad
   * - OUTP, OUTN
     - OUTPUT
     - SIGNAL
     - the met2 pad

IBIAS takes USE ANALOG because it carries the reference current, which must never be buffered. The writer exits with status 2 and writes nothing when the GDS is missing, empty or unreadable, holds no cell, several top cells without ``--cell`` or not the named cell, or has a database unit that is no whole number of nanometres. It also fails on a cell without shapes, a label that lies on no shape of its metal (a label on a shape's edge lies on it), a label that is neither a port nor a net of the net list, two names labelled on one shape, a port without a label, a direction or use that LEF does not define, and a net list whose ports differ from the command line's.

signoff/vco.toml gives ring_vco this LEF, and signoff's lef check holds the macro's size against the layout, each pin to its own net's metal and every piece of metal to a PIN or OBS shape. tests/test_lef.py writes the LEF of a small cell drawn in the test, a labelled met2 pin, a met1 obstruction and an li1 shape, and compares the pin, the obstructions, SIZE and ORIGIN with the drawing. It also holds a label on the shape's edge, which passes, and each failure above, among them a label 5 nm off its shape.

Behavioural model
~~~~~~~~~~~~~~~~~

``vco/model/vco.va`` is a Verilog-A model of ring_vco with the block's pins, which ``make model`` compiles with OpenVAF into ``build/model/vco.osdi`` and which ngspice loads with ``pre_osdi`` (signoff through ``osdi`` under ``[spice]``). Its frequency follows VC through the V-to-I converter's knee, a slope that falls off where the converter saturates, and the offset current beneath both. The supply moves it by a fixed pushing, the temperature through the knee's threshold, the nMOS mobility and the offset current, and the kit's corner through five instance parameters that a deck sets from the kit's own corner parameters:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Kit parameter
   * - dvthn, u0n
     - ``sw_vth0_sky130_fd_pr__nfet_g5v0d10v5``, ``sw_u0_sky130_fd_pr__nfet_g5v0d10v5``
   * - dvthp, u0p
     - ``sw_vth0_sky130_fd_pr__pfet_g5v0d10v5``, ``sw_u0_sky130_fd_pr__pfet_g5v0d10v5``
   * - cam
     - ``sw_cap_mim_ca``

With EN low the outputs rest at OUTP high and OUTN low, as the parked block does, and the model draws the power-down current. After EN rises the outputs stay at rest until the start of oscillation, run fast at first by a decaying excess, and settle at a time that follows the temperature and the two thresholds. OUTP and OUTN are ideal sources about the block's common mode with the fitted differential swing. IBIAS sinks its current through 500 kohm, and EN, VC and VREF draw nothing.

``make fit-model`` runs ``vco/model/fit.py`` after a sign-off run, outside CI, and writes ``vco/model/params.va``, whose first lines name the run's commit and what the fit used. It takes the tune bench's coarse runs at VC = 0.5, 1, 1.5, 2 and 2.5 V at tt, ss_hot_low, ff_cold_high and sf_hot_low, fits the frequency's eleven parameters to them by least squares of the log of the ratio, and takes the pushing as the mean of the pushing bench's figures there. The start-up's excess and time constant come from tt's last in-band run, the settling times from the first and last in-band runs of each fitted corner, the swing and the supply current from the coarse runs by linear least squares, the common mode from tt's in-band runs, and the power-down current from the powerdown bench. fs_cold_high and every VC point between the fit's are left to the model bench.

``bench/model.sp`` runs the model beside the reduced extraction of ring_vco, each on its own supply and reference and with the same 100 fF loads, at VC = 0.75, 1.25, 1.75 and 2.25 V, each from EN rising at 50 ns to 3.2 us. ``bench/model_post.py`` counts each side's frequency over 2.2 to 3.2 us and times its settling from EN by the tune bench's rule (every later cycle within 1% of the final frequency and 10% of the final swing), and prints model_f_err_pct and model_restart_err_pct, the worst differences over the four points in percent of the block's. signoff/vco.toml holds them within 3% and 10% in the project's rows model_frequency and model_restart. The post script fails on a missing or garbled run line or waveform and on a side that does not oscillate or never settles.


Datasheet
~~~~~~~~~

``make datasheet`` runs ``vco/datasheet.py`` after ``signoff run signoff/vco.toml`` and writes build/datasheet/ring_vco.md with its PNG plots. It reads the run's report.json and spec/values.csv, the tune bench's run folders, build/lef/ring_vco.lef and signoff/vco.toml with the limits that it includes, and never writes into the run. The document gives the circuit's description and block diagram, the pins from the LEF, the operating range from the corners, every row with its limit, the value at tt, the report's worst figure with its corner or sample and its result, f(VC), swing, start-up and supply current from the tune runs, the mismatch samples' swing, the outline with its pins, the model's and the jitter bench's figures, and a comparison with the measured VCO of "A 2.4 GHz Low Power ASK Transmitter for Wireless Capsule Endoscope Applications", section 4. Each table and plot names the run by the checkout's commit (marked dirty when tracked files differ) and report.json's time, which ``--commit`` and ``--date`` replace, and the document says whether the inputs that the run hashed still match the checkout. A missing or garbled input stops it with the file named. tests/test_datasheet.py builds it from the cut-down run in tests/fixtures/datasheet/ (written from a real run by its ``cut.py``) and holds every figure of its specification table to the report's.

Benches
~~~~~~~

The benches are ngspice decks that signoff runs at every corner, or for the swing bench on the mismatch samples at tt. Each one feeds the block from VDD, holds VREF at 400 mV throughout, and draws the 2 uA reference from VDD through a source that follows EN, so the reference counts in the supply current and is off while EN is low. Each loads OUTP and OUTN with 100 fF to ground, which stands for the ASK switch network with the filter behind it, the loop's limiter and their wiring, and which stage 3's Cd is two units short of. A bench is not a signed-off block, so these are plain capacitors. The benches run ring_vco's reduced extraction, which carries the wiring of every node, so they carry no other capacitor. The tests that run a bench on the schematic (tests/test_bench_points.py and tests/test_vco_point.py) add a capacitor on each stage node for its wiring, of the value that ``vco/sizing.toml`` gives under ``[node.wiring_ff]`` from the extraction, on the inner nodes by their path in the instance (``cwire_n1p xdut.n1p 0 171.7f``) and on the outputs by their nets.

``bench/loads.py DECK...`` reads each deck that instantiates ring_vco at its top level and fails (exit status 1) when OUTP or OUTN carries anything but 100 fF to ground, within 0.1%, summed over the capacitors from that net to node 0, gnd or the ring's VSS net. It also fails on a capacitor with a node inside the ring (``xdut.n1p``), because the extracted block carries its wiring and such a capacitor would count it twice. Comments and the ``.control`` section do not count. A value must be a plain number with its scale letter, so an expression such as ``{cl}`` is refused as unreadable, as are a ring instance without its eight nodes, a ``.subckt`` or ``.control`` section left open, and a file that cannot be read. The deck's first line is its title and never an element. A deck without the ring is not judged. ``make check`` runs it on every deck in bench/, and ``tests/test_loads.py`` on those and on the planted decks in tests/cases/loads/.

``bench/tune.sp`` runs a coarse pass at VC = 0.5 to 2.5 V in steps of 0.25 V, each run a 2.8 us transient from EN rising at 50 ns with its window from 1.8 us. It then places ten runs by interpolating the coarse pass's frequencies: 15 MHz, seven targets spread evenly over 16 to 24 MHz, 25 MHz, and a restart at 20 MHz. The lowest and highest in-band runs last 4.65 us and are timed from EN. The restart runs, drops EN from 1.05 to 2.05 us, and is timed from the second EN edge to 6.65 us. A timed run's window starts at least 4 us after its EN edge, more than twice the slowest start-up, so that its final values are final. Every other run lasts 2.4 us with its window from 1.8 us. Every window starts after the extracted block's start-up at its slowest corner, 1.5 us at ss_hot_low, because a window that opens earlier sees the frequency still falling, and the crossing count and ``.meas`` then differ by more than the bench allows. Each run writes its waveform (V(OUTP), V(OUTN), I(VDD), V(EN) and VBN) and one line of the form

::

    tune: run=band_3 vc=1.36 file=band_3.dat window=1.2e-06 end=1.8e-06 edge=none start=0 meas_f=1.89e+07 ibias_low=0 ibias_high=0 vdd=3.3

where ``window`` to ``end`` is the steady window, ``edge`` the EN edge from which start-up is timed, ``start=1`` marks the coarse ends, which must oscillate, ``meas_f`` is the frequency that ``.meas`` found over the first five cycles of the window, and ``ibias_low`` and ``ibias_high`` are the extremes of V(IBIAS) while EN is low.

``bench/tune_post.py`` reads these lines and waveforms. It counts rising zero crossings of V(OUTP) - V(OUTN) with a hysteresis of 10 mV. A run oscillates when its window holds five or more full cycles, each above 50 mV, with periods within 20% of their median. It prints the figures below. It fails (exit status 1) only when it cannot read what the deck wrote (a missing or garbled run.log or waveform, a run that stopped short of its window) or when V(IBIAS) leaves the rails by more than 10 mV with EN low. signoff voids every figure of a run whose post script fails, so a circuit that misses one of the bench's own conditions does not fail the script. It prints every figure that it still can, leaves out each figure that depends on the missed condition, and says why on its error stream, in a line ``tune bench leaves out FIGURES: REASON``. signoff fails a row whose figure is missing, so each miss still fails a row.

.. list-table::
   :header-rows: 1

   * - Missed condition
     - Figures left out
   * - no run oscillates
     - f_low_mhz, idd_20mhz_ua, inl_pct and t_settle_us; f_high_mhz is printed as 0 and n_band as 0, so both tuning rows fail
   * - a coarse end (``start=1``) does not oscillate
     - the range figure of its side: f_low_mhz for the lower VC end, f_high_mhz for the upper
   * - fewer than five in-band runs, or all at one VC
     - inl_pct
   * - 20 MHz not bracketed by oscillating runs
     - idd_20mhz_ua
   * - no timed run, or a timed run that does not oscillate, never settles or settles within 0.2 us of its final window
     - t_settle_us
   * - an oscillating run whose ``.meas`` found no frequency, or a crossing count and ``.meas`` more than 0.5% apart
     - f_low_mhz and f_high_mhz
   * - no run in the band, or no ceiling in ``vco/sizing.toml`` for the corner
     - vbn_headroom_mv

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - f_low_mhz, f_high_mhz
     - lowest and highest frequency over the oscillating runs
   * - n_band
     - oscillating runs in 16 to 24 MHz
   * - swing_min_mv, swing_max_mv
     - least and greatest differential swing (mean peak-to-peak of the window's cycles) over the in-band runs
   * - inl_pct
     - largest residual of the least-squares line of f against VC over the in-band runs, in percent of 8 MHz
   * - idd_20mhz_ua
     - VDD current over whole cycles, interpolated in frequency to 20 MHz
   * - f_check_pct
     - largest difference between the crossing count and ``.meas``
   * - t_settle_us
     - worst time from the timing edge until every later cycle lies within 1% of the final frequency and 10% of the final swing, the final values taken over the window that starts 6 us after the edge
   * - settle_drift_pct
     - largest frequency change between the two halves of a final window
   * - vbn_headroom_mv
     - VBN's ceiling at the corner (``[ceiling]`` of ``vco/sizing.toml``, read by ``SIGNOFF_CORNER``) less VBN's mean over the window of the in-band run with the highest frequency

``bench/powerdown.sp`` takes the operating point with EN low and VC = 2.5 V, prints ``idd_off_na`` and the line ``powerdown: ibias=... vdd=...``, and ``bench/powerdown_post.py`` fails the bench when V(IBIAS) lies outside the rails by more than 10 mV or when it cannot read that line. It follows the tune script's rule: these are its only exits with status 1, and ``idd_off_na`` is the deck's own figure, which the script never holds back. The planted case ``tests/faults/ibias_left_on.patch`` leaves the reference on with EN low, and signoff's fault check holds that it fails ``spec:powerdown_current/schematic``.

``bench/swing.sp`` holds the swing in each mismatch sample. signoff runs it on 40 fixed-seed samples at tt, where the rows swing_mc_low and swing_mc_high judge it. Its coarse pass runs VC = 1.1, 1.3, 1.5 and 1.7 V, about 14 to 27 MHz on the schematic at tt, each a 1.6 us transient from EN rising at 50 ns with its window from 1.0 us. It then interpolates the VC for the band's low edge, middle and high edge between the coarse points and runs each for 1.8 us, with its window from 1.2 us (runs point_16, point_20 and point_24). The edges are aimed at 16.08 and 23.88 MHz, 0.5% inside the band, because a straight line between coarse points lands low on the curved low end of f(VC): in the tune bench at tt the run aimed at 16.57 MHz came out at 16.53 MHz. A sample thus takes 11.8 us of transient. Each run writes its waveform and a line of the tune bench's form that begins ``swing:``.

``bench/swing_post.py`` measures each run with the tune script's cycle and swing code and prints ``swing_min_mv`` and ``swing_max_mv``, the least and greatest swing over the points that oscillate in 16 to 24 MHz, and ``n_band``, the number of such points. It leaves out both swings, and says why in a line ``swing bench leaves out swing_min_mv, swing_max_mv: REASON``, when fewer than two points lie in the band, a point does not oscillate, or a point's crossing count and ``.meas`` are more than 0.5% apart or its ``.meas`` found no frequency. A target that the coarse pass does not bracket is not run, and the deck says so in a ``swing note:`` line. The script fails only as the tune script does: on input it cannot read (a run that is neither ``coarse_K`` nor ``point_F`` among them) and on V(IBIAS) outside the rails with EN low.

``bench/swing_spread.py FOLDER`` reads the sample folders that a sign-off run leaves (``build/signoff/vco/spec/swing`` after ``signoff run``), measures every point again with the same code, and prints for each point the mean, sigma, least and greatest swing over the samples, and the worst sample's margin to each swing row's limit in ``signoff/vco.limits.toml``. It fails when the folder holds no sample, a sample cannot be read, or a sample's figures were left out.

``bench/pushing.sp`` runs at every corner. Its coarse pass runs VC = 1.0 to 2.2 V in steps of 0.3 V at the corner's supply, 2.2 us each with the window from 1.6 us. It interpolates the VC for 20 MHz, runs there (``seek``), and interpolates once more between that run and the coarse point on the other side of 20 MHz. At that VC it runs three transients of 3.3 us, with the window from 1.8 us, at the corner's supply and 0.1 V below and above it, clipped to 2.8 and 3.6 V (``supply_low``, ``supply_nominal`` and ``supply_high``), so a corner at 2.8 V runs 2.8, 2.8 and 2.9 V. The supply is the deck's parameter ``vsup``, which feeds VDD, EN's high level and the reference current, and each step is an ``alterparam`` and ``reset``. ``.meas`` counts 20 periods from each supply run's window. A corner takes 22.2 us of transient.

``bench/pushing_post.py`` prints ``push_pct_per_v``, the magnitude of (f_high - f_low) / f_nominal / (V_high - V_low) in percent per volt, from the crossing counts, and the signed value on its error stream. It leaves the figure out, with a line ``pushing bench leaves out push_pct_per_v: REASON``, when the coarse pass does not bracket 20 MHz (the deck then steps no supply), a supply run does not oscillate, its crossing count and ``.meas`` are more than 0.5% apart, or the run at the corner's supply lies more than 1% from 20 MHz. It fails on input it cannot read, on supply runs that are partial, out of order, at two VCs or at supplies that do not follow the clip, and on V(IBIAS) outside the rails with EN low.

``tests/test_swing_post.py`` and ``tests/test_pushing_post.py`` hold both scripts to synthetic runs. ``tests/test_bench_points.py`` runs each deck once in ngspice with the sizing's corner header and holds it to a second simulation: the swing of sample 1's point_20 against a plain transient of the same sample at the same VC read with ``.meas`` (pp of V(OUTP) - V(OUTN) over the same window) within 1%, with the plain run's frequency within 0.1% of the bench's and the circuit without mismatch more than 1% away; and the pushing figure at tt against three plain transients at the bench's VC and 3.2, 3.3 and 3.4 V, whose ``.meas`` frequencies over 20 periods give the figure within 1%.

``bench/jitter.py`` is the jitter bench, a command that signoff runs once for each corner on ring_vco's reduced extraction. An ngspice transient carries no device noise (``tests/test_transient_noise.py`` holds that premise), so the bench injects it. It writes its own decks in its run folder from ``bench/jitter.sp``, the block with its supplies and 100 fF loads, and runs each in its own ngspice process of one thread:

1. ``seek_K``: 2.2 us transients from EN rising, the frequency counted over 1.6 to 2.2 us by the tune bench's crossing code, from VC = 1.45 V along the model's gain of 22 MHz/V and then by a secant through the last two runs, until a run lies within 1% of 20 MHz; four runs at most.
2. ``op``: the operating point at that VC with EN high, every device terminal's voltage read, which must be balanced (V(OUTP) and V(OUTN) within 10 mV).
3. ``densities``: a copy of every MOS device of the block alone, its four terminals held at their operating-point voltages by ideal sources, with the sum of the copies' drain currents as the output of one ``.noise`` run at 0.1, 1 and 10 MHz. Each copy's generators reach the output with a gain of 1 V/A and nothing of the others, so their contributions are the devices' drain-current densities: the white part is the sum of every generator but the flicker one at 1 MHz, and the flicker part's slope and level are fitted over the three points. A device gets sources when it carries at least 10 nA with at least 50 mV across it; this leaves out the off devices, the logic at rest and the switches that are fully on, whose thermal noise the kit gives negative. ``devices.txt`` lists every device with its current, voltage and densities.
4. ``noise``, and at tt ``double`` and ``off``: a transient to 2.5 us plus 204 periods, with maximum step 1 ns, and each chosen device's noise current injected across its drain and source at 1, 2 and 0 times its densities. The run at 0 keeps its sources at zero so that it steps through the same breakpoints.

The sources are ``trrandom`` and not ``trnoise``. ngspice 45 seeds its generator with its process id at start-up (a run under gdb showed srand called with the pid before the deck was read), and ngspice's source fills trnoise's Gaussian pool at start-up, so two runs of one trnoise deck gave two different waveforms under each of ``setseed 5`` with ``reset``, ``set rndseed=5`` in .spiceinit and ``-D rndseed=5``, and so did two transients in one process after ``setseed 5`` and ``reset`` each; trrandom draws from the generator that ``setseed`` sets, and a deck that calls ``setseed 1`` before its transient repeats bit for bit. White noise of one-sided density S is a Gaussian value held for 1 ns with variance S / (2 ns); its density falls as sinc^2, by 1.2% at 60 MHz. Flicker noise of density K / f^alpha is the sum of held values with hold times 2, 4, 8 ns and so on past the run's end (the Voss construction), the variance of each proportional to its hold time to the power alpha - 1 and the sum fitted to K / f^alpha between 1 / (run length) and 50 MHz, which it follows within 17% from 0.3 to 30 MHz. ``--seed N`` changes the seed; the bench's runs use 1.

``bench/jitter_post.py`` reads the ``jitter:`` lines that the bench writes to run.log, takes each run's rising zero crossings of V(OUTP) - V(OUTN) after 2.5 us with the tune bench's code, and prints ``period_jitter_ps``, the standard deviation of the periods (sample form), and ``jitter_f_mhz``; at tt also ``double_jitter_ps``, ``off_jitter_ps``, ``doubling_ratio`` (double over noise) and ``floor_ratio`` (off over noise). It fails on a missing or garbled run line or waveform, a run without a regular oscillation by the tune bench's rule or with fewer than 200 periods, a run more than 2% from 20 MHz, and a ratio outside its window: 1.5 to 2.7 for the doubling and at most 0.2 for the floor. The project's rows jitter_doubling and jitter_floor in signoff/vco.toml hold the same windows at tt. ``tests/test_jitter.py`` holds the script to synthetic crossings with a known period jitter, each window just inside and outside in either order of the runs, one cycle, too few periods, noise alone, a wrong frequency and missing or garbled files; and it holds the sources to a second simulation, a white source's density within 5% and a flicker source's within 20% on a periodogram of its ngspice waveform, and the same seed to the same bytes.

The plan's two spec faults were first planted on the schematic's template, ``vco/ring_vco.spice``, where they failed ``spec:swing_high/schematic`` and ``spec:tuning_high/schematic``. With the layout, signoff judges every row on the extraction alone and extracts no layout that differs from its schematic, so each fault now changes the layout's generators and the schematic alike: replica_double_w gives M5 a sizing entry of eight fingers that stage_loads' pattern and the schematic's M5 both take, and vtoi_open puts MCAS's drain on a net of its own in the template that the sub-block drawer follows. Each rebuilds with ``make reduced``, passes LVS, and must fail its row on the extracted block.
