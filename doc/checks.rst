Geometry checks
===============

signoff runs the kit's DRC deck, Magic and netgen LVS and the extraction on every cell. The checks of the library cover what those runs cannot see: a guard ring that is not closed, matched devices whose centroids have moved apart, a mismatch that only the kit's KLayout LVS deck would report, N+ diffusion out of reach of a substrate tie, a contact cut into pieces, and the space beside wide metal lines, which the kit's deck also measures. Each one reads the GDS that ``make views`` draws and the cell descriptions that the netlist writer produces, judges every cell of ``build/spec/cells.json``, ``build/spec/cells_hv.json`` and ``build/spec/primitives.json``, and prints one line for each cell, ring or group it judged. Each exits non-zero on a violation and on a GDS, description, record or layer that is missing, empty or cannot be read, with a message that names it.

.. list-table::
   :header-rows: 1

   * - Command
     - What it proves
     - Planted cases in its tests
   * - ``make check-rings``
     - every guard ring is closed in diffusion, implant and Metal1, has contacts on all four sides and holds every device it guards in its hole
     - a 20 nm gap, a 5 nm overlap that closes it, a missing side, a gate 5 nm outside the hole, a missing ring
   * - ``make check-centroids``
     - the gate-area centroids of the two devices of every matched group lie within 5 nm (one grid step)
     - offsets of 5, 6 and 10 nm in both orders, a group of one, a finger that cannot be assigned
   * - ``make klayout-lvs``
     - every cell matches its CDL view with the kit's KLayout LVS deck
     - a CDL with one width changed, a missing summary
   * - ``make check-rules``
     - every part of every N+ area outside an n-well lies within 20 um of a contacted substrate tie (LU.b), every contact is a whole square or bar, and the space beside every wide metal line meets M1.e, M1.f, Mn.e, Mn.f and TM2.bR
     - ties at 19.995 and 20.005 um, a strip from 5 to 25 um, corners at 20.000 and 20.004 um, a square, 70 by 160 nm pieces, a bar, a bar cut in two, each wide-metal limit just met and just missed in both orders, a garbled GDS, a missing layer

Ring closure
------------

Every call of the ring generator records the ring's outer box, width, tap and the cell it is drawn in, and ``build.py`` writes the records of each cell to ``build/gds/NAME.rings.json``, once for every placement of that cell. The check compares the number of records with the number of rings that the description implies (one for each island, row and resistor array, one more around a block, twice that in an abutted cell, none in a bit tile, and in a ROM code cell the outer ring, the ring of the sense column and the rings of its mirror), so a ring that the generator leaves out is reported as missing. For each ring it then requires the whole band between the outer and inner box to be covered by Activ, by Metal1, and by pSD (ptap) or NWell (ntap), every contact in the band to lie on both Activ and Metal1, at least one contact on each side, and all GatPoly of the ring's cell to lie inside the inner box. A covered band is a closed loop, so a gap of any width is found. The first uncovered place is printed as ``ring open`` with the cell and the ring.

The ``ring_gap`` fault in ``signoff/mirror.toml`` plants ``tests/faults/ring_gap.patch``, which cuts a 20 nm gap into the outer ptap ring of the block, rebuilds the GDS and runs ``make check-rings``. On the patched copy the check reports the gap in the outer ring of both forms of the block.

Centroids
---------

The matched groups are the pair M1 and M2 of ``cc_mirror``, ``body_mirror_pmos`` and their hv forms, and the devices MA and MB of ``matched_pair``. Each copy of an abutted cell is a group of its own. The check extracts the devices of the GDS with KLayout's netlist extractor and the layer derivations of the kit's LVS deck, one device per gate area, names the nets from the port and net labels, and assigns each finger to the device of the description with the same model, source and drain, gate and bulk. A finger with every terminal on the well net is a dummy. Every finger must be assigned, and each device must have the number of fingers that the description gives. The centroid of a device is the area-weighted centre of its gate areas.

On the cells of this commit all 11 groups read 0.00 nm (run of ``make check-centroids`` while the check was written). Note that nets are matched by label name, so the check depends on the labels that the generators place.

KLayout LVS
-----------

