Adaptively biased body-driven mirror, pMOS form
===============================================

``body_mirror_pmos`` is a 1:1 current mirror on sg13_lv_pmos whose input sets the common well voltage of the pair instead of its gate voltage. ``body_mirror_pmos_hv`` is the same circuit with the pair and MB7 on sg13_hv_pmos, drawn by the same generators and held to the same specification (see The form on sg13_hv_pmos). You must tie BODY to IN at the level above. BODY is a pin of its own only so that a testbench can measure the body current through a 0 V source between the two.

How it works
------------

M1 and M2 share the gate voltage VG and the well net BODY. M1 has its drain on IN, which is tied to BODY, so the input current forward-biases the well until M1 carries it, and M2 copies the current. VG comes from the diode-connected replica MB7, which is M1 scaled down by k and whose well sits at VX. The stack MB5 and MB6 puts VX one saturation voltage below VDD, because MB6 carries (1 + n) I and MB5 carries I, which sets IF/IR of MB6 to 1 + m (1 + n). M1 therefore sits at the edge of saturation when the input equals the saturation current Isat, and deeper in saturation above it. The nMOS mirror MB1 to MB4 takes the bias current IREF = Isat / k and sinks I, n I and IREF.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - 0.9 to 1.32 V
   * - VSS
     - ground
     - substrate and nMOS sources
   * - IREF
     - input
     - bias current Isat / k flowing into the pin (0.192 uA for body_mirror_pmos, 0.139 uA for body_mirror_pmos_hv)
   * - IN
     - input
     - mirror input, 5 to 50 uA drawn out of the pin
   * - BODY
     - inout
     - well of M1 and M2, tied to IN by the user
   * - OUT
     - output
     - mirror output, current sourced from the pin

Sizing
------

The default spec object keeps the specification's operating point (Isat = 5 uA, inputs of 5 to 50 uA, 0.9 to 1.32 V, -40 to 125 C, the five corners, tail ratio 10). Its sizing is the best trial of the stored study ``studies/seed1.json`` (:doc:`study`): W = 6 um, L = 5.4 um, j = 3, k = 26, m = 5 and n = 2. The sizing is given in units. A pMOS unit is one finger of 6 um by 5.4 um, an nMOS unit one finger of 0.3 um by 10 um.

.. list-table::
   :header-rows: 1

   * - Device
     - Units
     - Size
     - Island
   * - M1, M2
     - k j = 78 each
     - 468 um / 5.4 um, 78 fingers
     - BODY, 3 lines in a common centroid
   * - MB7
     - j = 3
     - 18 um / 5.4 um
     - VX
   * - MB6
     - 2 j = 6
     - 36 um / 5.4 um
     - VDD
   * - MB5
     - 2 j m = 30
     - 180 um / 5.4 um
     - VDD
   * - MB1, MB4
     - 6 each
     - 1.8 um / 10 um
     - substrate
   * - MB2, MB3
     - 4 and 8
     - 1.2 um and 2.4 um / 10 um
     - substrate

MB7 is j units, MB6 2 j and MB5 2 j m, so that M1 over MB7 stays k for every j and the saturation current stays Isat. Every line of a row holds one dummy finger at each end, with gate, source and drain on the well net, and the SPICE and CDL views hold the same dummies. The cell has 231 devices, dummies included: 219 that carry current and 12 dummies, two on each of the 3 lines of the pair and of the single lines of the other rows.

MirrorSpec, and the spec objects of the primitives, refuse a finger width or length outside the range for which the kit's model file states the models of the device, with a message that names the field and the range:

.. list-table::
   :header-rows: 1

   * - Device
     - Finger width
     - Length
     - Model file
   * - sg13_lv_pmos, sg13_lv_nmos
     - 0.15 to 10 um
     - 0.13 to 10 um
     - cornerMOSlv.lib
   * - sg13_hv_pmos
     - 0.30 to 10 um
     - 0.40 to 10 um
     - cornerMOShv.lib
   * - sg13_hv_nmos
     - 0.30 to 10 um
     - 0.45 to 10 um
     - cornerMOShv.lib

A finger is also held to the 0.3 um that the PCells can draw, so a finger of 0.15 to 0.29 um on the lv devices is refused for that reason. The unit width is checked on the device of the pair and on that of MB5 and MB6. ``tests/test_spec.py::test_finger_width_within_the_model_range`` and ``test_length_within_the_model_range`` take 10.00 um (accepted), 10.01 um (refused) and each lower limit just met and just missed on every device.

The study ranks a trial first by the reachable rows, capped at a guard band of 10 %, then by the rows out of reach and then by the device count. The chosen sizing meets every reachable row with 29 % or more at the schematic level, at the cost of a higher input voltage (567.7 mV in the study against 418.8 mV for the sizing of 15 um by 2 um fingers adopted before it, whose fingers lay outside the range of cornerMOSlv.lib). The narrow, long nMOS unit is kept for the supply row, which is set by the output conductance of MB4: its drain is VG, which follows the supply.

