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

The upper bound of L is that of the kit's model bins. A finger wider than 25 um is refused and must be split, so that taps on both sides of a row keep every point of its diffusion within the 15 um reach of LU.2 and LU.3. ``python -m wurlay cell SPEC.toml`` writes ``build/gds/NAME.gds``, ``build/spice/NAME.spice`` and ``build/cells/NAME.json``. A bad spec stops with a message that names the key and the rule, exits with status 2 and writes nothing.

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
   * - B
     - the body tap's met1, a p-tap for an nFET or an n-tap inside the n-well for a pFET

The body tap is a horizontal tap strip under the source bus, at least difftap.15b (0.37 um) from the diffusion. Where the top of the diffusion lies 15 um or more from its contacts, a second tap is drawn above the drain bus, and both carry a B label. The taps serve the standalone cells until the guard rings replace them.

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
     - the delay stage's triode load
   * - pfet_pair
     - pFET
     - 10
     - 0.5
     - 4
     - one side of the delay stage's input pair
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

Own checks
----------

``make check`` reads each built GDS with klayout.db and compares it with its spec. Gates are found as poly over diffusion. For each gate, L is the side that has source and drain diffusion on both ends, and W the other. The check fails when the number of gates differs from the spec's fingers, when any gate's W or L differs from the spec, or when any vertex or label of the cell is off the 5 nm grid. A missing or unreadable GDS fails.
