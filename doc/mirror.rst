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
     - bias current Isat / k = 0.139 uA flowing into the pin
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

The default spec object keeps the specification's operating point (Isat = 5 uA, inputs of 5 to 50 uA, 0.9 to 1.32 V, -40 to 125 C, the five corners, tail ratio 10). Its sizing is the best trial of the stored study ``studies/seed1.json`` (:doc:`study`): W = 15 um, L = 2 um, j = 3, k = 36, m = 7 and n = 1. The sizing is given in units. A pMOS unit is one finger of 15 um by 2 um, an nMOS unit one finger of 0.3 um by 10 um.

.. list-table::
   :header-rows: 1

   * - Device
     - Units
     - Size
     - Island
   * - M1, M2
     - k j = 108 each
     - 1620 um / 2 um, 108 fingers
     - BODY, 24 lines in a common centroid
   * - MB7
     - j = 3
     - 45 um / 2 um
     - VX
   * - MB6
     - 2 j = 6
     - 90 um / 2 um
     - VDD
   * - MB5
     - 2 j m = 42
     - 630 um / 2 um
     - VDD
   * - MB1, MB2, MB3, MB4
     - 2 each
     - 0.6 um / 10 um
     - substrate

MB7 is j units, MB6 2 j and MB5 2 j m, so that M1 over MB7 stays k for every j and the saturation current stays Isat. Every line of a row holds one dummy finger at each end, with gate, source and drain on the well net, and the SPICE and CDL views hold the same dummies (48 in the pair of 24 lines).

The study ranks a trial first by the reachable rows and then by the rows out of reach, so the chosen sizing trades compliance margin for input voltage. The compliance row, which depends mostly on L, is the one that binds. The narrow, long nMOS unit is kept for the supply row, which is set by the output conductance of MB4: its drain is VG, which follows the supply.

VDSAT generator
---------------

MB6 carries (1 + n) I and MB5 carries I, so the EKV model gives IF/IR = 1 + m (1 + n) for MB6 whenever MB5 is saturated. ``javelin_bias.ekv`` solves the stack numerically with the interpolation function F(v) = ln^2(1 + exp(v/2)) and prints the ratio, the drain-source voltage of MB6 and the pinch-off voltage:

.. code-block:: text

   $ .venv/bin/python -m javelin_bias.ekv --m 4 --n 4
   IF/IR = 21.000
   VDS of MB6 = 83.4 mV
   pinch-off voltage = -71.1 mV
   IF/IS of MB6 = 0.05094

MB6 is the default spec's 2 j units and carries 2 IREF unless ``--w-um``, ``--l-um`` and ``--current-ua`` say otherwise. The default treats MB5 as saturated. ``--mb5 diode`` ties its drain to its gate as drawn, which gives 20.968 here in weak inversion, and ``--mb5 0.05`` holds its drain-source voltage at 50 mV to show how the ratio falls once MB5 leaves saturation. The slope factor, VT0 and specific current per square of sg13_lv_pmos are fitted at 27 C for each corner by ``python -m javelin_bias.ekv --fit`` and stored in ``javelin_bias/kit.py``.

The model sizes the nMOS sinks. It finds the current of MB5 that puts the forward level IF/IS of MB6 at the level of MB7, which is (1 + m (1 + n) - 1) / (1 + m (1 + n)) of 2 IREF / (1 + n), because MB6 also carries its reverse current. The sinks then take the fewest whole units, in even counts with MB3 = n MB2 and MB1 = MB4, whose VDS of MB6 lies within 1 % of the VDS at that current. At the default spec the matched current is 0.1296 uA, and two units for each sink give I = IREF = 0.1389 uA with a VDS of 74.5 mV against 74.3 mV. At the sizing of the feasibility probe (m = n = 4, k = 10, one 10 um by 4 um unit) the same rule gives MB1 = MB4 = 10, MB2 = 4 and MB3 = 16 units, with a VDS of 108.1 mV against 107.3 mV, and every sizing with fewer units is at least 1.9 % off.

