Primitives
==========

The library draws its blocks from six primitives. Four of them (the common-centroid mirror, the n-well island and the two guard rings) are drawn at the sizes of the mirror and are described in :doc:`mirror`. The other three are drawn from spec objects of their own: the matched pair, the resistor array and the ROM bit tile. Each of them is signed off alone and abutted with a copy of itself in ``signoff/mirror.toml``, with wire resistance and capacitance extracted.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - Ports
   * - matched_pair
     - two sg13_lv_nmos devices MA and MB of 4 fingers of 2 um by 0.5 um in ABBA order, one dummy at each end, in a ptap ring
     - DA, DB, GA, GB, S, VSS
   * - matched_pair_abut
     - two matched pairs side by side, boundary on boundary
     - DA_1 to S_1, DA_2 to S_2, VSS
   * - resistor_array
     - four rppd units of 0.5 um by 10 um in series, one dummy at each end, in a ptap ring
     - A, N1, N2, N3, B, VSS
   * - resistor_array_abut
     - two resistor arrays side by side
     - A_1 to N3_1, A_2 to N3_2, VSS
   * - rom_bit_0, rom_bit_1
     - one bit tile of one sg13_lv_nmos of 0.5 um by 0.13 um, programmed 0 or 1
     - BL, WL, VSS
   * - rom_bit_2x2
     - four tiles programmed 1, 0 in the top row and 0, 1 in the bottom row
     - BL0, BL1, WL0, WL1, VSS

VSS is one port in the abutted cells, because both copies tie the same substrate.

Matched pair
------------

The two devices share the source S and have their own gates and drains. Units are placed in ABBA order, so that neighbours share a source or a drain column and the two centroids fall on the middle of the row. Each run of neighbouring fingers of one device gets a poly pad with contacts, which stops short of the other device's gates, and a via up to the gate track of its net. GA and GB run on separate Metal2 tracks above the fingers, and the source and drain tracks run below them. A channel at the left joins the tracks and carries the port labels, as in the islands of the mirror.

The device is a parameter. With sg13_lv_pmos the pair is drawn in an n-well inside an ntap ring on VDD, and the abutted cell keeps VDD_1 and VDD_2 apart. Long rows are folded into lines in the same way as the rows of the mirror, only into folds that keep every device within 20 um of its ring.

Resistor array
--------------

Every unit is the kit's rppd PCell with the spec's width, length and bends. A bent unit is given the spec's length as the PCell's l, because a length computed from the bent shape would be extracted longer than drawn. Units stand in one row with 300 nm of poly space, so that the implant and salicide block of neighbours merge. In series the ends alternate between the top and the bottom of the row, and every joint is one Metal1 strap between neighbours. In parallel every top end is A and every bottom end B. Each net is brought out on a Metal2 pin with the name that the SPICE view gives it.

With an odd number of bends both ends of a unit lie at the bottom of the row. Neighbouring units are then mirrored in turn, and each dummy is mirrored against its neighbour, so that facing ends stand at the same height. From 3 bends on, the PCell draws its right end 10 to 20 nm lower than its left end, and two unlike ends side by side would leave a step in the merged salicide block within the 0.2 um of Sal.d from the next contact head.

The dummies are the same PCell as the units. Each dummy has one end strapped onto the ptap ring on VSS and the other end left open on a net of its own (DUMMY_L and DUMMY_R in the views). The dummy body is held at VSS through its tied end and carries no current. The ring also ties the substrate under the units.

Do not tie both ends of a dummy to VSS. Magic then extracts a bent dummy as a resistor with a single terminal. With an even number of bends the two ends face opposite ways, Magic takes the device for a ring-shaped one, finds no width, and writes whatever its width variable held before (the width of the previous device or a random value). signoff's LVS fails when that value is negative. In repeated runs of signoff's LVS on arrays of four units drawn with both dummy ends on VSS (commit 814dc1a, outside CI), 19 of 36 runs failed with 2 bends and 16 of 24 with 4.

ROM bit tile
------------

A tile is 1.02 um wide and 1.65 um high. The word line runs across the tile in poly with a contact to a Metal1 line above it, so tiles placed side by side join their word lines. The bit line is a Metal2 line over the drain from the bottom to the top of the tile, so tiles placed one above the other join their bit lines. A Via1 ties the drain to the bit line when the bit is 1. When the bit is 0 there is no via and the drain is a net of its own. The source goes down to a Metal1 VSS rail over a ptap strip at the bottom of the tile, so every tile carries its own substrate tie and any array keeps each N+ area within the 20 um of LU.b. A Metal2 VSS line over the source joins the rails of the rows in an array.

Arrays are built from one tile cell for each bit value, placed by instance. The first row of the code is the top word line and the first column the left bit line. The 8x8 arrays of the ROM read path are drawn the same way (:doc:`rom`, Layout).

Unit orders
-----------

``javelin_bias.floorplan`` holds the order of units in every row: the common-centroid order of the mirror, the ABBA order of the pair, the folds of long rows, the ends of each resistor unit and the tiles of a bit array. The netlist writer reads the order from it, and the layout reads it from the description that the netlist writer produces, so the two cannot disagree.

