ROM read path, 8x8
==================

The ROM read path is an 8x8 array of ROM bit tiles, programmed by where each tile's drain lands, and read by a current-mode sense column whose reference comes from one instance of ``body_mirror_pmos``. Each bit line is compared with a reference current that a half-cell replica sets. After the mirror and the distribution the reference is about 0.3 of a cell current (13.95 uA against about 48 uA at ss, 125 C, Hand checks), so a selected 1 cell sinks about three times the reference and pulls its bit line low, while a 0 cell or an unselected column sinks only leakage, and the reference holds the bit line near VDD. An inverter on each bit line gives DOUT, high for a 1. The read is static. There is no precharge, clock or latch, and the testbench strobes DOUT.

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
     - an nMOS diode on OUT (MD) and its copy (MC), 2 um by 1 um; a pMOS diode (MP) and eight pMOS sources (MS0 to MS7), 4 um by 1 um in five fingers of 0.8 um
     - sources one reference current into each bit line
   * - sense inverter
     - MIP0 to MIP7 (pMOS, 1 um by 0.13 um) and MIN0 to MIN7 (nMOS, 0.5 um by 0.13 um)
     - DOUTk is high when bit line k lies below half supply

The nMOS diode sets the voltage across M2 of the mirror, which must lie between 0.3 V and half supply, the range over which the mirror's rows hold. The read bench prints it as ``vm2_mv``, from the operating point with every word line low. The reference reaches each bit line through the pMOS diode, which carries the whole reference, rather than through eight copies of M2, so that the mirror's VG does not move when the eight bit lines switch at once.

Layout
------

A code cell is 348.38 um wide and 58.005 um tall (20,208 um2), and most of it is the mirror. The mirror cell lies at the right, placed as drawn for its own sign-off. The sense column lies at its left, 1 um from the mirror's boundary and turned upside down, so that its nMOS row (the replica and the nMOS diode) faces the top, where the mirror's IN, BODY, OUT and VDD wires end. The array hangs under the sense column, and each bit line runs on one straight Metal2 track from the array's bottom row through the sense column to its inverter. One ptap ring, 0.5 um outside the three parts, holds the whole cell. Metal1 straps tie it to the ring of the sense column, to the ring of the mirror (nine straps on the top and the bottom side, three on the right) and to the VSS rail of every row of tiles.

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
     - the gate line of the nMOS diode MD and its copy MC
     - the mirror's OUT track
   * - VDD
     - the VDD rail of the sense column
     - the mirror's VDD track
   * - IREF
     - the mirror's IREF track
     - the IREF pin at the left of the cell

The three routes from the sense column run down at the column's x and then across to the mirror, and their landings are chosen so that none crosses another. The inner nets that the read bench reads or sets are labelled on metal in the top cell, because signoff names the nets of a faulted layout only by the labels of its top cell: BL0 to BL7 on Metal2 where the bit line enters the sense column, IN and OUT on their Metal3 routes, PBIAS on the bias strap, and the mirror's VG, VX and VC on its channel wires as ``xmirror_VG``, ``xmirror_VX`` and ``xmirror_VC``, the names that the bench's ``xdut.xmirror.vg`` takes in the flat extracted netlist.

The parts are also drawn and signed off on their own. The array abuts 64 bit tiles, 8 rows of 8 at one pitch, row 0 at the top. A tile is 1.02 um wide and 1.65 um tall, and holds its nMOS, a ptap strip under a VSS rail on Metal1 at its bottom, its word line on GatPoly with a Metal1 strap above the device, its bit line on Metal2 over the drain and a VSS line on Metal2 over the source, joined to the rail by a Via1. A 1 drops a second Via1 from the drain pad to the bit line, and a 0 leaves the pad on its own, so the Via1 shapes are the only shapes in which the arrays of the three codes differ, and the same holds for the whole cells. The arrays are cells of their own (``rom8x8_checkerboard_array``, ``rom8x8_diagonal_array``, ``rom8x8_ones_array``), whose SPICE and CDL views come from the same tiles of the description as the arrays in the views of the code cells. Each is also signed off abutted with a copy of itself to its right (``_array_abut``), which shares its word lines and VSS, as a wider ROM would.