VDSAT generator
---------------

MB6 carries (1 + n) I and MB5 carries I, so the EKV model gives IF/IR = 1 + m (1 + n) for MB6 whenever MB5 is saturated. ``javelin_bias.ekv`` solves the stack numerically with the interpolation function F(v) = ln^2(1 + exp(v/2)) and prints the ratio, the drain-source voltage of MB6 and the pinch-off voltage:

.. code-block:: text

   $ .venv/bin/python -m javelin_bias.ekv --m 4 --n 4
   IF/IR = 21.000
   VDS of MB6 = 93.7 mV
   pinch-off voltage = -0.3 mV
   IF/IS of MB6 = 0.4761

MB6 is the spec's 2 j units and carries 2 IREF unless ``--w-um``, ``--l-um`` and ``--current-ua`` say otherwise, and ``--spec FILE`` takes the spec from a file instead of the default spec object. The default treats MB5 as saturated. ``--mb5 diode`` ties its drain to its gate as drawn, which gives 20.998 here, and ``--mb5 0.05`` holds its drain-source voltage at 50 mV to show how the ratio falls once MB5 leaves saturation. The slope factor, VT0 and specific current per square of sg13_lv_pmos are fitted at 27 C for each corner by ``python -m javelin_bias.ekv --fit`` and stored in ``javelin_bias/kit.py``.

The model sizes the nMOS sinks. It finds the current of MB5 that puts the forward level IF/IS of MB6 at the level of MB7, which is (1 + m (1 + n) - 1) / (1 + m (1 + n)) of 2 IREF / (1 + n), because MB6 also carries its reverse current. The sinks then take the fewest whole units, in even counts with MB3 = n MB2 and MB1 = MB4, whose VDS of MB6 lies within 1 % of the VDS at that current. At the default spec the matched current is 0.1202 uA, and MB1 = MB4 = 6, MB2 = 4 and MB3 = 8 units give I = 2/3 IREF = 0.1282 uA with a VDS of 86.2 mV against 85.7 mV. At the sizing of the feasibility probe (m = n = 4, k = 10, one 10 um by 4 um unit) the same rule gives MB1 = MB4 = 10, MB2 = 4 and MB3 = 16 units, with a VDS of 108.1 mV against 107.3 mV, and every sizing with fewer units is at least 1.9 % off.

``python -m javelin_bias.ekv --check`` holds the model to ngspice on MB6 of the spec, for m = n = 4 and for m = 4, n = 3. It measures the forward and reverse currents of MB6 as the saturated currents of two copies with equal gate, well and drain-source voltage, one with its source at VDD and one at VX, and compares their ratio with the model within 5 %. Each copy is read at its source. At 125 C the drain junctions of the copies leak a few nA, which is a large part of the reverse current, while the source of the forward copy lies on its well. The source junction of the reverse copy is biased by the VDS of MB6, so its leakage is read from a twin with its drain on its source, which carries no channel current, and subtracted. The check prints the VDS of MB6 and MB5 from ngspice and from the model.

In the runs of ``python -m javelin_bias.ekv --check`` and ``--check --spec specs/body_mirror_pmos_hv.toml`` on commit 4660767, every one of the 18 ratios of each form lies within 5 % of the model, at tt (27 C, 1.2 V), ss (-40 C, 0.9 V) and ff (125 C, 1.32 V) and at 0.2, 0.4 and 0.6 V:

.. list-table::
   :header-rows: 1

   * - Form
     - m = n = 4 (model 21)
     - m = 4, n = 3 (model 17)
     - Worst deviation at tt, ss, ff
     - VDS of MB5 at ff, ngspice and model
   * - body_mirror_pmos
     - 19.97 to 21.24
     - 16.29 to 17.18
     - 0.79, 1.14, 3.84 %
     - 85.5 and 157.3 mV
   * - body_mirror_pmos_hv
     - 20.91 to 21.33
     - 16.89 to 17.24
     - 0.70, 1.58, 0.63 %
     - 205.6 and 358.1 mV

The model at ff, 125 C is 20.77 for m = n = 4 on the lv form, below 21, because the model takes MB5 as drawn, with its drain on its gate.

