CI time
=======

The budgets are wall time on a two-core machine, measured with ``bash .ci/run`` on a clean clone with an empty HOME under ``taskset -c 0,1`` (the architecture, Budgets). The three geometry checks (rings, centroids and the kit's KLayout LVS) share one budget.

Runs of commits 8d526e6 and ce6f63a
-----------------------------------

Commit 8d526e6 lays out the three ROM code cells whole and signs them off on their extracted netlists, with the faults via_missing and replica_single, and ce6f63a adds the flat KLayout LVS of a cell that places a subcircuit and the ROM's documents. Each run took a clean clone and an empty HOME on 2026-12-27, the first under ``taskset -c 0,1`` and the second under ``taskset -c 2,3``, and they overlapped for about 20 minutes, while work of this session ran on the other cores. The run of ce6f63a ended green, with ``SIGNOFF OPEN`` for every configuration and the lock check passed. The run of 8d526e6 failed in the KLayout LVS step, because its ROM cells were compared hierarchically (mended in ce6f63a), and every other step passed.

.. list-table::
   :header-rows: 1

   * - Step
     - 8d526e6
     - ce6f63a
     - Budget
   * - set-up of the virtual environment
     - 23 s
     - 23 s
     - 1 minute
   * - make views
     - 26 s
     - 20 s
     - 1 minute
   * - the four geometry checks (KLayout LVS of 31 cells two at a time)
     - 101 s (the KLayout LVS failed)
     - 95 s
     - 2 minutes
   * - check xschem and check veriloga
     - 26 s
     - 27 s
     - no line of their own
   * - make test
     - 101 s
     - 103 s
     - 4 minutes
   * - signoff mirror
     - 612 s
     - 624 s
     - 17 minutes
   * - signoff mirror_hv
     - 839 s
     - 802 s
     - 22 minutes
   * - signoff rom (DRC, LVS and extraction of ten cells, 47 runs of the rows, 18 faulted runs)
     - 341 s
     - 354 s
     - 10 minutes
   * - datasheet
     - 23 s
     - 25 s
     - no line of its own
   * - CI as a whole
     - 2092 s
     - 2073 s
     - 60 minutes

Every step met its line in both runs. The two mirror sign-offs ran 250 to 750 s faster than in the earlier runs below, on the same configurations and with the same counts of runs, and the cause of the spread between sessions is not known.

``tools/run_cost.py build/signoff/rom --benches read_checkerboard --point tt_temp_27 --count 1`` reran the tt, 27 C run of the checkerboard bench on the extracted netlist, three times on core 6 while the CI run of 8d526e6 used cores 0 and 1. The run folder came from a sign-off run by hand at commit 0cdc995, whose layouts are those of 8d526e6.

.. list-table::
   :header-rows: 1

   * - Deck
     - Devices
     - Wire resistors
     - Wall time
     - Expansion
     - Analysis and iterations
   * - the extracted read path
     - 360
     - 3,110
     - 8.52 to 10.93 s (three runs)
     - 0.54 to 0.60 s
     - 6.95 to 9.35 s, 3425

At about 10 s a run, the 65 transients of the ROM's sign-off need about 11 minutes of one core, 5.4 minutes on two, and the whole sign-off, with its DRC, LVS and extraction, took under 6 minutes on two cores in both CI runs.

Runs of commits 671d9ff, 5b55a20 and 87cbd87
--------------------------------------------

Commit 671d9ff adds the Verilog-A model with its check (``make check-veriloga``) and the datasheets (``make datasheet check-datasheet``, after the sign-offs). Commit 5b55a20 adds the ROM's bit arrays to ``signoff/rom.toml`` and to the geometry checks, and 87cbd87 the sense column. Each run took a clean clone, an empty HOME and two cores of its own on 2026-12-27 (``taskset -c 0,1`` for 671d9ff, ``-c 2,3`` for 5b55a20 and ``-c 4,5`` for 87cbd87), and ended green with ``SIGNOFF OPEN`` for every configuration. The runs of 671d9ff and 5b55a20 overlapped each other for most of their length, and the run of 87cbd87 overlapped both at its start, so each shared the machine with another CI run and with work of this session on the other cores.

.. list-table::
   :header-rows: 1

   * - Step
     - 671d9ff
     - 5b55a20
     - 87cbd87
     - Budget
   * - set-up of the virtual environment
     - 43 s
     - 36 s
     - 48 s
     - 1 minute
   * - make views
     - 19 s
     - 19 s
     - 26 s
     - 1 minute
   * - the four geometry checks
     - 85 s
     - 111 s
     - 116 s
     - 2 minutes
   * - check xschem and check veriloga
     - 33 s
     - 32 s
     - 38 s
     - no line of their own
   * - make test
     - 148 s
     - 143 s
     - 129 s
     - 4 minutes
   * - signoff mirror
     - 875 s
     - 971 s
     - 974 s
     - 17 minutes
   * - signoff mirror_hv
     - 1320 s
     - 1276 s
     - 1551 s
     - 22 minutes
   * - signoff rom
     - 74 s (the schematic only)
     - 102 s (and the arrays)
     - 116 s (the arrays and the sense column)
     - 10 minutes
   * - datasheet
     - 34 s
     - 43 s
     - 44 s
     - no line of its own
   * - CI as a whole
     - 2631 s
     - 2732 s
     - 3042 s
     - 60 minutes

The hv sign-off took exactly its 22 minutes (1320 s) in the run of 671d9ff, which meets the line with nothing to spare, and 1551 s in the run of 87cbd87, 231 s over it, though the other two CI runs had ended before its sign-offs began. The lv sign-off held its 17 minutes in all three runs. CI as a whole held its hour in all three, with 558 s to spare in the run of 87cbd87, before the ROM's extraction and faulted runs, which its whole cells will bring.

Runs of commits 73b555f and 9bf2758
-----------------------------------

Commit 73b555f adds the xschem schematics and their check (``make check-xschem``), and 9bf2758 adds the LEF abstracts, the ROM read path on the schematic and ``signoff run signoff/rom.toml``. Both runs took a clean clone, an empty HOME and ``taskset -c 0,1`` on 2026-12-27 and ended green, in 2642 s and 2511 s, with ``SIGNOFF OPEN`` for every configuration and the lock check passed. Other jobs of this session ran on cores 2 to 5 during both runs.

.. list-table::
   :header-rows: 1

   * - Step
     - 73b555f
     - 9bf2758
     - Budget
     - Against it
   * - set-up of the virtual environment
     - 52 s
     - 47 s
     - 1 minute
     - met
   * - make views
     - 21 s
     - 20 s
     - 1 minute
     - met
   * - the four geometry checks (rings, centroids, rules, KLayout LVS of 21 cells two at a time)
     - 109 s
     - 93 s
     - 2 minutes
     - met
   * - check xschem (21 cells in netgen, 10 benches run twice)
     - 3 s
     - 3 s
     - no line of its own
     -
   * - make test
     - 162 s
     - 136 s
     - 4 minutes
     - met
   * - signoff mirror
     - 910 s
     - 895 s
     - 17 minutes
     - met
   * - signoff mirror_hv
     - 1386 s
     - 1239 s
     - 22 minutes
     - missed by 66 s in the first run, met in the second
   * - signoff rom (the schematic only, 27 code runs and 20 mismatch runs)
     - not run
     - 78 s
     - 10 minutes
     - met
   * - CI as a whole
     - 2642 s
     - 2511 s
     - 60 minutes
     - met, at least 958 s to spare

The ROM's sign-off runs on the schematic until its layout exists, so its 78 s hold no extraction, no wire parasitics and none of its 18 faulted runs.

ROM read path
-------------

``tools/run_cost.py build/signoff/rom --benches read_checkerboard --point tt_temp_27 --count 1`` reran the tt, 27 C run of the checkerboard bench that ``signoff run signoff/rom.toml`` at commit 1f0ff61 left, on core 0 of an otherwise idle machine. With ``--flatten`` it first writes every kit device of the run's netlist that has ng fingers as ng devices of one finger, which is the deck of the plan's 6.9 s figure.

.. list-table::
   :header-rows: 1

   * - Deck
     - Devices
     - Wall time
     - Expansion
     - Analysis and iterations
   * - as signoff runs it on the schematic
     - 114
     - 3.96 to 4.05 s (three runs)
     - 0.23 to 0.27 s
     - 2.95 to 3.11 s, 3266
   * - every finger a device
     - 324
     - 10.33 and 11.45 s (two runs)
     - 0.68 and 0.78 s
     - 8.43 and 9.10 s, 3268

The flattened deck costs more than the plan's 6.9 s, whose probe was not this bench. The sign-off runs the netlist as written, with the mirror's fingers in one device each, and the whole ROM sign-off on the schematic took 98 s on cores 4 and 5 at commit 1f0ff61, while a CI run used cores 0 and 1.

Runs of commits 75b00ae and bae0f3b
-----------------------------------

Commit ab05836 splits ``make test`` into two pytest processes and makes every ngspice run of the project take one thread. Commits 75b00ae and bae0f3b add documents only. Both runs took a clean clone, an empty HOME and ``taskset -c 0,1`` on 2026-12-26 and 2026-12-27 and ended green in 2631 s and 2959 s, with ``SIGNOFF OPEN`` for both forms. The clone of 75b00ae lay where signoff finds no locked files beside the project, so its lock check printed N/A, and ``signoff lock`` in the working tree passed. The clone of bae0f3b passed the lock check in both sign-offs. During make test and the lv sign-off of 75b00ae a rerun of the study of seed 1 used cores 6 and 7 (:doc:`study`). Nothing else ran on the machine during the rest of that run or during the run of bae0f3b.

.. list-table::
   :header-rows: 1

   * - Step
     - 75b00ae
     - bae0f3b
     - Budget
     - Against it
   * - set-up of the virtual environment
     - 43 s
     - 38 s
     - 1 minute
     - met
   * - make views
     - 15 s
     - 12 s
     - 1 minute
     - met
   * - the four geometry checks (rings, centroids, rules, KLayout LVS of 21 cells two at a time)
     - 97 s
     - 95 s
     - 2 minutes
     - met
   * - make test
     - 141 s
     - 144 s
     - 4 minutes
     - met, at least 96 s to spare
   * - signoff mirror (body_mirror_pmos and the primitives)
     - 974 s
     - 1105 s
     - 17 minutes
     - met in the first run, missed by 85 s in the second
   * - signoff mirror_hv (body_mirror_pmos_hv)
     - 1361 s
     - 1565 s
     - 22 minutes
     - missed by 41 and 245 s
   * - CI as a whole
     - 2631 s
     - 2959 s
     - 60 minutes
     - met, at least 641 s to spare

make test took 307 and 310 s in the runs of 59da7be and fcb32c4 below. Two changes bring it to 141 and 144 s:

- ngspice evaluates the OSDI devices on two OpenMP threads unless its variable ``num_threads`` is set, and it does not read OMP_NUM_THREADS, which the project set before. Two copies of one study deck (one candidate at tt, nine sweeps) run at once under ``taskset -c 0,1`` took 26 to 28 s of analysis each with the default, and 4.9 s each with ``set num_threads=1`` (one run alone took 4.3 s with two threads). Every deck that the project writes now sets one thread in its ``.control`` section, and every run that reads the kit's .spiceinit gets a copy with that line added. signoff already sets one thread in its own start-up file, so the sign-off runs are unchanged. The two-batch study test fell from 32 to 11 s. The trial of a second pytest process described under the runs of 36774f1 and a5b8338 (295 s) ran with two threads in every ngspice process.
- make test runs two pytest processes at once, one with the suites of the study, the resistor array and the ROM tiles and one with the others. In a run of commit ab05836 on two otherwise idle cores (``taskset -c 0,1 make test``) they took 144 and 135 s and the whole target 145 s. One pytest process with the one-thread decks took 231 s, and on commit cf4dcfe, before either change, 266 and 286 s in two runs. The two tests of ``tools/study_benchmark.py`` now share one run at tt and sf (52 s).

Neither change reaches the sign-off runs, which take the committed testbenches and signoff's own start-up file. Their time still varies from run to run: the spec rows took 862 and 982 s of the lv sign-off and 1250 and 1451 s of the hv sign-off in these two runs, with the same netlists. The lv sign-off took 953 to 1105 s and the hv sign-off 1134 to 1565 s in the last five timed runs, so neither line holds reliably, and ``javelin:budgets`` in ``signoff/pending`` keeps both. Every hv spec row passed in both runs.

Runs of commits fcb32c4 and 59da7be
-----------------------------------

Commit fcb32c4 adds the own rule checks (``make check-rules``, a fourth geometry check, and three faults that rebuild the GDS) and draws the resistor dummies with one end open. Commit 59da7be builds and checks only the primitives in those three faults. Both runs took a clean clone, an empty HOME and ``taskset -c 0,1`` on 2026-12-26 with no other job on the machine, and ended green in 2993 s and 2544 s, with ``SIGNOFF OPEN`` for both forms.

.. list-table::
   :header-rows: 1

   * - Step
     - fcb32c4
     - 59da7be
     - Budget
     - 59da7be against it
   * - set-up of the virtual environment
     - 43 s
     - 36 s
     - 1 minute
     - met
   * - make views
     - 13 s
     - 13 s
     - 1 minute
     - met
   * - the four geometry checks (rings, centroids, rules, KLayout LVS of 21 cells two at a time)
     - 98 s
     - 101 s
     - 2 minutes
     - met
   * - make test
     - 310 s
     - 307 s
     - 4 minutes
     - missed by 67 s
   * - signoff mirror (body_mirror_pmos and the primitives)
     - 1036 s
     - 953 s
     - 17 minutes
     - met, 67 s to spare
   * - signoff mirror_hv (body_mirror_pmos_hv)
     - 1494 s
     - 1134 s
     - 22 minutes
     - met, 186 s to spare
   * - CI as a whole
     - 2993 s
     - 2544 s
     - 60 minutes
     - met, 1056 s to spare

In the lv sign-off of fcb32c4 the faults took 140 s against 109 s in the run of 814dc1a, because each of the three new faults rebuilt the GDS of all 21 cells. In 59da7be they build and check the primitives only (:doc:`checks`), and the faults took 101 s. The spec rows of fcb32c4 took 896 s against 820 s, and 1377 s against 1146 s on the hv form, with the same extracted netlists (231 devices and 872 wire resistors, 388 and 1,389) and the same Newton iteration counts in both runs, read with ``tools/run_cost.py`` on the run folders of both commits. The first 20 mc runs of the lv form took 1.03 s each against 0.90 s. Nothing in the change reaches those rows, and the cause of their slower runs was not found. In the run of 59da7be the spec rows took 1040 s on the hv form. Both sign-off lines therefore hold in one run and not in the other, and ``javelin:budgets`` in ``signoff/pending`` lists them with make test.

Runs of commits 701a777 and ae0c629
-----------------------------------

Commit 701a777 carries the sizings of both forms within the models' stated ranges (:doc:`mirror`), with 231 devices on the lv form and 388 on the hv form against 353 and 698 before, and folds that take the fewest lines. Commit ae0c629 differs from it in the least length of each device, now read from its model range, and in documents. Both runs took a clean clone, an empty HOME and ``taskset -c 0,1`` on 2026-12-26 and ended green, with ``SIGNOFF OPEN`` for both forms. During the run of 701a777 other jobs used cores 4 to 7 for part of the time (single-core ngspice runs and a pytest run), and during the run of ae0c629 the machine was otherwise idle.

.. list-table::
   :header-rows: 1

   * - Step
     - 701a777
     - ae0c629
     - Budget
     - Against it
   * - set-up of the virtual environment
     - 35 s
     - 31 s
     - 1 minute
     - met
   * - make views
     - 11 s
     - 12 s
     - 1 minute
     - met
   * - the three geometry checks (rings, centroids, KLayout LVS of 21 cells two at a time)
     - 81 s
     - 70 s
     - 2 minutes
     - met
   * - make test
     - 245 s
     - 216 s
     - 4 minutes
     - missed by 5 s in the first run, met in the second
   * - signoff mirror (body_mirror_pmos and the primitives)
     - 829 s
     - 914 s
     - 17 minutes
     - met, at least 106 s to spare
   * - signoff mirror_hv (body_mirror_pmos_hv)
     - 1165 s
     - 1200 s
     - 22 minutes
     - met, at least 120 s to spare
   * - CI as a whole
     - 2366 s
     - 2443 s
     - 60 minutes
     - met, at least 1157 s to spare

Both sign-off lines now hold. The mismatch row took 668 and 740 s of the lv sign-off and 982 and 991 s of the hv sign-off, read from the times of the run folders, which is 0.74 to 0.82 s and 1.09 to 1.10 s for each of the 1,800 runs on two cores, against 1.06 s and 1.77 s in the run of a5b8338. make test does not hold its line reliably (245 and 216 s against 240 s, and 279 s in a run of commit 9fea0dd, a change of documents only, which was stopped after make test), and ``javelin:budgets`` in ``signoff/pending`` keeps it. The same suite took 203 s on two otherwise idle cores (``taskset -c 6,7 .venv/bin/python -m pytest --durations=25``), where its slowest tests are the two runs of ``tools/study_benchmark.py`` at one corner each (40 s each) and the two-batch study (28 s).

Runs of commits 36774f1 and a5b8338
-----------------------------------

Both runs took a clean clone of the commit, an empty HOME and ``taskset -c 0,1`` on 2026-12-26, and both ended green, with ``SIGNOFF OPEN`` for both forms of the mirror. Commit 36774f1 brought the starting guesses, the 5 uA dc sweep, the 1 POhm shunt and the wired width_halved fault. During its run, short ngspice runs of the KLU trial used four other cores of the machine for a few minutes of its hv sign-off. Commit a5b8338 adds KLU to the mc testbench and the awk post script, and ran with nothing else on the machine but file edits and, early in its hv sign-off, four single-core ngspice runs of the shunt comparison (:doc:`mirror`).

.. list-table::
   :header-rows: 1

   * - Step
     - 36774f1
     - a5b8338
     - Budget
     - a5b8338 against it
   * - set-up of the virtual environment
     - 33 s
     - 32 s
     - 1 minute
     - met
   * - make views
     - 12 s
     - 12 s
     - 1 minute
     - met
   * - the three geometry checks (rings, centroids, KLayout LVS of 21 cells two at a time)
     - 76 s
     - 81 s
     - 2 minutes
     - met
   * - make test
     - 265 s
     - 298 s
     - 4 minutes
     - missed by 58 s
   * - signoff mirror (body_mirror_pmos and the primitives)
     - 1223 s
     - 1188 s
     - 17 minutes
     - missed by 168 s
   * - signoff mirror_hv (body_mirror_pmos_hv)
     - 2259 s
     - 1890 s
     - 22 minutes
     - missed by 570 s
   * - CI as a whole
     - 3867 s
     - 3501 s
     - 60 minutes
     - met, 99 s to spare

CI as a whole now meets its 60 minutes, and the set-up, the views and the geometry checks meet theirs. Three lines are still missed: make test by 58 s, the lv sign-off by 168 s and the hv sign-off by 570 s, and ``javelin:budgets`` in ``signoff/pending`` lists them. Against the run of commit 361ba4f before the guesses, the hv sign-off fell from 2847 to 1890 s, while the lv sign-off stayed near its 1164 s, because only 490 of its 1,800 mismatch runs had needed stepping and the expansion of its subcircuits is most of each run. In the run of a5b8338 the mismatch row takes 952 s of the lv sign-off and 1594 s of the hv sign-off, read from the times of the run folders. make test took 265 and 298 s in the two runs; its slowest suites are the study's (tools/study_benchmark.py at two corners, 121 s in a run on two cores), which run ngspice on both cores, so a second pytest process beside them gained nothing in a trial (295 s).

Operating points that needed stepping
-------------------------------------

The counts are of runs whose ngspice log notes gmin stepping, source stepping or a transient op, read from every run folder that the sign-off left. The faults' columns count the dc runs of the faulted layouts; the merged well is not extracted, so its faults have no runs.

.. list-table::
   :header-rows: 1

   * - Runs
     - lv, d912d98
     - lv, a5b8338
     - hv, d912d98
     - hv, a5b8338
   * - dc (45)
     - 6
     - 0
     - 13
     - 0
   * - vout (45)
     - 15
     - 0
     - 30
     - 0
   * - supply (15)
     - 4
     - 0
     - 9
     - 0
   * - mc (1,800)
     - 490
     - 0
     - 1214
     - 0
   * - range (5)
     - 4
     - 0
     - 4
     - 0
   * - dc under width_halved_ratio and width_halved_copy (60)
     - 29
     - 0
     - 19
     - 0

The d912d98 counts come from a sign-off of that commit on a clean clone on six cores, the a5b8338 counts from the run above.

Cost of one run
---------------

``tools/run_cost.py`` copies run folders that a sign-off left, adds ``rusage all`` to the deck and runs ngspice again on one core. Before commit ab05836 it gave each copy the kit's .spiceinit alone, so ngspice evaluated the devices on two OpenMP threads on that one core, and the figures below were taken that way. Since then it sets one thread, as signoff does. It takes the first five folders of each testbench in sorted order, the same ones from both sign-offs (ff at 0.9 V, and for mc samples 1, 10, 11, 12 and 13 of ff, -40 C, 0.9 V), and gives their mean. The d912d98 folders come from its sign-off on a clean clone, the a5b8338 folders from the run above. The sets ran six at a time, each on a core of its own, on an otherwise idle machine, so the times carry some contention. The faulted dc rows take the first three folders of the width_halved faults' dc runs, the old patch's for d912d98 and the wired one's for a5b8338.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Form, devices and wire resistors
     - Wall time, d912d98
     - Wall time, a5b8338
     - Expansion, a5b8338
     - Analysis and iterations, d912d98
     - Analysis and iterations, a5b8338
     - Runs with stepping of the five, d912d98
   * - dc
     - lv, 353 and 2424
     - 1.37 s
     - 1.31 s
     - 0.81 s
     - 0.452 s, 138
     - 0.204 s, 38
     - 0
   * - vout
     - lv
     - 1.61 s
     - 1.30 s
     - 0.70 s
     - 0.716 s, 259
     - 0.368 s, 111
     - 3
   * - supply
     - lv
     - 1.57 s
     - 1.36 s
     - 0.76 s
     - 0.567 s, 179
     - 0.343 s, 95
     - 1
   * - mc
     - lv
     - 1.31 s
     - 0.90 s
     - 0.65 s
     - 0.257 s, 59
     - 0.046 s, 9
     - 0
   * - range
     - lv
     - 1.92 s
     - 1.36 s
     - 0.70 s
     - 1.037 s, 280
     - 0.395 s, 132
     - 4
   * - dc under width_halved
     - lv, 353 and 2441 (d912d98), 2692 (a5b8338)
     - 5.23 s
     - 1.08 s
     - 0.66 s
     - 4.005 s, 397
     - 0.194 s, 41
     - 3 of 3
   * - dc
     - hv, 698 and 4058
     - 3.73 s
     - 2.18 s
     - 1.34 s
     - 2.107 s, 228
     - 0.519 s, 38
     - 2
   * - vout
     - hv
     - 3.63 s
     - 2.24 s
     - 1.17 s
     - 1.978 s, 266
     - 0.834 s, 112
     - 3
   * - supply
     - hv
     - 3.81 s
     - 2.54 s
     - 1.32 s
     - 2.199 s, 251
     - 0.939 s, 95
     - 3
   * - mc
     - hv
     - 3.01 s
     - 1.96 s
     - 1.52 s
     - 1.355 s, 163
     - 0.115 s, 9
     - 5
   * - range
     - hv
     - 6.57 s
     - 2.61 s
     - 1.19 s
     - 5.143 s, 568
     - 1.158 s, 131
     - 4
   * - dc under width_halved
     - hv, 698 and 4042 (d912d98), 4676 (a5b8338)
     - 19.69 s
     - 1.97 s
     - 1.21 s
     - 18.101 s, 360
     - 0.483 s, 34
     - 3 of 3

No run of a5b8338 in the table needed stepping. The wired width_halved fault costs what a clean dc run costs, against 4 times (lv) and 9 times (hv) as much for the old patch.

Cost per device
---------------

A mismatch run is the row that sets both sign-off lines: 1,800 runs, two at a time. In the run of a5b8338 the mismatch row took 952 s of the lv sign-off and 1594 s of the hv sign-off, which is 1.06 s for each run of the lv form (353 devices, 2424 wire resistors) and 1.77 s for each run of the hv form (698 devices, 4058 wire resistors), the post script and signoff's own work included. Through these two points a mismatch run costs about 0.33 s plus 2.06 ms for each device, with wire resistors in the proportion of the present layouts (about six for each device). ngspice alone, in the table above, spends 0.65 and 1.52 s of the 0.90 and 1.96 s of such a run on expanding the kit's subcircuits.

The rest of each sign-off took 236 s on the lv form and 296 s on the hv form in the same run (DRC, LVS, extraction, the other testbenches and the faults). A line of 17 minutes then leaves 784 s for the lv mismatch row, 0.87 s a run, and a line of 22 minutes leaves 1024 s for the hv row, 1.14 s a run. At 0.33 s plus 2.06 ms a device that is about 260 devices for the lv form and about 390 for the hv form, dummies included, below the 400 and 550 of the plan, whose cost of 0.25 s plus 1.7 ms a device left out signoff's own work on each run. These limits hold for layouts with as many wire resistors per device as the present ones, and the rest of each sign-off shrinks with the device count too, so the next study should take them as a first estimate and time its adopted sizings again.

The sizings adopted since were timed again in the run of 701a777 above. Each mismatch run of the lv form (231 devices, 872 wire resistors) took 0.74 s and each of the hv form (388 devices, 1389 wire resistors) 1.09 s, two at a time, and the rest of each sign-off took 161 s and 183 s. These points give about 0.23 s plus 2.2 ms for each device, close to the earlier estimate, with about four wire resistors for each device. ``tools/run_cost.py`` on the first three mc runs of the sign-offs of commit 4660767 gives 0.91 s (0.60 s of expansion) for the lv form and 1.29 s (0.91 s) for the hv form, each on one core beside other jobs.

Runs of commits 361ba4f and d91a6e1
-----------------------------------

These two runs came before the starting guesses, and their budgets are those of the plan at the time. The times are the wall time of each step of ``bash .ci/run`` on clean clones with an empty HOME, each pinned to two cores with ``taskset``, on 2026-12-26. Commit 361ba4f ran under ``taskset -c 0,1`` and commit d91a6e1 under ``taskset -c 2,3``, partly at the same time, while tests and short sign-off runs used other cores of the machine. Every cell is extracted with wire resistance and capacitance, and the specification runs at the five corners (tt, ss, ff, sf, fs). Both runs ended green, with ``SIGNOFF OPEN`` for both forms of the mirror.

.. list-table::
   :header-rows: 1

   * - Step
     - 361ba4f
     - d91a6e1
     - Budget then
   * - set-up of the virtual environment
     - 24 s
     - 25 s
     - 5 minutes
   * - make views
     - 7 s
     - 7 s
     - 5 minutes
   * - make check-rings (21 cells)
     - not in CI yet
     - 2 s
     -
   * - make check-centroids (8 cells, 11 groups)
     - not in CI yet
     - 3 s
     -
   * - make klayout-lvs, two cells at a time (21 cells)
     - not in CI yet
     - 59 s
     -
   * - make test
     - 269 s
     - 222 s
     - 10 minutes
   * - signoff mirror (body_mirror_pmos and the primitives)
     - 1164 s
     - 1205 s
     - 12 minutes
   * - signoff mirror_hv (body_mirror_pmos_hv)
     - 2847 s
     - 2709 s
     - 12 minutes
   * - CI as a whole
     - 4310 s
     - 4232 s
     - 60 minutes

CI as a whole takes 71 to 72 minutes and misses its budget of 60 minutes, and both sign-off runs of the mirror miss their budget of 12 minutes. In the run of 361ba4f the lv sign-off spends 1021 s on the specification, most of it on the 1,800 runs of the mismatch row, and the hv sign-off most of its time on its specification and faults, because its pair of 228 fingers in each device gives an extracted netlist of 4044 wire resistors against 2418 for the lv form. The seven primitive cells add about 30 s of DRC, LVS and extraction to the lv sign-off, and the ring_gap fault 8 s to its faults. The three geometry checks take about a minute together, almost all of it in the kit's KLayout LVS, which runs each listed cell a second time without its shorted dummies (:doc:`checks`). The ROM is not built yet, so its budget of 10 minutes is not measured.