``python -m javelin_bias.ekv --check`` holds the model to ngspice on MB6 of the probe sizing. It measures the forward and reverse currents of MB6 as the saturated currents of two copies with equal gate, well and drain-source voltage, one with its source at VDD and one at VX, and compares their ratio with the model within 5 %. In the run of ``python -m javelin_bias.ekv --check`` on commit e606d25, the ratio reads 20.33 to 21.55 for m = n = 4 and 16.54 to 17.42 for m = 4, n = 3, at tt (27 C, 1.2 V), ss (-40 C, 0.9 V) and ff (125 C, 1.32 V) and at 0.2, 0.4 and 0.6 V, within 3 % of the model. The simulated VDS of MB6 for m = n = 4 is 99.3 mV at tt against 108.1 mV from the model. The parameters are fitted at 27 C and only UT follows the temperature, so the model's VDS is 2.4 % high at ss, -40 C and 16 % high at ff, 125 C. The ratio does not depend on the parameters.

The form on sg13_hv_pmos
------------------------

The thick-oxide sg13_hv_pmos has about twice the body effect of sg13_lv_pmos (a body swing of 173 mV per decade of drain current against 361 mV in weak inversion, :doc:`out_of_reach`), so one decade of input needs less forward bias of the well. The spec field ``device`` sets the device of M1, M2 and MB7, and ``generator_device`` that of MB5 and MB6. Any other device is refused with a message that names the field, and so is an L below the least length of either device (0.4 um on sg13_hv_pmos). The spec of the hv form is ``specs/body_mirror_pmos_hv.toml``. Its sizing is trial 26 of the stored study ``studies/hv_seed12.json`` (:doc:`study`): W = 8.5 um, L = 1 um, j = 6, k = 38, m = 9, n = 4, tail ratio 38, with MB5 and MB6 on sg13_hv_pmos. The fingers are kept within the 10 um width for which cornerMOShv.lib states its models.

.. list-table::
   :header-rows: 1

   * - Device
     - Units
     - Size
     - Island
   * - M1, M2 (sg13_hv_pmos)
     - k j = 228 each
     - 1938 um / 1 um, 228 fingers
     - BODY
   * - MB7 (sg13_hv_pmos)
     - j = 6
     - 51 um / 1 um
     - VX
   * - MB6 (sg13_hv_pmos)
     - 2 j = 12
     - 102 um / 1 um
     - VDD
   * - MB5 (sg13_hv_pmos)
     - 2 j m = 108
     - 918 um / 1 um
     - VDD
   * - MB1, MB4
     - 4 each
     - 1.2 um / 10 um
     - substrate
   * - MB2, MB3
     - 2 and 8
     - 0.6 um and 2.4 um / 10 um
     - substrate

The kit's pmosHV PCell draws ThickGateOx and an n-well 0.62 um past its active area. The PCell boxes of neighbouring lines of an island would stand closer than the 0.86 um of TGO.e, so each island is covered by one ThickGateOx box over all its lines, and its ring is kept at least 0.27 um (TGO.b) from that box.

The edge of saturation of the hv form was compared at one point with the model and the bound (``tests/test_bound.py::test_generator_edge_agrees_with_the_cell``, run on commit ea07b38). At tt, 125 C and 1.2 V the drain-source voltage of MB6 in the cell is 133.2 mV, against 136.9 mV from the EKV model that sets the generator's edge in the bound and 131.4 mV for UT ln(1 + m(1 + n)) = UT ln 46. M1 itself reads 123.5 mV at 5 uA. The hv bound table gives 312.2 mV at W = 1 mm and 295.5 mV at W = 3 mm (L = 1 um) with the edge held at 100 mV, which is 302 mV at 1.94 mm when interpolated in ln W, and the table rises by about 10 mV for each 10 mV of edge. M1's edge of 123.5 mV therefore puts the bound near 325 mV, and the sign-off run reads 325.9 mV (below), although the bound is worst at ff, 125 C, 1.32 V and the cell at ss, 125 C, 0.9 V.

Layout
------