signoff's LVS reads the SPICE view. The kit's deck (``libs.tech/klayout/tech/lvs/run_lvs.py``) reads a CDL view instead, which the netlist writer produces beside it as ``cells/NAME.cdl``, with M elements for the MOS devices and R elements for the rppd units. The deck extracts tap devices only under text on its label layer 63/0, which the generators do not draw, so the CDL holds no tap elements. ``make klayout-lvs`` runs the deck on every cell, each in its own folder under ``build/klayout_lvs/``, in deep mode unless the CDL places a subcircuit. A ROM code cell places the mirror and labels the mirror's VG, VX and VC in its top cell for the read bench, and a hierarchical compare takes those nets as pins of the mirror cell, which the mirror's subcircuit lacks, so such a cell is compared flat, and reads the outcome from the summary of the run's log and the verdict line of the deck's log, because the deck exits 0 when the netlists do not match.

The deck removes devices whose terminals all lie on one net from the layout netlist only (``apply_rfmos_model_mapping`` in ``rule_decks/rfmos_model_mapping.lvs`` purges the layout side before the comparison), and whether a dummy is removed depends on the hierarchy that the deep mode builds. The shorted end dummies of the folded rows are therefore missing on the layout side and left over in the CDL. The 12 cells where this happens, and the three ROM code cells that hold the mirror, are listed in ``signoff/pending`` as ``javelin:klayout_lvs:CELL`` rows whose reason starts with ``tool:``. For a listed cell the check accepts the mismatch only when every unmatched device is a shorted device of the CDL and a second run, with the CDL's shorted devices of those models and nets left out, matches. In a flat compare a net inside the placed subcircuit is named by the placement (IN for the mirror's BODY, ``mirror.VX`` for its VX), and the lines of the subcircuit are judged by those names. Any other mismatch fails, and a listed cell that matches fails too, so its row must then be removed.

In the run of ``make klayout-lvs LVS_JOBS=2`` on the cells of this commit, 9 cells matched (the rings, the resistor arrays and the bit tiles) and the 12 listed cells matched once their shorted dummies were left out, in 62 s on two cores.

This check found that the SPICE views held two dummies per row while the generator draws two per line of a folded row. signoff's LVS drops shorted dummies on both sides and did not see it. The views now hold every drawn dummy.

Layout rules
------------

``make check-rules`` runs ``python -m javelin_bias.checks.rules``, which reads each described cell from ``build/gds/NAME.gds``, flattens it and applies three checks to the merged layers. ``--file X.gds`` checks one GDS instead (its one top cell, or the cell that ``--cell`` names), and ``--only`` picks some of the checks. A GDS that is missing, empty or unreadable, that has no top cell or more than one, or that does not hold the named cell stops the run with a message that names the file, as does a cell without Activ, Cont or Metal1. Upper metals and implants that a cell does not draw are taken as empty.

The rule values are those of the kit's layout rules (SG13G2 Layout Rules, Rev. 0.4), read from the document in ``libs.doc/doc`` and compared with the rule tables of the kit's KLayout deck (``libs.tech/klayout/tech/drc/docs``). Every value below is the same in both.

.. list-table::
   :header-rows: 1

   * - Rule
     - Section
     - Value
     - Condition
   * - LU.b
     - 7.2.2
     - 20 um
     - largest distance from any part of N+ Activ in the p-well to a pSD tie
   * - Cnt.a
     - 5.14
     - 0.16 um
     - width of a contact, both least and greatest
   * - Cnt.b
     - 5.14
     - 0.18 um
     - space between contacts
   * - CntB.a, CntB.a1
     - 5.15
     - 0.16 um, 0.34 um
     - width of a contact bar, both least and greatest, and its least length
   * - CntB.b, CntB.b2
     - 5.15
     - 0.28 um, 0.22 um
     - space between contact bars, and from a bar to a contact
   * - M1.e
     - 5.16
     - 0.22 um
     - Metal1 line wider than 0.3 um, parallel run above 1.0 um
   * - M1.f
     - 5.16
     - 0.6 um
     - Metal1 line wider than 10 um, parallel run above 10 um
   * - Mn.e
     - 5.17
     - 0.24 um
     - Metal2 to Metal5 line wider than 0.39 um, parallel run above 1.0 um
   * - Mn.f
     - 5.17
     - 0.6 um
     - Metal2 to Metal5 line wider than 10 um, parallel run above 10 um
   * - TM2.bR
     - 5.25
     - 5 um
     - TopMetal2 line wider than 5 um, parallel run above 50 um