The sense column ``rom8x8_sense`` holds the half-cell replica, the distribution and the eight inverters, which the three codes share. Its left part is eight columns at the array's pitch, each under one bit line. Away from the array, a column holds its bit-line source, turned so that its five fingers run across the column, the inverter's pMOS next to it, and the inverter's nMOS at the far end. The bit line comes in on Metal2 on the x of the array's bit line, and runs straight to the source's drains, the pMOS gate and the nMOS gate. DOUT leaves on the column's other Metal2 track (the x of the array's VSS lines) at the far edge. The gates of the sources are five poly lines across every column to the pMOS diode, a ninth column, and to the PBIAS strap beyond it. The n-well over every pMOS is on VDD and is tied by an ntap strip under the VDD rail. Every nMOS (the inverters, the copy and the nMOS diode of the distribution and the two replica tiles) lies in one ptap ring, drawn in a cell of its own so that the ring check holds every gate of that cell inside it.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
     - Via1 shapes of the array
   * - rom8x8_checkerboard
     - 348.38 by 58.005 um
     - 20,208 um2
     - 96 (64 to VSS, 32 bit lines)
   * - rom8x8_diagonal
     - 348.38 by 58.005 um
     - 20,208 um2
     - 72 (64 to VSS, 8 bit lines)
   * - rom8x8_ones
     - 348.38 by 58.005 um
     - 20,208 um2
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
     - 19.98 by 15.72 um
     - 314.09 um2
     -
   * - body_mirror_pmos, placed in each code cell
     - 325.48 by 56.085 um
     - 18,255 um2
     -

The areas are the bounding boxes that ``signoff run signoff/rom.toml`` printed in the CI run of commit 8d526e6 (the mirror's from its own LEF). That run passed signoff's DRC, LVS, extraction and LEF check on all ten cells of the configuration, and CI's ``make check-rings``, ``make check-rules`` and ``make check-xschem`` passed on them. The kit's KLayout LVS deck does not match the code cells, for the reason that it does not match the mirror alone (the mirror's shorted dummies, listed in ``signoff/pending``), and signoff's LVS matches them. ``tests/test_rom_path.py`` draws the three cells and the mirror, finds the mirror placed once, unturned and equal on every layer to the mirror drawn alone, finds that the three cells differ only in Via1, finds every port and every inner net above labelled on metal in the top cell, and stops the build with the mirror's name when the description lacks it. ``tests/test_rom_array.py`` holds the arrays and the sense column in the same way.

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

``python -m javelin_bias.rom`` writes one read bench for each code (``benches/rom/read_CODE.sp``). It starts from the operating point with every word line low and then reads words 0 to 7 twice, one 50 ns cycle each. Each word line rises at 1 ns and falls at 49 ns of its cycle with 0.5 ns edges, from an ideal source, and DOUT is strobed at 45 ns. The transient runs in 1 ns steps with ``.option klu``, and a ``.nodeset`` of the mirror's VG, VX and VC, the path's IN, OUT and PBIAS and every bit line gives the operating point a starting guess. The guess is the schematic's operating point at tt, -40 C and 0.9 V, which one ngspice run reads when the bench is written.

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

ngspice reads ``>`` and ``<`` in a command of the control section as a redirection of its output, so the bench compares with ``gt``, ``lt``, ``eq`` and ``ne``. ``tests/test_rom.py::test_bench_compares_with_gt_and_lt`` holds every bench to that.

Figures after extraction
------------------------

The figures below come from ``signoff run signoff/rom.toml`` at commit 546a40a, on the netlists that signoff extracted from the three layouts with wire resistance and capacitance, at tt, ss and ff, each at -40, 27 and 125 C and 0.9 V. Every code reads its 128 bits with no error at all nine points, and the checkerboard code reads with no error in each of the 20 mismatch samples at tt, 27 C (margin 344.2 to 373.5 mV, access 0.557 to 0.700 ns, vm2_mv 323.9 to 375.3 over the samples). Each cell is given by the margin_mv and access_ns of its own bench, and vm2_mv is the same for the three codes to 1 uV.

.. list-table::
   :header-rows: 1

   * - Point
     - checkerboard margin, access
     - diagonal margin, access
     - all-ones margin, access
     - vm2_mv
   * - tt, -40 C
     - 367.4 mV, 0.663 ns
     - 366.7 mV, 0.538 ns
     - 368.8 mV, 0.764 ns
     - 363.0
   * - tt, 27 C
     - 369.6 mV, 0.564 ns
     - 368.6 mV, 0.478 ns
     - 370.3 mV, 0.668 ns
     - 345.6
   * - tt, 125 C
     - 377.9 mV, 0.459 ns
     - 377.9 mV, 0.439 ns
     - 378.1 mV, 0.494 ns
     - 363.7
   * - ss, -40 C
     - 376.3 mV, 0.843 ns
     - 376.1 mV, 0.713 ns
     - 376.6 mV, 1.175 ns
     - 349.4
   * - ss, 27 C
     - 376.3 mV, 0.731 ns
     - 375.7 mV, 0.674 ns
     - 376.3 mV, 1.001 ns
     - 338.5
   * - ss, 125 C
     - 380.4 mV, 0.650 ns
     - 380.0 mV, 0.557 ns
     - 380.9 mV, 0.701 ns
     - 348.6
   * - ff, -40 C
     - 359.0 mV, 0.467 ns
     - 358.8 mV, 0.440 ns
     - 359.8 mV, 0.578 ns
     - 371.6
   * - ff, 27 C
     - 363.5 mV, 0.439 ns
     - 364.0 mV, 0.407 ns
     - 363.6 mV, 0.465 ns
     - 351.1
   * - ff, 125 C
     - 375.0 mV, 0.367 ns
     - 375.1 mV, 0.340 ns
     - 374.8 mV, 0.409 ns
     - 378.3

The least margin is 358.8 mV (diagonal at ff, -40 C), against the 100 mV of the margin rows, and M2 sees 338.5 to 378.3 mV, inside the 0.3 V to half supply over which the mirror's rows hold. The longest access time is 1.175 ns (all-ones at ss, -40 C), and 0.843 ns for the checkerboard code that the stretch row access_time holds (ss, -40 C), against its 20 ns. Against the schematic figures of commit f026414 (below), extraction moves the margins by -1.3 to +3.5 mV and makes every access slower, by 0.085 to 0.443 ns (Hand checks, below).

Figures on the schematic
------------------------

Before the cells were laid out whole, the same sign-off ran on the schematic. The figures below come from ``signoff run signoff/rom.toml`` at commit f026414, at tt, ss and ff, each at -40, 27 and 125 C and 0.9 V, on the schematic (the SPICE views, in which the bit-line sources and the pMOS diode have the five fingers of their layout). Every code reads its 128 bits with no error at all nine points, and the checkerboard code reads with no error in each of the 20 mismatch samples at tt, 27 C. Each cell is given by the margin_mv and access_ns of its own bench, and vm2_mv is the same for the three codes, because the reference does not see the array at the operating point.

.. list-table::
   :header-rows: 1

   * - Point
     - checkerboard margin, access
     - diagonal margin, access
     - all-ones margin, access
     - vm2_mv
   * - tt, -40 C
     - 367.9 mV, 0.442 ns
     - 365.9 mV, 0.375 ns
     - 367.6 mV, 0.519 ns
     - 362.4
   * - tt, 27 C
     - 369.2 mV, 0.395 ns
     - 366.4 mV, 0.345 ns
     - 370.0 mV, 0.448 ns
     - 344.7
   * - tt, 125 C
     - 376.4 mV, 0.327 ns
     - 375.5 mV, 0.311 ns
     - 378.9 mV, 0.357 ns
     - 362.6
   * - ss, -40 C
     - 376.0 mV, 0.530 ns
     - 376.4 mV, 0.465 ns
     - 375.9 mV, 0.732 ns
     - 349.0
   * - ss, 27 C
     - 376.2 mV, 0.476 ns
     - 376.1 mV, 0.447 ns
     - 376.1 mV, 0.635 ns
     - 337.9
   * - ss, 125 C
     - 381.0 mV, 0.434 ns
     - 379.8 mV, 0.389 ns
     - 380.8 mV, 0.463 ns
     - 347.8
   * - ff, -40 C
     - 357.6 mV, 0.341 ns
     - 355.3 mV, 0.320 ns
     - 359.6 mV, 0.413 ns
     - 370.8
   * - ff, 27 C
     - 361.6 mV, 0.315 ns
     - 361.7 mV, 0.299 ns
     - 364.0 mV, 0.342 ns
     - 349.9
   * - ff, 125 C
     - 375.1 mV, 0.269 ns
     - 376.4 mV, 0.255 ns
     - 374.7 mV, 0.292 ns
     - 376.9

The least margin is 355.3 mV (diagonal at ff, -40 C), well above the 100 mV of the margin rows, and M2 sees 337.9 to 376.9 mV, inside the 0.3 V to half supply (450 mV) over which the mirror's rows hold. The longest access time is 0.732 ns (all-ones at ss, -40 C), against the 20 ns of the stretch row access_time, which holds the checkerboard code only. These are schematic figures, with no wire resistance or capacitance.

Hand checks
-----------

``tests/test_rom.py::test_diagonal_read_with_the_checkerboard_bench`` reads the diagonal cell with the checkerboard bench. Word k of the checkerboard has the four bits c with k + c even, and bit k is one of them, so 3 bits of each of the 8 words differ, 24 bits in all and 48 over the 16 cycles, and the bench prints 48 errors. ``test_margin_and_access_read_off_the_waveform`` writes the bit lines, the outputs and the word lines of a checkerboard run at tt, 27 C with ``wrdata``, reads them in Python by linear interpolation between the printed points, and finds the bench's margin_mv within 0.5 mV and its access_ns within 0.02 ns (at commit 1f0ff61 the bench printed 373.673 mV and 0.406106 ns, and the waveform gave 373.673 mV and 0.4061 ns). ``test_word_line_that_never_rises_prints_no_access_time`` holds WL0 low: the four 1 bits of word 0 read wrong in both of its cycles (8 errors), and no access_ns is printed.

At ss, 125 C the checkerboard bench gives a margin of 380.35 mV and an access time of 0.6504 ns on the extracted netlist, and 380.99 mV and 0.4341 ns on the schematic (``signoff sim signoff/rom.toml read_checkerboard --corner ss --at temp=125 --samples 0``, with and without ``--schematic``, at commit 0cdc995, whose layout is that of 546a40a). Each deck was run again with ``wrdata`` of every word line, bit line and DOUT, and the waveforms give the bench's figures, both times from the same edge: DOUT6 rising in the first cycle, 0.4341 and 0.6504 ns after WL0 crosses half supply.

The 0.216 ns between them is the wiring of the bit line. pex gives 1,972.9 fF of wiring for the whole cell (wiring_fF, most of it in the mirror), and 8.67 fF of it lies on BL6 (the capacitors of the extracted netlist that touch a piece of bl6). The selected cell discharges the bit line from 0.9 V to 0.235 V, where DOUT6 crosses half supply, with its own current less the reference. A dc sweep of one tile at ss, 125 C gives 41.7 to 54.8 uA over that swing (about 48 uA on average), and the reference is 13.95 uA (the current of the source MS6 at the strobe, through a 0 V source added to the schematic deck). The wiring then adds C dV / dI = 8.67 fF x 0.665 V / 34 uA = 0.170 ns, 79 % of the 0.216 ns that the runs show. The remaining 46 ps were not broken down.

The least margin is a selected 1 in both runs, its bit line at 69.01 mV on the schematic and 69.65 mV on the extracted netlist. The 0.64 mV between them is what 46 ohms of wire in series with the cell give at the reference of 13.95 uA, and the bit line's level does not depend on its capacitance, so the margin moves by less than 1 mV.

Faults
------

``signoff/rom.toml`` plants two faults, each a patch in ``tests/faults`` that a copy of the project applies before ``make gds DESCRIPTIONS=build/spec/rom.json`` redraws the three cells. Under a fault the layout no longer matches its schematic, and signoff simulates the extracted layout with the nets named by the labels of its top cell only.

.. list-table::
   :header-rows: 1

   * - Fault
     - Planted as
     - Must fail
     - In the sign-off of commit 546a40a
   * - via_missing
     - the tile of row 3, column 1 of ``rom8x8_checkerboard`` drawn without its bit-line Via1
     - checkerboard_errors
     - caught: 2 errors (word 3 reads bit 1 as 0 in both of its cycles) and a margin of -448.4 to -447.0 mV at all nine points
   * - replica_single
     - the half-cell replica drawn as one tile from IN to VSS
     - checkerboard_margin
     - not caught: no error and a margin of 314.8 to 364.4 mV at all nine points

Before the entries were added, ``signoff sim signoff/rom.toml read_checkerboard --corner tt --at temp=27 --samples 0`` ran on a patched copy of each, and every bit-line measure ran (errors 2 and margin -447.7 mV for via_missing). A first try had the labels of IN and OUT beside their routes instead of on them, and both runs were void with "no such vector xdut.out".

replica_single is a miss, listed in ``signoff/pending``. The reference that reaches a bit line is about 0.29 of a cell current (13.95 uA against about 48 uA at ss, 125 C, Hand checks). The replica draws 24.6 uA there, 20.9 uA of it reaches the nMOS diode through the mirror, and each bit-line source carries 13.95 uA (currents through 0 V sources added to the schematic deck of that point). A replica of one tile about doubles the reference, to about 0.6 of a cell current, and a selected 1 cell still pulls its bit line down to 0.14 V or less, so the margin stays far above 100 mV. On the schematic, with MR2 left out and the source of MR1 on VSS, the read gives 341.2 mV at tt, 27 C (``signoff sim --schematic``). The plan expected a failing margin from a distribution of eight copies of M2, which the present distribution replaced. A schematic probe with bit-line sources 1.6 times as wide (6.4 um in eight fingers), which brings the reference near half a cell current, does catch the fault (64 errors and -108.6 mV at ss, -40 C), but lowers the least margin of the fault-free checkerboard from 357.6 mV to 272.6 mV on the schematic. A design that reads correctly with its reference doubled is the more robust one, so the sizes were kept, and the fault stays open.

Cost
----

One read run of the checkerboard bench on the extracted netlist (360 devices and 3,110 wire resistors) costs 8.5 to 10.9 s at tt, 27 C (three runs, 0.54 to 0.60 s of it expansion), measured with ``tools/run_cost.py build/signoff/rom --benches read_checkerboard --point tt_temp_27 --count 1`` on one core while a CI run used two others. The sign-off of commit 546a40a took 351 s on two cores, inside the ROM's 10 minutes. signoff gives each check its own time, and the checks overlap: 25 s of DRC, 20 s of LVS, 68 s of extraction, 245 s for the 47 runs of the rows and 105 s for the 18 runs of the faults. :doc:`ci_time` has the runs of CI.