Each row of devices is drawn in its own guard ring. The BODY island holds M1, M2 and their dummies, the VX island holds MB7, and the VDD well holds MB5 and MB6, each with an ntap ring on its own net. The nMOS sinks sit in a ptap ring, and an outer ptap ring surrounds the block. Long rows are folded into lines of equal length, row by row, which keeps every centroid at the middle of the island. The ring is the only tie of an island, so a row is folded only into islands whose middle lies within 19 um of the ring, 1 um inside the 20 um of LU.a and LU.b. The kit decks that signoff runs check LU.a but not LU.b, and before this rule the sink island of the probe sizing held N+ more than 20 um from its ptap ring. A channel of vertical Metal1 wires at the left joins the Metal2 tracks of the islands, and the ports are labelled on those wires.

A device of a row may be given a finger width of its own in the description that the netlist, the tracks and the layout are drawn from, no wider than the row's. Its fingers are drawn with their tops level with the rest, so that the gate ties above the fingers reach them, and a diffusion break parts fingers of unequal width. The default cells draw every row at one width. The fault width_halved gives M2 half the unit width in that description, so that M2 stays wired as a device of half the width (``tests/faults/width_halved.patch``). ``tests/test_build.py::test_narrower_device_is_drawn_at_its_width_with_level_tops`` draws cc_mirror with M2 at 7.5 um and counts 108 fingers of 7.5 um and 156 of 15 um, with the tops of the narrow fingers level with the wide ones. Under the fault, signoff's LVS reads M2 at 969 um in the hv layout against 1938 um in the schematic (810 against 1620 um on the lv form), and at tt, 27 C, 1.2 V the copy error of the faulted hv layout is 48.23 % in the sign-off of commit a5b8338. By hand, M2 at half the width carries half of the clean copy, 1.0147 / 2 = 0.5073 of the input, a copy error of 49.3 %. The faulted layout carries 2 % more than that, and so does the schematic with M2's width halved (48.23 %, ``tests/test_faults.py::test_halved_width_copies_about_half_the_input``, which holds the two within 3 %), so the difference is the narrower fingers' own. The lv form reads 47.40 % against 49.5 % by hand.

Testbenches
-----------

