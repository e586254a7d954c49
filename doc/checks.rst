Geometry checks
===============

signoff runs the kit's DRC deck, Magic and netgen LVS and the extraction on every cell. Three checks of the library cover what those runs cannot see: a guard ring that is not closed, matched devices whose centroids have moved apart, and a mismatch that only the kit's KLayout LVS deck would report. Each one reads the GDS that ``make views`` draws and the cell descriptions that the netlist writer produces, judges every cell of ``build/spec/cells.json``, ``build/spec/cells_hv.json`` and ``build/spec/primitives.json``, and prints one line for each cell, ring or group it judged. Each exits non-zero on a violation and on a GDS, description, record or layer that is missing, empty or cannot be read, with a message that names it.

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

Ring closure
------------

Every call of the ring generator records the ring's outer box, width, tap and the cell it is drawn in, and ``build.py`` writes the records of each cell to ``build/gds/NAME.rings.json``, once for every placement of that cell. The check compares the number of records with the number of rings that the description implies (one for each island, row and resistor array, one more around a block, twice that in an abutted cell, none in a bit tile), so a ring that the generator leaves out is reported as missing. For each ring it then requires the whole band between the outer and inner box to be covered by Activ, by Metal1, and by pSD (ptap) or NWell (ntap), every contact in the band to lie on both Activ and Metal1, at least one contact on each side, and all GatPoly of the ring's cell to lie inside the inner box. A covered band is a closed loop, so a gap of any width is found. The first uncovered place is printed as ``ring open`` with the cell and the ring.

The ``ring_gap`` fault in ``signoff/mirror.toml`` plants ``tests/faults/ring_gap.patch``, which cuts a 20 nm gap into the outer ptap ring of the block, rebuilds the GDS and runs ``make check-rings``. On the patched copy the check reports the gap in the outer ring of both forms of the block.

Centroids
---------

The matched groups are the pair M1 and M2 of ``cc_mirror``, ``body_mirror_pmos`` and their hv forms, and the devices MA and MB of ``matched_pair``. Each copy of an abutted cell is a group of its own. The check extracts the devices of the GDS with KLayout's netlist extractor and the layer derivations of the kit's LVS deck, one device per gate area, names the nets from the port and net labels, and assigns each finger to the device of the description with the same model, source and drain, gate and bulk. A finger with every terminal on the well net is a dummy. Every finger must be assigned, and each device must have the number of fingers that the description gives. The centroid of a device is the area-weighted centre of its gate areas.

On the cells of this commit all 11 groups read 0.00 nm (run of ``make check-centroids`` while the check was written). Note that nets are matched by label name, so the check depends on the labels that the generators place.

KLayout LVS
-----------

signoff's LVS reads the SPICE view. The kit's deck (``libs.tech/klayout/tech/lvs/run_lvs.py``) reads a CDL view instead, which the netlist writer produces beside it as ``cells/NAME.cdl``, with M elements for the MOS devices and R elements for the rppd units. The deck extracts tap devices only under text on its label layer 63/0, which the generators do not draw, so the CDL holds no tap elements. ``make klayout-lvs`` runs the deck in deep mode on every cell, each in its own folder under ``build/klayout_lvs/``, and reads the outcome from the summary of the run's log and the verdict line of the deck's log, because the deck exits 0 when the netlists do not match.

The deck removes devices whose terminals all lie on one net from the layout netlist only (``apply_rfmos_model_mapping`` in ``rule_decks/rfmos_model_mapping.lvs`` purges the layout side before the comparison), and whether a dummy is removed depends on the hierarchy that the deep mode builds. The shorted end dummies of the folded rows are therefore missing on the layout side and left over in the CDL. The 12 cells where this happens are listed in ``signoff/pending`` as ``javelin:klayout_lvs:CELL`` rows whose reason starts with ``tool:``. For a listed cell the check accepts the mismatch only when every unmatched device is a shorted device of the CDL and a second run, with the CDL's shorted devices of those models and nets left out, matches. Any other mismatch fails, and a listed cell that matches fails too, so its row must then be removed.

In the run of ``make klayout-lvs LVS_JOBS=2`` on the cells of this commit, 9 cells matched (the rings, the resistor arrays and the bit tiles) and the 12 listed cells matched once their shorted dummies were left out, in 62 s on two cores.

This check found that the SPICE views held two dummies per row while the generator draws two per line of a folded row. signoff's LVS drops shorted dummies on both sides and did not see it. The views now hold every drawn dummy.