Before the source reading, the check failed at ff, 125 C on the sizing adopted before with its fingers narrowed to 10 um (L = 2 um, j = 3, k = 36), with 6 of its 18 ratios outside 5 % and up to 50 % low. Two causes were measured there with the channel and junction currents of the model. The drain junction of the reverse copy leaked 2.1 to 4.7 nA on a channel current of 21.3 nA for m = n = 4, which read the ratio 8 to 17 % low, and the source reading removes it. MB5 also left saturation: its VDS was 23.7 mV in ngspice against 79.8 mV from the model and a saturation voltage of 135 mV, so MB6 carried an IF/IR of 11.4 against 19.0 from the model. The model misses this because VT0 is fitted at 27 C (0.280 V at ff, against 0.207 V from a fit of the same curve at 125 C). That MB5 was 24 fingers of 10 um by 2 um at 0.14 uA, deep in weak inversion, and the generator of that spec itself (m = 7, n = 1) carried an IF/IR of 10.1 against 15. In the check of the present lv sizing, MB5 (24 fingers of 6 um by 5.4 um for m = 4) keeps 85.5 mV at ff, 125 C. ``tests/test_ekv.py::test_check_fails_where_mb5_leaves_saturation`` keeps the earlier sizing as a case that must fail. The parameters are not fitted over temperature, so the model's VDS of MB6 is 6 % high at ss, -40 C and 13 % high at ff, 125 C on the lv form.

The form on sg13_hv_pmos
------------------------

The thick-oxide sg13_hv_pmos has about twice the body effect of sg13_lv_pmos (a body swing of 173 mV per decade of drain current against 361 mV in weak inversion, :doc:`out_of_reach`), so one decade of input needs less forward bias of the well. The spec field ``device`` sets the device of M1, M2 and MB7, and ``generator_device`` that of MB5 and MB6. Any other device is refused with a message that names the field, and so is an L below the least length of either device (0.4 um on sg13_hv_pmos). The spec of the hv form is ``specs/body_mirror_pmos_hv.toml``. Its sizing is trial 33 of the stored study ``studies/hv_seed13.json`` (:doc:`study`): W = 9 um, L = 1 um, j = 4, k = 36, m = 6, n = 7, tail ratio 13, with MB5 and MB6 on sg13_hv_pmos. The cell has 388 devices, dummies included, within the count of 390 for the hv form.

.. list-table::
   :header-rows: 1

   * - Device
     - Units
     - Size
     - Island
   * - M1, M2 (sg13_hv_pmos)
     - k j = 144 each
     - 1296 um / 1 um, 144 fingers
     - BODY, 2 lines
   * - MB7 (sg13_hv_pmos)
     - j = 4
     - 36 um / 1 um
     - VX
   * - MB6 (sg13_hv_pmos)
     - 2 j = 8
     - 72 um / 1 um
     - VDD
   * - MB5 (sg13_hv_pmos)
     - 2 j m = 48
     - 432 um / 1 um
     - VDD
   * - MB1, MB4
     - 6 each
     - 1.8 um / 10 um
     - substrate, 2 lines
   * - MB2, MB3
     - 2 and 14
     - 0.6 um and 4.2 um / 10 um
     - substrate

The kit's pmosHV PCell draws ThickGateOx and an n-well 0.62 um past its active area. The PCell boxes of neighbouring lines of an island would stand closer than the 0.86 um of TGO.e, so each island is covered by one ThickGateOx box over all its lines, and its ring is kept at least 0.27 um (TGO.b) from that box.

The edge of saturation of the hv form was compared at one point with the model and the bound (``tests/test_bound.py::test_generator_edge_agrees_with_the_cell``, run on commit 4660767 plus the changes of the same session). At tt, 125 C and 1.2 V the drain-source voltage of MB6 in the cell is 136.1 mV, against 140.5 mV from the EKV model that sets the generator's edge in the bound and 133.5 mV for UT ln(1 + m(1 + n)) = UT ln 49. M1 itself reads 124.7 mV at 5 uA. The hv bound table gives 312.2 mV at W = 1 mm and 295.5 mV at W = 3 mm (L = 1 um) with the edge held at 100 mV, which is 308 mV at 1.30 mm when interpolated in ln W, and the table rises by about 10 mV for each 10 mV of edge. M1's edge of 124.7 mV therefore puts the bound near 333 mV, and the sign-off run reads 336.8 mV (below), although the bound is worst at ff, 125 C, 1.32 V and the cell at ss, 125 C, 0.9 V.

Layout
------

Each row of devices is drawn in its own guard ring. The BODY island holds M1, M2 and their dummies, the VX island holds MB7, and the VDD well holds MB5 and MB6, each with an ntap ring on its own net. The nMOS sinks sit in a ptap ring, and an outer ptap ring surrounds the block. Long rows are folded into lines of equal length, row by row, which keeps every centroid at the middle of the island. The ring is the only tie of an island, so a row is folded only into islands whose middle lies within 19 um of the ring, 1 um inside the 20 um of LU.a and LU.b. The kit's KLayout deck flags LU.b only for an N+ area that lies wholly beyond 20 um of every tie, so an area that reaches into that zone at one end passes however far it extends. ``make check-rules`` measures LU.b over every part of every N+ area (:doc:`checks`). Before this rule the sink island of the probe sizing held N+ more than 20 um from its ptap ring. A channel of vertical Metal1 wires at the left joins the Metal2 tracks of the islands, and the ports are labelled on those wires.

