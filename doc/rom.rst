ROM read path, 8x8
==================

The ROM read path is an 8x8 array of ROM bit tiles, programmed by where each tile's drain lands, and read by a current-mode sense column whose reference comes from one instance of ``body_mirror_pmos``. Each bit line is compared with a reference current that a half-cell replica sets. With the bit line at half supply, the reference that reaches it is 0.42 to 0.55 of a cell's current over tt, ss and ff at -40, 27 and 125 C (the reference bench on the extracted ``rom8x8_ones`` in the sign-off of commit f1ed30d). A selected 1 cell therefore sinks about twice the reference and pulls its bit line low, while a 0 cell or an unselected column sinks only leakage, and the reference holds the bit line near VDD. An inverter on each bit line gives DOUT, high for a 1. The read is static. There is no precharge, clock or latch, and the testbench strobes DOUT.

The three signed-off codes are cells of their own, which differ only in the drains of their tiles:

.. list-table::
   :header-rows: 1

   * - Cell
     - Code
   * - rom8x8_checkerboard
     - bit c of word k is 1 where k + c is even
   * - rom8x8_diagonal
     - word k has only bit k set
   * - rom8x8_ones
     - every bit is 1

Each code cell is laid out whole: its bit array, the sense column and one unchanged instance of the ``body_mirror_pmos`` layout, inside one ptap ring. ``signoff run signoff/rom.toml`` signs the three cells off on their extracted netlists (DRC, LVS, extraction with wire resistance and capacitance, LEF, every row of the specification at nine points and the 20-sample mismatch row), and plants the ROM's two faults.

Parts
-----

.. list-table::
   :header-rows: 1

   * - Part
     - Devices
     - Function
   * - bit tile
     - one sg13_lv_nmos of 0.5 um by 0.13 um per bit (M00 to M77), gate on its word line, source and body on VSS
     - a 1 has its drain on its bit line; a 0 has it on a stub net of its own (D00 to D77)
   * - half-cell replica
     - two tiles in series (MR1, MR2), both gates on VDD
     - draws about half a cell's current out of the mirror's IN
   * - reference mirror
     - one instance of body_mirror_pmos (Xmirror), IN and BODY tied
     - copies the replica's current to its OUT
   * - distribution
     - an nMOS diode on OUT (MD) under its cascode (MDC), the copy of MD (MC), the cascode's bias diode (MCB), a pMOS (MP) and eight pMOS sources (MS0 to MS7). MD and MC are 4 um by 1.25 um and MDC and MCB 4 um by 1 um, each in two fingers of 2 um. MP and the sources are 4 um by 1 um in five fingers of 0.8 um
     - sources one reference current into each bit line
   * - sense inverter
     - MIP0 to MIP7 (pMOS, 1 um by 0.13 um) and MIN0 to MIN7 (nMOS, 0.5 um by 0.13 um)
     - DOUTk is high when bit line k lies below half supply

The nMOS diode sets the voltage across M2 of the mirror, which must lie between 0.3 V and half supply, the range over which the mirror's rows hold. The read bench prints it as ``vm2_mv``, from the operating point with every word line low.

MC copies the current of MD out of MP, whose gate PBIAS the eight sources share, and each source carries what MP carries. MC's drain is PBIAS, 0.11 to 0.17 V on the schematic at the nine points, far below OUT, and a copy whose drain sits there loses part of its current. The cascode MDC therefore holds the drain of MD (DMID) at PBIAS as well. MCB, the same device as MDC, carries the copy's current from MP's drain (CBIAS) into PBIAS and sets MDC's gate to PBIAS plus its own gate voltage. MC and MD then see the same gate, drain and source voltages and carry the same current. The reference reaches each bit line through MP, which carries the whole reference, rather than through eight copies of M2, so that the mirror's VG does not move when the eight bit lines switch at once.

Layout
------

A code cell is 358.65 um wide and 58.005 um tall (20,803 um2), and most of it is the mirror. The mirror cell lies at the right, placed as drawn for its own sign-off. The sense column lies at its left, 1 um from the mirror's boundary and turned upside down, so that its nMOS row (the replica and the distribution's nMOS) faces the top, where the mirror's IN, BODY, OUT and VDD wires end. The array hangs under the sense column, and each bit line runs on one straight Metal2 track from the array's bottom row through the sense column to its inverter. One ptap ring, 0.5 um outside the three parts, holds the whole cell. Metal1 straps tie it to the ring of the sense column, to the ring of the mirror (nine straps on the top and the bottom side, three on the right) and to the VSS rail of every row of tiles.