Latch-up reach
~~~~~~~~~~~~~~

An N+ area is Activ outside pSD and outside NWell, and a tie is Activ inside pSD and outside NWell that holds a contact. The check draws the zone within 20 um of the ties, each tie with a disc swept along its edges, and subtracts it from the N+ areas. Any part that is left is a violation, printed with the vertex of that part farthest from every tie and its distance. The line of each cell gives the farthest vertex of all its N+ areas and its distance, which is the cell's margin. The disc is a 720-gon whose radius is drawn 1 nm longer than 20 um to absorb the rounding of its corners to the 1 nm database grid, so a point is judged to within 1 nm, well under the 5 nm layout grid.

The kit's KLayout deck flags LU.b only for an N+ area that lies wholly beyond 20 um of every tie (``rule_decks/feol/7_2_latchup.drc`` keeps the N+ areas that do not interact with the ties sized by 20 um). An area with one end near a tie therefore passes the deck however far its other end reaches, which the planted strip from 5 to 25 um shows. The kit's rules document also notes that its latch-up rules are not checked by default.

Contacts
~~~~~~~~

Touching contact shapes are merged, and each merged shape must be a rectangle that is either a 0.16 um square or 0.16 um wide and at least 0.34 um long. Squares must then stand 0.18 um apart, bars 0.28 um apart and a bar 0.22 um from a square. A contact cut in two therefore fails by the size of its pieces, and a long bar cut into two pieces of legal length fails by their space. The kit's decks take any contact that is not square as a bar and check no width for bars, so the 70 by 160 nm pieces of a cut contact pass both decks that signoff runs. ``signoff/pending`` keeps that as ``javelin:mutants:split_contact`` with a reason that starts with ``tool:``, and this check stands in for it. The only bars in the drawn cells are the 0.36 by 0.16 um bars of the rppd PCell in the resistor arrays.

Space beside wide metal
~~~~~~~~~~~~~~~~~~~~~~~

The wide part of a line is what remains after the merged layer is shrunk and grown again by half the rule's width, so only parts strictly wider than the width are kept. For each edge of a wide part on the outline of the layer, the check finds every facing edge of the layer (another line, or the other side of a notch) closer than the rule's space, and reports the pair when the two edges share a run longer than the rule's run. A space equal to the rule's value passes, as does a run equal to the rule's run. The line of each cell gives the least space found beside a wide line with such a run, up to 1 um beyond the rule's space, or says that no line is wider than the rule's width. The check handles Manhattan edges only and stops on any other edge, naming the file.

Results and faults
~~~~~~~~~~~~~~~~~~

On the cells of this commit the run of ``make check-rules`` judged 21 cells with no violation in 2 s. The largest distance from N+ to a tie was 3.835 um (``body_mirror_pmos_hv``), and the least space beside a wide Metal1 line was 0.545 um, beside the 0.36 um Metal1 of the guard rings. No cell draws Metal2 wider than 0.39 um, so Mn.e and Mn.f found nothing to judge there, and no cell draws Metal3 or above. The distances printed by the check were compared with a hand calculation on the planted cases: a strip whose far end lies 25 um from the tie reads 25.000 um, and a corner 12 um across and 16 um up from the tie's corner reads 20.000 um.

Three faults in ``signoff/mirror.toml`` rebuild the GDS of the primitives with a patch from ``tests/faults`` and require ``make check-rules DESCRIPTIONS=build/spec/primitives.json`` to fail. The primitives hold every kind of ring, so each patch reaches them, and building only them keeps each fault to about 6 s (5.2 s to build and 0.8 s to check on two idle cores, against 12.3 s and 2.6 s for all 21 cells):

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Expected report
   * - ``split_contact``
     - cuts the leftmost bottom contact of every guard ring into two 70 nm pieces
     - ``contact of 70 by 160 nm``
   * - ``tie_unimplanted``
     - leaves the pSD implant off every ptap ring, so the ring is N+ and no tie
     - ``FAIL LU.b``
   * - ``ring_widened``
     - widens the Metal1 of every guard ring by 330 nm into its hole, which leaves 0.215 um beside it
     - ``FAIL M1.e``