Every line holds a dummy at each end, so the number of lines sets part of the device count and with it the cost of every sign-off run (:doc:`ci_time`). Among the folds within the latch-up reach, the rows therefore take the fewest lines whose block stays within 1.25 times the least area of any fold, and the smaller block decides between folds of as many lines (``AREA_SLACK`` in ``javelin_bias/floorplan.py``). The lv pair is folded into 3 lines and the hv pair into 2, and the other rows into one line each, apart from the 2 lines of the hv sinks. The least-area folds that were drawn before took 24 lines for each pair and 8 and 18 lines for the sinks, so the cells of the sizings adopted then held 78 (lv) and 98 (hv) dummies, against 10 and 12 for those sizings with the present rule. ``tests/test_netlist.py::test_plan_picks_the_fewest_lines_near_the_smallest_block`` holds the rule in both orders of two rows, and ``test_plan_keeps_the_smallest_block_past_the_slack`` shows that without the slack the fold of least area is kept.

A device of a row may be given a finger width of its own in the description that the netlist, the tracks and the layout are drawn from, no wider than the row's. Its fingers are drawn with their tops level with the rest, so that the gate ties above the fingers reach them, and a diffusion break parts fingers of unequal width. The default cells draw every row at one width. The fault width_halved gives M2 half the unit width in that description, so that M2 stays wired as a device of half the width (``tests/faults/width_halved.patch``). ``tests/test_build.py::test_narrower_device_is_drawn_at_its_width_with_level_tops`` draws cc_mirror with M2 at 3 um and counts 78 fingers of 3 um and 84 of 6 um (M1 and the 6 dummies of 3 lines), with the tops of the narrow fingers level with the wide ones. Under the fault, signoff's LVS reads M2 at 648 um in the hv layout against 1296 um in the schematic (234 against 468 um on the lv form), and at tt, 27 C, 1.2 V the copy error of the faulted hv layout is 48.35 % in the sign-off of commit 4660767. By hand, M2 at half the width carries half of the clean copy, 1.0142 / 2 = 0.5071 of the input, a copy error of 49.3 %. The faulted layout carries 2 % more than that, and so does the schematic with M2's width halved (0.5165 of the input, ``tests/test_faults.py::test_halved_width_copies_about_half_the_input``, which holds the two within 3 %), so the difference is the narrower fingers' own. The lv form reads 47.32 % against 49.5 % by hand.

Testbenches
-----------