The parts are joined on Metal3, which no part uses. Each route leaves a part through a Via1 and Via2 stack and lands with a Via2 on one of the mirror's own Metal2 tracks:

.. list-table::
   :header-rows: 1

   * - Net
     - From
     - To
   * - IN
     - the drain of the replica tile MR1
     - the mirror's IN track, and on to its BODY track, which the read path ties to IN
   * - OUT
     - the gate line of the nMOS diode MD and its copy MC, above MD
     - the mirror's OUT track
   * - VDD
     - the VDD rail of the sense column
     - the mirror's VDD track
   * - IREF
     - the mirror's IREF track
     - the IREF pin at the left of the cell

The three routes from the sense column run down at the column's x and then across to the mirror, and their landings are chosen so that none crosses another. The inner nets that the read bench reads or sets are labelled on metal in the top cell, because signoff names the nets of a faulted layout only by the labels of its top cell: BL0 to BL7 on Metal2 where the bit line enters the sense column, IN and OUT on their Metal3 routes, PBIAS on the bias strap, CBIAS on the strap of MP's drains, DMID on its Metal2 join, and the mirror's VG, VX and VC on its channel wires as ``xmirror_VG``, ``xmirror_VX`` and ``xmirror_VC``, the names that the bench's ``xdut.xmirror.vg`` takes in the flat extracted netlist.

The parts are also drawn and signed off on their own. The array abuts 64 bit tiles, 8 rows of 8 at one pitch, row 0 at the top. A tile is 1.02 um wide and 1.65 um tall, and holds its nMOS, a ptap strip under a VSS rail on Metal1 at its bottom, its word line on GatPoly with a Metal1 strap above the device, its bit line on Metal2 over the drain and a VSS line on Metal2 over the source, joined to the rail by a Via1. A 1 drops a second Via1 from the drain pad to the bit line, and a 0 leaves the pad on its own, so the Via1 shapes are the only shapes in which the arrays of the three codes differ, and the same holds for the whole cells. The arrays are cells of their own (``rom8x8_checkerboard_array``, ``rom8x8_diagonal_array``, ``rom8x8_ones_array``), whose SPICE and CDL views come from the same tiles of the description as the arrays in the views of the code cells. Each is also signed off abutted with a copy of itself to its right (``_array_abut``), which shares its word lines and VSS, as a wider ROM would.