Your own sizes
--------------

The default sizes are the spec objects in ``javelin_bias.spec.PRIMITIVES``. To draw others, write a file with a complete ``[matched_pair]`` or ``[resistor_array]`` table or ``[[rom_bit]]`` tables (see ``tests/cases/primitives_all.toml``) and run::

    .venv/bin/python -m javelin_bias.netlist --primitives --spec my_primitives.toml --description build/spec/mine.json

The build stops with a message that names the field, before anything is written, for a unit count of the pair that is odd or under 2, a resistor width or length under the 0.5 um least of rppd, a bit other than 0 or 1, a finger under 0.3 um or off the 10 nm grid, a gate length under the device's least, and a kit or device that is not on this machine.

Hand checks
-----------

Two checks compare the extracted netlists of the default cells with the spec objects. Both run in ``make test`` on the GDS that ``make views`` draws, and both fail when the GDS is missing.

``python -m javelin_bias.checks.resistance`` simulates the extracted resistor_array in ngspice at the typical resistor corner and compares the resistance of one unit (A to N1) and of the whole array (A to B) with the kit's 260 ohm per square times the drawn squares. It fails above 10 % in either direction. On the layout of this page it read:

.. list-table::
   :header-rows: 1

   * - Figure
     - Extracted
     - 260 ohm x squares
     - Difference
   * - R1, 20 squares
     - 5248.8 ohm
     - 5200 ohm
     - +0.94 %
   * - A to B, 80 squares
     - 20940.0 ohm
     - 20800 ohm
     - +0.67 %

The unit figure contains 48.7 ohm of extracted wiring. The rest is the kit model, in which each end adds (35 - 4.5) ohm um / 0.5 um = 61 ohm on an extracted netlist, and the body is 260 ohm x 10 um / 0.512 um.

``python -m javelin_bias.checks.sizes`` holds the gate length, finger width, finger count and total width of every MOS device in an extracted netlist equal to the SPICE view within 0.5 nm, device by device, matching devices by their nets. It runs on rom_bit_1, rom_bit_2x2 and matched_pair.

LEF abstracts
-------------

Every drawn cell has a LEF abstract in ``lef/NAME.lef``, the mirror cells of both forms included, so that a digital flow such as OpenROAD can place a block beside standard cells. ``python -m javelin_bias.lef`` writes it from the drawn GDS (``make views`` writes ``build/lef/``), with the layer names of the kit's technology LEF (``libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef``) and their GDS layers from the kit's layer map. Each abstract is a ``CLASS BLOCK`` macro whose size and origin come from the cell's boundary (prBoundary), so the macro's lower left corner is that of the boundary. It holds one pin for each port, in the order of the SPICE view, with the direction and use of the cell's pins table (the mirror's supply is ``USE POWER`` and its ground ``USE GROUND``). The pin's rectangles are the pin shapes that the top cell labels with the port's name. Every other metal shape of the cell, on every metal that it draws (Metal1 and Metal2 for the present cells), is an obstruction, so a router reaches a pin only at its pin shape.

To place a cell, read the kit's technology LEF and the cell's LEF, and give the cell's GDS to the step that merges the layout:

.. code-block:: tcl

   read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
   read_lef lef/body_mirror_pmos.lef

In OpenROAD-flow-scripts the LEF goes in ``ADDITIONAL_LEFS`` and the GDS in ``ADDITIONAL_GDS``. A cell abstract has no site, because a block is not placed in a row. Only reading the abstracts into OpenROAD is tested. No cell has been placed and routed to in a flow yet, so whether a router reaches each pin past the obstructions is not known.

signoff's lef check judges each committed abstract against its layout (size, pins on their own nets, all metal covered), and its rebuilt check holds the committed copies equal to the built ones. ``tests/test_lef.py`` reads every cell LEF into OpenROAD and fails on any warning or error, and compares the size, origin and one pin rectangle of rom_bit_2x2 (BL0) and cc_mirror (VG) with a KLayout query of a fresh drawing. A GDS that is missing, unreadable or has more than one top cell, a port without a labelled pin shape, a pin shape without a label, a label that names no port, a coordinate off the 5 nm grid and a metal that the technology LEF lacks each stop the writer with a message that names the cell, and nothing is written.

Limits
------

Only the default shapes are signed off in CI. Other sizes and the pMOS pair were drawn and run through signoff's DRC, LVS and extraction while the generators were written, outside CI, and passed. With the present dummies, arrays of 0 to 5 bends in series, of 2 and 3 bends in parallel and of 2 parallel units with 1 and 3 bends passed signoff's DRC once and its LVS in every one of 6 or 12 repeated runs, outside CI, and ``make test`` draws and matches bent arrays in series and in parallel in signoff's LVS. The kit's KLayout LVS does not match bent units, because it reads a length of 10.5 um at 1 bend and 10.73 um at 2 bends where the PCell's l is 10 um, so ``make klayout-lvs`` runs on the unbent default cells only. signoff's check that no cell equals a kit cell runs only for cell libraries, not for the analog configuration of these cells. It was run once on the three bit tiles from a cell-library configuration outside the project and passed.