``python -m javelin_bias.benches`` writes the five testbenches of a spec, ``benches/*.sp`` for the default form and ``benches/hv/*.sp`` for the hv form. Each gives its operating point a starting guess, a ``.nodeset`` of VG, VX, VC, IN and IREF. The guess is the schematic's own operating point at tt and the spec's lowest temperature (-40 C) at the bench's first input (5 uA for dc, 50 uA for vout, 25 uA for supply and mc, 100 nA for range), which one ngspice run of ``javelin_bias.guess`` reads at both ends of the spec's supply range. It is written as a line in {vdd}, rounded to 1 mV, so that one deck serves every supply of a row's grid. A deck cannot see the temperature of its run, so one guess serves every temperature. A guess taken at 27 C left 157 of the first 536 mismatch runs of the hv form, all at -40 C, to gmin stepping (a sign-off run that was stopped there), while the guess taken at -40 C reached the operating point directly at all 45 corners and points of sample 1 of both forms, and in every run of the dc, vout, supply and range testbenches of both forms, run on the extracted netlists of the sign-off of commit d912d98. The supply bench starts its sweep at the spec's least supply and takes the guess there. A guess asked for at a supply outside the spec's range stops with a message that names ``vdd``. Writing the testbenches therefore needs ngspice and the kit.

A guess only starts Newton's method. ``tests/test_guess.py::test_guess_leaves_the_figures`` runs the dc testbench of each form on its schematic at ss, 125 C, 0.9 V with the guess and without it, and every figure agrees within 0.01 %. The project row op_stepping of both sign-off configurations reads the log of each run of the mc testbench after it ends (``javelin_bias/checks/stepping.awk``, the bench's post script, an awk script because a Python start costs 40 ms in each of the 1,800 runs) and fails when any of its operating points needed gmin stepping, source stepping or a transient op.

The dc testbench sweeps the input in steps of 5 uA, whose points hold every input at which a figure is read (5, 15, 25 and 50 uA). ``tests/test_guess.py::test_coarse_sweep_finds_the_worst_of_the_fine_sweep`` runs it at ss, 125 C, 0.9 V on both schematics against the same deck in steps of 1 uA, and every figure agrees within 0.1 %, the tolerance to which Newton's method reaches a point along two different sweeps. The range testbench sweeps the input and the reference together in steps of 0.1 decade from 100 nA to 1 mA, so that each decade starts from the operating point of the step before it, and reads the ratio error at the five decades.

The dc testbench shunts every node with 1 POhm (``.option rshunt=1e15``), because a faulted layout can leave pieces of a net floating.

The mc testbench solves with KLU (``.option klu``), which reorders the matrix of the hv form's extracted netlist in 5 ms against 110 to 190 ms for the kit's default solver, and takes the analysis of one run from 0.21 to 0.11 s. Over the 45 corners and points of sample 1 of the sign-off of commit d912d98 it moved ratio_pct by at most 0.004 percentage points on the hv form and 0.0001 on the lv form, and ``tests/test_guess.py::test_klu_leaves_the_mc_figure`` holds the figure within 0.01 % of the default solver on both schematics at ss, 125 C, 0.9 V. KLU cannot place a starting guess on a net that only sources touch, and stops the run there; every guessed net of the cells has devices on it. On the vout testbench KLU moved the droop of the lv form from 1.99851 to 1.99947 % at ss, -40 C, 1.32 V, close to the 2 % limit, so the other testbenches keep the default solver.

Schematics in xschem
--------------------

Every cell of both forms, every primitive and every cell of the ROM has an xschem schematic and symbol beside its SPICE view (``cells/NAME.sch`` and ``cells/NAME.sym``), and every testbench has a schematic beside its deck (``benches/NAME.sch``, ``benches/hv/NAME.sch`` and ``benches/rom/NAME.sch``). The schematic of a ROM code cell holds the mirror as one instance of its symbol. ``python -m javelin_bias.schematic`` writes them from the same cell descriptions as the SPICE views, and from the bench decks, with the kit's device symbols (``sg13g2_pr``) at the sizes of the SPICE view (w is the total width of all fingers, ng the finger count). A cell's schematic places its devices in the rows of the floorplan, dummies at the row ends, with a net label on every pin. Its symbol carries the ports in the order of the SPICE view, with the directions of the pins table: supplies on top, ground at the bottom, outputs on the right and the other pins on the left. A bench schematic places the cell's symbol, the sources and the probes, and holds the analysis and the measurements in one code block.

To open a cell or a bench, start xschem from the project's root with the kit's xschemrc and the cell folder on the library path, so that a bench finds the cell symbols:

.. code-block:: sh

   export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2
   export XSCHEM_USER_LIBRARY_PATH=$PWD/cells
   xschem --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc benches/dc.sch

To place the mirror in a schematic of your own, set the same library path and insert ``body_mirror_pmos.sym`` (or ``body_mirror_pmos_hv.sym``). Its netlist carries the cell's subcircuit from ``cells/body_mirror_pmos.sch``, and your deck loads the kit's models as the testbenches do. A bench schematic netlists to a deck that sets the supply from ``{vdd}``, so give that parameter, the corner library and the temperature before you run it. signoff supplies all three when it runs the committed decks.

``make views`` writes the schematics under ``build/``, where signoff's rebuilt check holds the committed copies equal to them, and netlists every committed schematic with xschem in batch (``xschem -n -s -q -x`` with the kit's xschemrc) into ``build/xschem/``. A schematic that xschem netlists with an error stops the build. ``make check-xschem`` then matches each cell's netlist with its SPICE view in netgen, device for device with every size and with the ports in order (``javelin_bias/checks/xschem_netgen.tcl``), and runs each bench deck of both forms twice at tt, 27 C, 1.2 V, once as committed with the cell's SPICE view and once as xschem netlists its schematic. Every printed figure must agree within 0.01 %. CI runs the check after ``make views``. In the CI run of commit 73b555f all 21 cells matched, and the figures of all ten benches agreed to the six digits that the decks print (a largest difference of 0 %).

Verilog-A model
---------------

``veriloga/body_mirror.va`` is a behavioural model of the mirror at its six pins, for a designer who places the mirror in a larger block and wants it to simulate in a fraction of the transistor level's time. ``make views`` compiles it with OpenVAF to ``build/osdi/body_mirror.osdi``, and a compile error stops the build with OpenVAF's message. Load it with ``pre_osdi`` in the control section (or ``osdi`` in ``.spiceinit``), include the model card of the form (``veriloga/body_mirror_pmos.model`` or ``veriloga/body_mirror_pmos_hv.model``) and place it as an N device, with IN and BODY tied at the level above as for the cell:

.. code-block:: spice

   .include veriloga/body_mirror_pmos.model
   Nmirror vdd 0 iref in in out body_mirror_pmos_model

.. list-table::
   :header-rows: 1

   * - Pin
     - What the model does there
   * - VDD, VSS
     - VDD supplies the input, body and output currents and draws the bias current ibias
   * - IREF
     - held at viref above VSS; k times the current into it is the saturation current isat
   * - IN
     - carries the channel current of the input device; the voltage across it, VDD less IN, is a cubic in x = itot / isat, where itot is the input current drawn out of IN and BODY together
   * - BODY
     - carries the forward current of the input device's source-well junction, exp(lnisd) (exp(V / (nd Vt)) - 1) with V the voltage of VDD over BODY
   * - OUT
     - sources the channel current times the copy gain g0 + g1 / x + g2 / x^2 + g3 x, the compliance factor 1 + lam (V - 1 V) with V across M2, and the supply factor 1 + sv (VDD - 1.2 V)

Each of these parameters has two partners, ``_t1`` and ``_t2``, and takes the value p + p_t1 dT + p_t2 dT^2 at dT above 27 C. The file states the unit and range of every parameter, and a value outside its range stops the simulation with ngspice's message that names it (``Parameter k is out of bounds!``). The cubic holds for x from 0.5 to 12 (xlow and xhigh), and beyond it the voltage goes on along its tangent, so the model is meant for inputs of 5 to 50 uA at the reference that the spec gives.

``veriloga/fit.py`` fits one model card per form to the extracted netlist (``signoff extract``), from the dc, vout and supply testbenches at the specification's corners tt (1.2 V, 27 C), ss (0.9 V, 125 C) and ff (1.32 V, -40 C). At each corner it fits the compliance slope to the vout sweep, the supply slope to the supply sweep, the cubic to the input voltage of the dc sweep by least squares, the junction's ideality to the body current against that voltage and its saturation current to the body current at 50 uA at the model's own voltage there, and the copy gain to the dc sweep's ratio by least squares. The three values of each parameter then give its quadratic in temperature. ``make fit-veriloga`` writes both cards. The values at 27 C are:

.. list-table::
   :header-rows: 1

   * - Parameter
     - body_mirror_pmos
     - body_mirror_pmos_hv
   * - k
     - 26
     - 36
   * - viref
     - 0.24877
     - 0.23161
   * - vin0
     - -0.065541
     - 0.043793
   * - vin1
     - 0.15802
     - 0.063472
   * - vin2
     - -0.016399
     - -0.0069522
   * - vin3
     - 0.00068356
     - 0.00030061
   * - lnisd
     - -27.868
     - -34.052
   * - nd
     - 1.8543
     - 1.2168
   * - g0
     - 1.0475
     - 1.021
   * - g1
     - -0.11372
     - 0.0038345
   * - g2
     - 0.17291
     - 0.023383
   * - g3
     - -0.0024636
     - -0.00042415
   * - lam
     - 0.032506
     - 0.023343
   * - sv
     - -0.0030366
     - -0.00015638
   * - ibias
     - 8.572e-07
     - 7.3221e-07

The cards hold the temperature terms as well. Because the three corners differ in process as well as in temperature and supply, these terms carry the process of the corners, so the model follows tt at 27 C, ss at 125 C and ff at -40 C, and between them it interpolates. The sf and fs corners and the mismatch are not modelled.

``make check-veriloga`` extracts both forms with ``signoff extract`` and runs the dc, vout and supply testbenches on the extracted netlist and on the model at tt, ss and ff, each at the corner's own supply and temperature. The model's runs use the same decks without the lines that read the cell's inner nets (the replica of MB7 and the guesses of VG, VX and VC). The check prints each row figure of both and their difference against tolerances written once in ``javelin_bias/checks/veriloga.py``: 10 mV for the input voltage, 0.5 % absolute for the ratio error, the compliance and the supply change, and 0.1 % of the input for the body current. CI runs it after ``make views``. In the run of ``make check-veriloga`` at commit ea9cabd every figure held:

.. list-table::
   :header-rows: 1

   * - Corner
     - Figure
     - Tolerance
     - lv transistor, model, difference
     - hv transistor, model, difference
   * - tt
     - vin_max_mv
     - 10 mV
     - 554.8, 558.4, +3.53
     - 282.1, 283.9, +1.81
   * - tt
     - ratio_error_pct
     - 0.5 %
     - 9.001, 8.988, -0.0138
     - 3.798, 3.797, -0.00119
   * - tt
     - body_pct
     - 0.1 %
     - 0.1795, 0.1795, -2e-06
     - 2.694e-05, 2.691e-05, -3.04e-08
   * - tt
     - droop_pct
     - 0.5 %
     - 1.01, 0.988, -0.0221
     - 0.7191, 0.7069, -0.0122
   * - tt
     - change_pct
     - 0.5 %
     - 0.5697, 0.5667, -0.00294
     - 0.4899, 0.49, +9e-05
   * - ss
     - vin_max_mv
     - 10 mV
     - 493.6, 498.4, +4.74
     - 336.8, 338.8, +2.06
   * - ss
     - ratio_error_pct
     - 0.5 %
     - 38.35, 38.39, +0.0431
     - 2.872, 2.871, -0.00096
   * - ss
     - body_pct
     - 0.1 %
     - 38.28, 38.28, -0.0008
     - 0.4467, 0.4464, -0.000266
   * - ss
     - droop_pct
     - 0.5 %
     - 0.6942, 0.6633, -0.0309
     - 0.4233, 0.416, -0.00731
   * - ss
     - change_pct
     - 0.5 %
     - 2.113, 2.105, -0.00752
     - 0.4502, 0.4481, -0.00217
   * - ff
     - vin_max_mv
     - 10 mV
     - 501.5, 504.5, +2.93
     - 236.5, 237.9, +1.37
   * - ff
     - ratio_error_pct
     - 0.5 %
     - 11.7, 11.68, -0.0168
     - 4.523, 4.521, -0.00154
   * - ff
     - body_pct
     - 0.1 %
     - 3.681e-05, 3.676e-05, -5.36e-08
     - 2.526e-06, 2.162e-09, -2.52e-06
   * - ff
     - droop_pct
     - 0.5 %
     - 1.423, 1.386, -0.0365
     - 0.9162, 0.9031, -0.0132
   * - ff
     - change_pct
     - 0.5 %
     - 0.7426, 0.7388, -0.00375
     - 0.572, 0.5707, -0.00132

The input voltage is the model's least close figure, 1.4 to 4.7 mV high, because the cubic is a least-squares fit over the sweep and the sweep's highest point lies at its end. The same run timed the tt dc sweep 3.4 times as fast on the model as on the lv extracted netlist and 5.3 times on the hv one. Both runs take under a second, so most of either is ngspice's start and the kit's model load. ``tests/test_veriloga.py`` holds the judging at each tolerance from both sides, picks the worst figure in both orders, refuses a missing or garbled figure, model card or sweep output, compiles a copy of the model with an error through ``make osdi``, and runs the model with k = 0.5, outside its range, which ngspice refuses by name.

Figures
-------

The worst figure of every row of the specification, the point at which it is taken and its margin are given in the datasheets of the two forms, :doc:`datasheet_body_mirror_pmos` and :doc:`datasheet_body_mirror_pmos_hv`, with the curves of the copy ratio, the input voltage, the output current and the mismatch. ``make datasheet`` writes them from the sign-off runs that ``make signoff`` leaves, and each names the commit of its run. Every binding row is measured on the netlist that signoff extracts from the layout with wire resistance and capacitance (``parasitics = "rc"``), at the five corners (tt, ss, ff, sf, fs) and at every point of the row's grid.

Two figures that no row holds come from the sign-off runs of commit 4660767:

.. list-table::
   :header-rows: 1

   * - Figure
     - body_mirror_pmos (sg13_lv_pmos)
     - body_mirror_pmos_hv (sg13_hv_pmos)
   * - saturation current (isat_ua of the dc testbench, 5 uA nominal)
     - 5.21 to 6.08 uA
     - 4.91 to 6.32 uA
   * - devices, dummies included (at most 260 lv and 390 hv)
     - 231
     - 388

The extracted netlist of body_mirror_pmos holds 1863 fF of wiring capacitance and 872 wire resistors, that of body_mirror_pmos_hv 1311 fF and 1389 resistors, about 4 resistors for each device against about 6 in the cells of the earlier folds.

Against the sizing adopted before (the sign-off of commit a5b8338), the hv form keeps every gated row and the project rows. Its least margin fell from 5.4 % (ratio_error) to 3.8 % (input_voltage, 326.1 mV before), its ratio error fell from 4.73 to 4.52 % and its body current from 0.689 to 0.471 %, with 388 devices against 698. On the lv form, compliance moved from 1.9983 % to 1.42 %, and the three rows out of reach moved from 414.5 mV, 26.5 % and 26.6 % to 573.3 mV, 38.3 % and 38.3 %, because the study now ranks for the guard band of the reachable rows and the device count (:doc:`study`).

The saturation current is k times the current of a copy of MB7 that the dc testbench biases at the cell's VG and VX, which the top cell names with texts so that the testbench can probe them on the extracted layout. It is printed at every corner and point and gates nothing. ``tests/test_benches.py::test_saturation_current_agrees_with_the_current_of_mb7`` holds it within 0.1 % to k times the current of MB7 itself, read through a 0 V source in a copy of each cell (5.674 uA for body_mirror_pmos and 5.623 uA for body_mirror_pmos_hv at tt, 27 C, 1.2 V). The least value of the hv form lies at ss, -40 C, 0.9 V and the greatest at ff, 125 C, 1.32 V, 26 % above 5 uA.

The drift comes from MB4, whose drain is VG (0.27 V at ss, -40 C, 0.9 V and 1.09 V at ff, 125 C, 1.32 V on the hv form), while MB1 sits at its own gate voltage. The dc testbench was run on the hv schematic with an ideal sink in place of MB4, and with two remedies that stay within the 10 um of the models, outside CI at the 45 corners and points of the grid. The figures are the worst over the grid, with the relative margin:

.. list-table::
   :header-rows: 1

   * - MB1 to MB4 of the hv form
     - Saturation current
     - input_voltage
     - ratio_error
     - body_current
   * - as drawn
     - 4.90 to 6.32 uA
     - 333.4 mV, 4.8 %
     - 4.55 %, 9.1 %
     - 0.484 %, 51.6 %
   * - MB4 an ideal sink of IREF
     - 5.00 uA
     - 341.3 mV, 2.5 %
     - 3.73 %, 25.3 %
     - 0.592 %, 40.8 %
   * - each sink a series stack of two 10 um units
     - 4.92 to 5.58 uA
     - 336.9 mV, 3.8 %
     - 4.15 %, 17.1 %
     - 0.526 %, 47.4 %
   * - MB4 cascoded, the cascode bias a 10 um diode on MB1
     - 4.88 to 5.11 uA
     - 340.8 mV, 2.6 %
     - 3.74 %, 25.2 %
     - 0.577 %, 42.3 %

The drift costs the ratio error 16 points of margin, but a high saturation current also lowers the input voltage and the body share, and the input voltage is the row of least margin. Both remedies recover most of the ratio error and lower the least margin, from 4.8 % to 3.8 % with the stack and to 2.6 % with the cascode, so the sinks are kept as drawn. On the lv form an ideal MB4 moves the ratio error at ff, -40 C, 1.32 V from 11.9 to 5.5 %, while the three rows out of reach stay far from their limits (574.9 mV, 40.2 % and 40.2 % with the ideal MB4). The variants are scratch copies of the SPICE views, run with ``tests/schematic.py`` on one core, and none of them is built.

The ratio error at the lowest input (5 uA) is printed by the dc testbench as low_error_pct. On body_mirror_pmos in the same run it lies between 5.96 % and 12.27 %, so the cold end of ratio_error fails too, and the error at 50 uA is the body share of the input, which never reaches OUT. On body_mirror_pmos_hv the worst ratio error lies at 5 uA at every corner and point (2.87 to 4.52 %).

Crossing corners
----------------

The locked corners pair ss with the worst-case resistor and capacitor corners (wcs) and ff with the best-case ones (bcs), and the rows without a grid run only at each corner's own point. You can run both forms at the crossings that the specification's ranges allow with ``tools/crossings/run.sh``, which calls ``signoff sim`` on the extracted layouts with the configurations ``tools/crossings/crossings_lv.toml`` and ``crossings_hv.toml``. They add four corners to the project configurations: ss at -40 C (ss_cold), ff at 125 C and 0.9 V (ff_hot), and ss with res, cap and hbt at bcs (ss_bcs) and ff with them at wcs (ff_wcs). The runs on the views of commit 4660767 took the dc, vout, supply and range testbenches at each crossing and the mc testbench with 40 samples at the crossings and their worst points.

No operating point failed and no run needed gmin or source stepping. The dc, vout, supply and mc figures agree with those of the normal corners at the same temperature and supply within 0.02 %, because the cells contain no kit resistor, capacitor or HBT, and signoff does not scale the extracted wire resistance and capacitance with the corner. Each form therefore meets or misses the same gated rows at the crossings as at the normal corners. The worst hv figures at the crossings are 336.8 mV (ss_bcs), 4.52 % ratio error (ff_wcs), 0.447 % body current and 0.477 % mismatch. The only figure far off is the decade range at ff, 125 C, 0.9 V, where the ratio error at 100 nA reaches 419 % on body_mirror_pmos (22 % of its input in the well) and 145 % on body_mirror_pmos_hv, against a worst of 54.8 % and 8.40 % at the normal corners. decade_range is a stretch row and gates nothing, so this case is listed here and not added as a row. Note that the crossings say nothing about corners of the wire resistance and capacitance themselves.

Rows met and rows not met
-------------------------

body_mirror_pmos_hv meets every gated row and the project rows at every corner and point. Its least margins are 3.8 % on input_voltage and 9.5 % on ratio_error, and its area misses the stretch row. The rest of this section is about body_mirror_pmos.

On body_mirror_pmos, compliance, supply and mismatch are met at every corner and point, and so is the project row copy_gain, which holds the copy gain at a mid-range input while ratio_error fails. input_voltage, ratio_error and body_current are not met. The feasibility analysis expects them to be out of reach on sg13_lv_pmos, because one decade of input needs several hundred millivolts of body swing and the source to well junctions of M1 and M2 conduct heavily at 125 C. :doc:`out_of_reach` gives the device bound and the three recorded attempts that show them out of reach, and ``signoff/pending`` lists them with the best figure reached. The stretch rows gate nothing.