The sense column ``rom8x8_sense`` holds the half-cell replica, the distribution and the eight inverters, which the three codes share. Its left part is eight columns at the array's pitch, each under one bit line. Away from the array, a column holds its bit-line source, turned so that its five fingers run across the column, the inverter's pMOS next to it, and the inverter's nMOS at the far end. The bit line comes in on Metal2 on the x of the array's bit line, and runs straight to the source's drains, the pMOS gate and the nMOS gate. DOUT leaves on the column's other Metal2 track (the x of the array's VSS lines) at the far edge. The gates of the sources are five poly lines across every column to MP, a ninth column, and on past the Metal1 strap of MP's drains (CBIAS) to the PBIAS strap beyond it. The n-well over every pMOS is on VDD and is tied by an ntap strip under the VDD rail. Every nMOS (the inverters, the four of the distribution and the two replica tiles) lies in one ptap ring, drawn in a cell of its own so that the ring check holds every gate of that cell inside it. The four nMOS of the distribution lie side by side between the inverters and the replica (MC, MD, MDC, MCB), with their gate contacts on one row above the fingers. OUT (the gates of MC and MD and the drains of MDC) and CBIAS (the gates of MDC and MCB and the drains of MCB) run on Metal1 along that row, and DMID and the joins of each device's fingers run on Metal2 across the fingers. PBIAS rises on Metal2 from MC and MCB to a Metal1 line from the PBIAS strap, and CBIAS rises on Metal2 to the strap of MP's drains.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
     - Via1 shapes of the array
   * - rom8x8_checkerboard
     - 358.65 by 58.005 um
     - 20,803 um2
     - 96 (64 to VSS, 32 bit lines)
   * - rom8x8_diagonal
     - 358.65 by 58.005 um
     - 20,803 um2
     - 72 (64 to VSS, 8 bit lines)
   * - rom8x8_ones
     - 358.65 by 58.005 um
     - 20,803 um2
     - 128 (64 to VSS, 64 bit lines)
   * - each array alone
     - 8.16 by 13.2 um
     - 107.71 um2
     -
   * - each array abutted with a copy
     - 16.32 by 13.2 um
     - 215.42 um2
     -
   * - rom8x8_sense
     - 30.25 by 15.72 um
     - 475.53 um2
     -
   * - body_mirror_pmos, placed in each code cell
     - 325.48 by 56.085 um
     - 18,255 um2
     -

The areas are the bounding boxes that ``signoff run signoff/rom.toml`` printed in the sign-off of commit f1ed30d (the mirror's from its own LEF). That run passed signoff's DRC, LVS, extraction and LEF check on all ten cells of the configuration, and CI's ``make check-rings``, ``make check-rules`` and ``make check-xschem`` pass on them. The kit's KLayout LVS deck does not match the code cells, for the reason that it does not match the mirror alone (the mirror's shorted dummies, listed in ``signoff/pending``), and signoff's LVS matches them. ``tests/test_rom_path.py`` draws the three cells and the mirror, finds the mirror placed once, unturned and equal on every layer to the mirror drawn alone, finds that the three cells differ only in Via1, finds every port and every inner net above labelled on metal in the top cell, and stops the build with the mirror's name when the description lacks it. ``tests/test_rom_array.py`` holds the arrays and the sense column in the same way.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Layer and place
     - Description
   * - VDD
     - supply
     - Metal3, on the VDD route below the sense column and right of the array
     - 0.9 V
   * - VSS
     - ground
     - Metal1, the bottom side of the outer ptap ring
     - substrate, tile sources and nMOS sources
   * - IREF
     - input
     - Metal3 pad at the left, below the array
     - bias current of the reference mirror, Isat / k flowing into the pin (0.192 uA)
   * - WL0 to WL7
     - input
     - Metal2 pads left of the array, one on each word line, WL0 at the top
     - word lines, one high at a time
   * - DOUT0 to DOUT7
     - output
     - Metal2, at the top edge of the sense column, DOUT0 at the left
     - data out, high for a 1

The SPICE view ``cells/rom8x8_CODE.spice`` holds the subcircuit of body_mirror_pmos before that of the read path, and the CDL view keeps the mirror as an X instance. The xschem schematic ``cells/rom8x8_CODE.sch`` holds the mirror as one instance of ``body_mirror_pmos.sym``, and ``cells/rom8x8_CODE.sym`` is the symbol of the path. ``lef/rom8x8_CODE.lef`` is the LEF abstract (CLASS BLOCK, origin at the lower left of the ptap ring's implant), with every pin above and all other metal of Metal1 to Metal3 as obstruction.

Your own code
-------------

A ROM spec object (``RomSpec`` in ``javelin_bias/spec.py``) holds the cell name, the code as eight words of eight bits, the timing of the read bench, the sizes of the tiles, the distribution and the inverters, and the mirror's spec object. Character c of word k is the bit that word line k reads on DOUTc. To program a code of your own, write the three signed-off codes to a file, edit one of them or add a ``[[rom]]`` table with its own cell name, and pass the file to make:

.. code-block:: sh

   .venv/bin/python -m javelin_bias.spec --rom --dump > my_rom.toml
   make views ROM_SPEC=my_rom.toml

Each ``[[rom]]`` table needs every field and a complete ``[rom.mirror]`` table. A code that is not eight words of eight bits, a bit that is not 0 or 1, a tile size outside the range of the kit's model, a strobe less than 5 ns after the word line rises, a missing or unknown field and a file that is not TOML each stop the build with a message that names the field, before anything is written. ``make views`` writes, for every cell of the file, the SPICE and CDL views under ``build/cells``, the layout ``build/gds/CELL.gds``, the LEF abstract ``build/lef/CELL.lef``, the xschem schematic and symbol, and a read bench under ``build/benches/rom`` (``read_CODE.sp`` for a cell named ``rom8x8_CODE``). Only the Via1 shapes of the array follow the code, so a new code needs no other layout work. To sign it off, add a ``[[cell]]`` and a ``[[bench]]`` for it to a copy of ``signoff/rom.toml`` and run ``signoff run`` on the copy.

To place a cell in a larger layout, read the kit's technology LEF and then ``lef/rom8x8_CODE.lef`` into your flow, and merge ``build/gds/rom8x8_CODE.gds`` where the flow writes its layout. The cell uses Metal1 to Metal3, so routes can pass over it on Metal4 and above. Reach WL0 to WL7 and IREF from the left, DOUT0 to DOUT7 from the top edge, and VDD from above on Metal4. The outer ring is the cell's VSS and its substrate tie, and an N+ area of your own within 20 um of the cell's edge may count on it (LU.b). The read bench drives the word lines from ideal sources with 0.5 ns edges and loads DOUT only with the extracted wiring, so add your drivers and loads to the bench before you rely on the access time.

Read bench
----------

``python -m javelin_bias.rom`` writes one read bench for each code (``benches/rom/read_CODE.sp``). It starts from the operating point with every word line low and then reads words 0 to 7 twice, one 50 ns cycle each. Each word line rises at 1 ns and falls at 49 ns of its cycle with 0.5 ns edges, from an ideal source, and DOUT is strobed at 45 ns. The transient runs in 1 ns steps with ``.option klu``, and a ``.nodeset`` of the mirror's VG, VX and VC, the path's IN, OUT, PBIAS, CBIAS and DMID and every bit line gives the operating point a starting guess. The guess is the schematic's operating point at tt, -40 C and 0.9 V, which one ngspice run reads when the bench is written.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - errors
     - bits read wrong at the 16 strobes
   * - bits
     - bits compared (128)
   * - margin_mv
     - the least distance of a bit line from half supply at the strobe, over the 128 bits, on the side that the code needs
   * - access_ns
     - the longest time from a word line edge to a DOUT change, both at half supply
   * - vm2_mv
     - the voltage across M2 of the mirror at the operating point

A DOUT change is a strobe that reads otherwise than the strobe before it (the first strobe is compared with the operating point). A rising DOUT is timed from its own word line rising, a falling one from the previous word line falling, and each is searched between the previous strobe and its own. A falling DOUT follows the previous word line within a nanosecond, before its own word line rises. Every word line edge is measured too. A measure that finds no edge leaves its sentinel, and the bench then prints no access_ns, so that signoff fails the run instead of reading a zero. A change that the strobes do not see is not timed, such as the short fall of every DOUT of the all-ones code between two cycles. The measures of each strobe and edge print their own lines to ``/dev/null``, because ngspice prints a line for every measure, and the bench prints only the figures above.

ngspice reads ``>`` and ``<`` in a command of the control section as a redirection of its output, so the bench compares with ``gt``, ``lt``, ``eq`` and ``ne``. ``tests/test_rom.py::test_bench_compares_with_gt_and_lt`` holds every read bench to that, and ``tests/test_rom_ref.py`` the reference bench.

Reference bench
---------------

``python -m javelin_bias.rom`` also writes ``benches/rom/ref.sp``, a DC bench of the reference on ``rom8x8_ones``, where every tile is a 1. It holds each bit line at half supply, where the inverter decides, with a source on the bit line's labelled net, and sweeps a selector source from 0 to 8. At 0 every word line is low, and at k + 1 word line k alone is high. Each bit line's reference is its source's current at 0, and the current of the tile of row k is the drop of that current at k + 1. The ratios are taken over the mean current of the 64 tiles and not over each tile, because single tiles spread under mismatch, and what a weak or strong tile does to its own bit is judged by the margin and error rows, which read every bit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ratio_min
     - the least of the eight references over the mean tile current
   * - ratio_max
     - the greatest of the eight references over the mean tile current
   * - ref_min_ua, ref_max_ua
     - the least and greatest reference, in uA
   * - tile_ua
     - the mean current of the 64 tiles, in uA

A bit line whose reference or whose eight tiles carry less than 1 nA makes the bench print no ratio, so that signoff fails the run instead of reading a ratio from a net that the cell lacks. ``tests/test_rom_ref.py`` runs the committed bench on a toy cell of ideal current sources, whose ratios are known exactly, with the least and greatest reference in either order, ratios just past 0.35 and 0.65, a bit line with no tile or no reference, and references of 0.9 and 1.1 nA. It also compares the bench at tt, 27 C with a second simulation that reads the same currents through 0 V probes in a copy of the schematic (at commit f1ed30d, 0.545751 from the bench and 0.54575 from the probes).

Figures after extraction
------------------------

The figures below come from ``signoff run signoff/rom.toml`` at commit f1ed30d, on the netlists that signoff extracted from the three layouts with wire resistance and capacitance, at tt, ss and ff, each at -40, 27 and 125 C and 0.9 V. Every code reads its 128 bits with no error at all nine points. The reference column gives ratio_min and ratio_max of the reference bench, and each code the margin_mv and access_ns of its own read bench. vm2_mv is the same for the three codes.

.. list-table::
   :header-rows: 1

   * - Point
     - reference over a cell
     - checkerboard margin, access
     - diagonal margin, access
     - all-ones margin, access
     - vm2_mv
   * - tt, -40 C
     - 0.540 to 0.541
     - 338.1 mV, 0.720 ns
     - 337.0 mV, 0.646 ns
     - 338.5 mV, 1.038 ns
     - 406.7
   * - tt, 27 C
     - 0.533 to 0.534
     - 332.4 mV, 0.671 ns
     - 331.0 mV, 0.585 ns
     - 333.2 mV, 0.776 ns
     - 362.7
   * - tt, 125 C
     - 0.443 to 0.444
     - 347.4 mV, 0.503 ns
     - 346.9 mV, 0.464 ns
     - 348.1 mV, 0.604 ns
     - 392.9
   * - ss, -40 C
     - 0.550 to 0.551
     - 347.9 mV, 1.130 ns
     - 347.8 mV, 0.790 ns
     - 348.4 mV, 1.682 ns
     - 390.9
   * - ss, 27 C
     - 0.548 to 0.549
     - 342.1 mV, 0.979 ns
     - 342.2 mV, 0.731 ns
     - 342.6 mV, 1.198 ns
     - 370.3
   * - ss, 125 C
     - 0.484
     - 349.6 mV, 0.705 ns
     - 349.2 mV, 0.655 ns
     - 349.7 mV, 0.845 ns
     - 376.8
   * - ff, -40 C
     - 0.530 to 0.531
     - 325.4 mV, 0.550 ns
     - 323.9 mV, 0.467 ns
     - 327.3 mV, 0.673 ns
     - 413.4
   * - ff, 27 C
     - 0.515 to 0.516
     - 321.0 mV, 0.477 ns
     - 320.3 mV, 0.449 ns
     - 322.9 mV, 0.580 ns
     - 345.9
   * - ff, 125 C
     - 0.417 to 0.418
     - 343.2 mV, 0.421 ns
     - 343.6 mV, 0.385 ns
     - 343.1 mV, 0.442 ns
     - 412.0

The reference lies at 0.417 to 0.551 of a cell's current (0.417 at ff, 125 C, and 0.551 at ss, -40 C), inside the 0.35 to 0.65 of the rows ref_ratio_low and ref_ratio_high, and the eight bit lines differ by at most 0.001. In the 20 mismatch samples at tt, 27 C the reference lies at 0.495 to 0.571 of a cell's current, and the checkerboard code reads with no error (margin 274.7 to 323.1 mV, access 0.691 to 1.034 ns, vm2_mv 327.8 to 384.7 over the samples).

The least margin is 320.3 mV (diagonal at ff, 27 C), against the 100 mV of the margin rows, and M2 sees 345.9 to 413.4 mV, inside the 0.3 V to half supply over which the mirror's rows hold. The longest access time is 1.682 ns (all-ones at ss, -40 C), and 1.130 ns for the checkerboard code that the stretch row access_time holds (ss, -40 C), against its 20 ns.

Hand checks
-----------

``tests/test_rom.py::test_diagonal_read_with_the_checkerboard_bench`` reads the diagonal cell with the checkerboard bench. Word k of the checkerboard has the four bits c with k + c even, and bit k is one of them, so 3 bits of each of the 8 words differ, 24 bits in all and 48 over the 16 cycles, and the bench prints 48 errors. ``test_margin_and_access_read_off_the_waveform`` writes the bit lines, the outputs and the word lines of a checkerboard run at tt, 27 C with ``wrdata``, reads them in Python by linear interpolation between the printed points, and finds the bench's margin_mv within 0.5 mV and its access_ns within 0.02 ns (at commit f1ed30d the bench printed 331.453 mV and 0.454084 ns, and the waveform gave 331.453 mV and 0.4541 ns). ``test_word_line_that_never_rises_prints_no_access_time`` holds WL0 low: the four 1 bits of word 0 read wrong in both of its cycles (8 errors), and no access_ns is printed.

At ss, 125 C the checkerboard bench gives a margin of 349.57 mV and an access time of 0.7045 ns on the extracted netlist, and 349.29 mV and 0.4677 ns on the schematic (``signoff sim signoff/rom.toml read_checkerboard --corner ss --at temp=125 --samples 0``, with and without ``--schematic``, at commit f1ed30d). Each deck was run again with ``wrdata`` of every word line, bit line and DOUT, and the waveforms give the bench's figures. On the extracted netlist the longest access is DOUT2 rising in the first cycle, 0.7045 ns after WL0 crosses half supply. On the schematic every 1 of word 0 rises at 0.4677 ns, so DOUT2 is 0.2368 ns faster there.

Those 0.2368 ns are the wiring of the bit line. pex gives 1,986.2 fF of wiring for the whole cell (wiring_fF, most of it in the mirror), and 8.665 fF of it lies on BL2 (the capacitors of the extracted netlist that touch a piece of bl2). The selected cell discharges the bit line from 0.9 V to 0.287 V, where DOUT2 crosses half supply, with its own current less the reference. A dc sweep of one tile at ss, 125 C gives 41.1 to 54.8 uA over that swing (49.2 uA on average), and the reference at ss, 125 C is 22.4 uA (the reference bench, above). The wiring then adds C dV / dI = 8.665 fF x 0.613 V / 26.8 uA = 0.198 ns, 84 % of the 0.237 ns that the runs show. The remaining 39 ps were not broken down.

The least margin is a selected 1 in both runs, at 100.7 mV on the schematic (word 1, bit 1) and 100.4 mV on the extracted netlist (word 0, bit 2). Word 0, bit 2 sits at 100.12 mV on the schematic and 100.43 mV extracted. The 0.31 mV between them is what 14 ohms of wire in series with the cell give at the reference of 22.4 uA (that resistance was not summed from the netlist), and the bit line's level does not depend on its capacitance, so the margin moves by less than 1 mV.

Faults
------

``signoff/rom.toml`` plants two faults, each a patch in ``tests/faults`` that a copy of the project applies before ``make gds DESCRIPTIONS=build/spec/rom.json`` redraws the three cells. Under a fault the layout no longer matches its schematic, and signoff simulates the extracted layout with the nets named by the labels of its top cell only.

.. list-table::
   :header-rows: 1

   * - Fault
     - Planted as
     - Must fail
     - In the sign-off of commit f1ed30d
   * - via_missing
     - the tile of row 3, column 1 of ``rom8x8_checkerboard`` drawn without its bit-line Via1
     - checkerboard_errors
     - caught: 2 errors (word 3 reads bit 1 as 0 in both of its cycles) at all nine points
   * - replica_single
     - the half-cell replica drawn as one tile from IN to VSS
     - ref_ratio_high
     - caught: ratio_max of 0.514 to 0.952, above 0.65 at 5 of the 9 points (0.952 at ss, -40 C)

A replica of one tile doubles the reference, which a read does not need to show, because a selected 1 cell may still sink more than a doubled reference. The reference bench judges the reference itself.

Cost
----

One read run of the checkerboard bench on the extracted netlist (366 devices and 3,306 wire resistors) costs 23.8 s at tt, 27 C, of it 1.22 s expansion, and one run of the reference bench (3,378 wire resistors) 1.66 s, with no gmin or source stepping. Both were measured with ``tools/run_cost.py build/signoff/rom --benches read_checkerboard,ref --point tt_temp_27 --count 1`` on the run of commit f1ed30d, on a machine on which the same read run of the layout of commit 1b0dcb4 costs 26.1 s. The sign-off of commit f1ed30d took 365 s on a machine of eight cores. signoff gives each check its own time, and the checks overlap: 34 s of DRC, 9 s of LVS, 84 s of extraction, 210 s for the 76 runs of the rows and 154 s for the 18 runs of the faults. The ROM's budget is 13 minutes on two cores, and :doc:`ci_time` has the runs of CI.