``python -m javelin_bias.benches`` writes the five testbenches of a spec, ``benches/*.sp`` for the default form and ``benches/hv/*.sp`` for the hv form. Each gives its operating point a starting guess, a ``.nodeset`` of VG, VX, VC, IN and IREF. The guess is the schematic's own operating point at tt and the spec's lowest temperature (-40 C) at the bench's first input (5 uA for dc, 50 uA for vout, 25 uA for supply and mc, 100 nA for range), which one ngspice run of ``javelin_bias.guess`` reads at both ends of the spec's supply range. It is written as a line in {vdd}, rounded to 1 mV, so that one deck serves every supply of a row's grid. A deck cannot see the temperature of its run, so one guess serves every temperature. A guess taken at 27 C left 157 of the first 536 mismatch runs of the hv form, all at -40 C, to gmin stepping (a sign-off run that was stopped there), while the guess taken at -40 C reached the operating point directly at all 45 corners and points of sample 1 of both forms, and in every run of the dc, vout, supply and range testbenches of both forms, run on the extracted netlists of the sign-off of commit d912d98. The supply bench starts its sweep at the spec's least supply and takes the guess there. A guess asked for at a supply outside the spec's range stops with a message that names ``vdd``. Writing the testbenches therefore needs ngspice and the kit.

A guess only starts Newton's method. ``tests/test_guess.py::test_guess_leaves_the_figures`` runs the dc testbench of each form on its schematic at ss, 125 C, 0.9 V with the guess and without it, and every figure agrees within 0.01 %. The project row op_stepping of both sign-off configurations reads the log of each run of the mc testbench after it ends (``javelin_bias/checks/stepping.awk``, the bench's post script, an awk script because a Python start costs 40 ms in each of the 1,800 runs) and fails when any of its operating points needed gmin stepping, source stepping or a transient op.

The dc testbench sweeps the input in steps of 5 uA, whose points hold every input at which a figure is read (5, 15, 25 and 50 uA). ``tests/test_guess.py::test_coarse_sweep_finds_the_worst_of_the_fine_sweep`` runs it at ss, 125 C, 0.9 V on both schematics against the same deck in steps of 1 uA, and every figure agrees within 0.1 %, the tolerance to which Newton's method reaches a point along two different sweeps. The range testbench sweeps the input and the reference together in steps of 0.1 decade from 100 nA to 1 mA, so that each decade starts from the operating point of the step before it, and reads the ratio error at the five decades.

The dc testbench shunts every node with 1 POhm (``.option rshunt=1e15``), because a faulted layout can leave pieces of a net floating.

The mc testbench solves with KLU (``.option klu``), which reorders the matrix of the hv form's extracted netlist in 5 ms against 110 to 190 ms for the kit's default solver, and takes the analysis of one run from 0.21 to 0.11 s. Over the 45 corners and points of sample 1 of the sign-off of commit d912d98 it moved ratio_pct by at most 0.004 percentage points on the hv form and 0.0001 on the lv form, and ``tests/test_guess.py::test_klu_leaves_the_mc_figure`` holds the figure within 0.01 % of the default solver on both schematics at ss, 125 C, 0.9 V. KLU cannot place a starting guess on a net that only sources touch, and stops the run there; every guessed net of the cells has devices on it. On the vout testbench KLU moved the droop of the lv form from 1.99851 to 1.99947 % at ss, -40 C, 1.32 V, close to the 2 % limit, so the other testbenches keep the default solver.

Figures
-------

The figures below come from the sign-off runs of commit a5b8338 in ``bash .ci/run`` on a clean clone with an empty HOME, pinned to two cores, whose steps are timed in :doc:`ci_time`. Every binding row is measured on the netlist that signoff extracts from the layout with wire resistance and capacitance (``parasitics = "rc"``), at the five corners (tt, ss, ff, sf, fs) and at every point of the row's grid, and the worst point is given.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - body_mirror_pmos (sg13_lv_pmos)
     - body_mirror_pmos_hv (sg13_hv_pmos)
   * - input_voltage
     - 350 mV
     - 414.5 mV at ss, 27 C, 0.9 V, not met
     - 326.1 mV at ss, 125 C, 0.9 V, met
   * - ratio_error
     - 5 %
     - 26.5 % at ss, 125 C, 0.9 V, not met
     - 4.73 % at ff, -40 C, 1.32 V, met
   * - body_current
     - 1 %
     - 26.6 % at ss, 125 C, 0.9 V, not met
     - 0.689 % at sf, 125 C, 0.9 V, met
   * - compliance
     - 2 %
     - 1.9983 % at ss, -40 C, 1.32 V, met
     - 0.951 % at ff, -40 C, 1.32 V, met
   * - supply
     - 3 %
     - 1.68 % at ss, 125 C, met
     - 0.588 % at ff, -40 C, met
   * - mismatch (sigma of 40 samples)
     - 1.6666 %
     - 0.598 % at ss, 125 C, 0.9 V, met
     - 0.473 % at ff, -40 C, 1.32 V, met
   * - copy_gain (project row, 15 uA, 27 C)
     - 5 %
     - 1.20 % at fs, 27 C, 1.32 V, met
     - 1.62 % at ff, 27 C, 1.32 V, met
   * - op_stepping (project row, each mismatch run)
     - 0
     - 0 of 1,800 runs, met
     - 0 of 1,800 runs, met
   * - saturation current (isat_ua, no limit)
     - 5 uA nominal
     - 5.37 to 5.91 uA
     - 5.02 to 6.14 uA
   * - area (stretch)
     - 2500 um2
     - 24518 um2, not met
     - 17862 um2, not met
   * - bias_current (stretch)
     - 2 uA
     - 0.618 uA at ff, -40 C, 1.32 V, met
     - 0.691 uA at ff, 125 C, 1.32 V, met
   * - decade_range (stretch)
     - 5 %
     - 170 % at ss, not met
     - 8.60 % at ff, not met

The extracted netlist of body_mirror_pmos holds 2275 fF of wiring capacitance and 2418 wire resistors, that of body_mirror_pmos_hv 2407 fF and 4044 resistors.

The dc testbench shunted every node with 1 TOhm up to commit d912d98, and shunts it with 1 POhm since. The shunt is the change that moved figures by more than 0.1 %. Against the sign-off of commit d912d98 (run on a clean clone on six cores), the hv form's ratio error fell from 4.79 to 4.73 %, its body current rose from 0.683 to 0.689 %, its bias current fell from 0.696 to 0.691 uA and its copy gain error from 1.64 to 1.62 %. On the lv form the ratio error rose from 26.50 to 26.54 %, the body current from 26.58 to 26.62 %, and the bias current fell from 0.619 to 0.618 uA and copy_gain from 1.199 to 1.196 %. The testbenches of commit a5b8338 run again with the 1 TOhm shunt, on the extracted netlists of its sign-off, give back d912d98's ratio error, body current, bias current and copy gain within 0.05 % at the worst point of each of these rows on both forms, so these shifts are the shunt's. At 5 uA and -40 C, where Newton's method now starts from the guess rather than from gmin stepping, the same rerun with 1 TOhm reads a ratio error within 0.4 % of d912d98's (4.808 against 4.788 % at ff, -40 C, 1.32 V on the hv form), which is the solver's relative tolerance of 1e-3 on the currents. Of the rows that the shunt does not touch, two moved by more than 0.1 %. The hv form's mismatch moved from 0.4720 to 0.4726 % (0.12 %), because each of its 40 ratios at the worst point moved by up to 0.006 percentage points from the new starting point. The hv form's decade_range (stretch) moved from 8.616 to 8.604 % (0.14 %), because its testbench now reaches each decade along a sweep instead of from a fresh operating point; the change of the current ratio behind it, 1.1e-4, lies within the solver's tolerance. Every other figure of both forms moved by less than 0.1 %.

The saturation current is k times the current of a copy of MB7 that the dc testbench biases at the cell's VG and VX, which the top cell names with texts so that the testbench can probe them on the extracted layout. It is printed at every corner and point and gates nothing. ``tests/test_benches.py::test_saturation_current_agrees_with_the_current_of_mb7`` holds it within 0.1 % to k times the current of MB7 itself, read through a 0 V source in a copy of each cell (5.527 uA for body_mirror_pmos and 5.558 uA for body_mirror_pmos_hv at tt, 27 C, 1.2 V). The least value of the hv form lies at ss, -40 C, 0.9 V and the greatest at ff, 125 C, 1.32 V, 23 % above 5 uA. The drift costs no row of the hv form, whose worst ratio error lies at ff, -40 C, so the sinks are kept.

The ratio error at the lowest input (5 uA) is printed by the dc testbench as low_error_pct. On body_mirror_pmos in the same run it lies between 6.5 % and 20.2 %, and the worst point is ff, 125 C, 1.32 V. The cold end of ratio_error therefore fails too, and the error at 50 uA is the body share of the input, which never reaches OUT.

Note that compliance is met with 1.9983 % against 2 %, a relative margin of 0.08 %. The study met it at the schematic level with 1.96 %, and the wire resistance of the extracted layout adds the rest. A change to the wiring of the pair can therefore break this row.

Rows met and rows not met
-------------------------

body_mirror_pmos_hv meets every gated row and the project row copy_gain at every corner and point. Its least margins are 5.4 % on ratio_error and 6.8 % on input_voltage, and its area misses the stretch row, because the input voltage needs a pair of 1.94 mm. The rest of this section is about body_mirror_pmos.

On body_mirror_pmos, compliance, supply and mismatch are met at every corner and point, and so is the project row copy_gain, which holds the copy gain at a mid-range input while ratio_error fails. input_voltage, ratio_error and body_current are not met. The feasibility analysis expects them to be out of reach on sg13_lv_pmos, because one decade of input needs several hundred millivolts of body swing and the source to well junctions of M1 and M2 conduct heavily at 125 C. :doc:`out_of_reach` gives the device bound and the three recorded attempts that show them out of reach, and ``signoff/pending`` lists them with the best figure reached. The stretch rows gate nothing. The area is dominated by the pair of 2 times 108 fingers of 15 um by 2 um, which the study chose for a lower input voltage.
