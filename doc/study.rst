Sizing study
============

The sizing study searches the unit width W, the length L, the replica count j, the mirror ratio k, the generator factors m and n and the tail ratio r of the mirror. Each trial is a complete MirrorSpec, including the nMOS sinks that the EKV model sizes, and it is simulated at the schematic level over the five corners and the whole temperature and supply grid of the specification. The default sizing of the library is the best trial of the stored study ``studies/seed1.json``.

Running a study
---------------

You run a study with its seed:

.. code-block:: text

   $ make study SEED=1
   .venv/bin/python -m javelin_bias.study --seed 1 --trials 48 --name seed1

A study takes every field that it does not search (the cell, the devices, the supply range and the sinks among them) from a base spec. The base spec is the default spec object unless you give a spec file with ``SPEC=FILE`` (``--spec FILE``). The cell of the base spec selects the limits that rank the trials, ``signoff/mirror.limits.toml`` for body_mirror_pmos and ``signoff/mirror_hv.limits.toml`` for body_mirror_pmos_hv.

The study prints one line for each trial as it completes and writes ``studies/NAME.json``. The decks and raw files stay under ``build/study/NAME``. ``TRIALS`` and ``STUDY`` on the make command line set the number of trials and the name. The same seed, trial count and code give the same stored file, because the sampler and the mismatch draws both take the seed and ngspice runs with one thread.

The search box is the one below. Each bound is checked against the base spec before the study starts, and a bound that MirrorSpec refuses stops the study with a message that names it. MirrorSpec refuses a finger width or length outside the range for which the kit's model file states the models of the device (:doc:`mirror`, Sizing), so a box that leaves that range, such as fingers of up to 10.01 um, stops the study before any deck runs. The least L depends on the device, so L = 0.35 um is accepted on the lv form and refused on the hv form.

.. list-table::
   :header-rows: 1

   * - Field
     - Low
     - High
     - Step
   * - unit_w_um (W)
     - 1.0
     - 10.0
     - 0.5
   * - unit_l_um (L)
     - 0.5
     - 8.0
     - 0.1
   * - j
     - 1
     - 4
     - 1
   * - k
     - 2
     - 40
     - 2
   * - m
     - 1
     - 8
     - 1
   * - n
     - 1
     - 8
     - 1
   * - tail_ratio (r)
     - 10
     - 50
     - 1

Batched decks
-------------

The study proposes trials with Optuna's TPE sampler in batches of three and asks for two batches before it tells the sampler their results. The two batches are fixed rather than taken from the core count, so a stored study does not depend on the machine that ran it. Each batch is simulated by one ngspice deck per process corner, so the models are loaded once per corner and batch. A deck loads the corner's mismatch section of cornerMOSlv.lib, and also of cornerMOShv.lib when a candidate has a device on sg13_hv_pmos, so candidates whose MB5 and MB6 are on different devices can share a deck. Each candidate has 44 copies of its circuit, each with its own testbench sources:

.. list-table::
   :header-rows: 1

   * - Copy
     - mm_ok
     - What it measures
   * - dc
     - 0
     - input swept from 5 to 50 uA in 1 uA steps, output at half supply; the dc testbench sweeps the same range in 5 uA steps
   * - vout
     - 0
     - 50 uA in, 0.3 V up to half supply across M2, as in the vout testbench
   * - supply
     - 0
     - 25 uA in, its own supply stepped from 0.9 to 1.32 V, as in the supply testbench
   * - tail
     - 0
     - r times Isat in, for the study-only input voltage and body share at the tail current
   * - mc01 to mc40
     - 1
     - the dc copy with mismatch, read at 25 uA as in the mc testbench

Each copy is the block's SPICE view without its end dummies, whose terminals all lie on their well net, so that a copy holds only the devices that carry current. Three candidates make 132 copies, within the limit of 160 copies in one deck. The vout and supply copies ride on the dc sweep, so their sweeps have 46 points instead of the 51 and 43 of their testbenches. A ``.control`` loop steps the temperature and the supply over the grid of the specification (-40, 27 and 125 C, 0.9, 1.2 and 1.32 V) and writes every dc sweep into one raw file. spicelib runs the decks, one ngspice process per deck with one thread, and no more processes at once than the cores of the study process. Each deck sets ``num_threads=1`` in its ``.control`` section, because ngspice otherwise evaluates the devices on two OpenMP threads and ignores OMP_NUM_THREADS. A raw file that is missing, short or garbled fails every candidate of its deck, and a candidate whose vectors are missing or not finite fails alone. A failed trial keeps its reason and never ranks.

Ranking
-------

The margin of a row is (limit - value) / limit at its worst corner and point. The feasibility analysis expects input_voltage, ratio_error and body_current to be out of reach when the pair is on sg13_lv_pmos, and compliance, supply, mismatch and the project row copy_gain to be reachable. A trial is ranked by three keys:

1. the least margin over the reachable rows, capped at a guard band of 10 %;
2. the least margin over the out-of-reach rows;
3. the device count of the whole mirror, dummies included, where fewer devices rank higher.

Both margins are floored to whole percentage points before they are compared, so two trials whose margins lie in the same point (6.81 % and 6.89 %, say) tie, and the next key decides. Note that 6.95 % and 7.05 % lie in different points and do not tie. The guard band is there because extraction moves the figures by more than a point (2.6 points on the hv ratio error), and a cap at zero once let the adopted lv sizing meet compliance with 1.96 % at the schematic level and 1.9985 % on its extracted layout. Every trial that reaches the band on every reachable row and ties on the second key is then ranked by its device count, which sets both the area and the cost of every sign-off run (:doc:`ci_time`).

A trial can never win by trading a reachable row for one that is out of reach. The stretch row bias_current is reported and ranks nothing. The tail ratio only sets the study-only tail figures.

A trial of more devices than its form's sign-off line allows is stored but never adopted as the best trial. The counts are 260 devices for the lv form and 390 for the hv form. They are what the cost of a mismatch run measured in the CI run of commit a5b8338 (0.33 s plus 2.06 ms a device) leaves for the lines of 17 and 22 minutes on two cores (:doc:`ci_time`, Cost per device). The sampler is told a score two points lower for such a trial, so that it searches within the count. The stored study keeps the count of every trial in ``devices`` and the form's count in ``devices_max``.

When the pair is on sg13_hv_pmos, no row is out of reach and all gated rows bind. The first key is then the least margin over all of them capped at the band, the second key is zero for every trial, and the device count decides among the trials at the band. The stored study keeps the rows that it treats as out of reach in ``out_of_reach``, which is empty for the hv form.

The attempt record of an out-of-reach row asks for the best figure of that row among the trials that meet every reachable row. Its first key is therefore capped at zero, not at the band, its second key is the row's own margin, unrounded, and the device count breaks a tie. Attempts are not held to the device count.

Directed studies and attempt records
------------------------------------

A directed study searches a narrower box. Its bounds file (TOML) gives a ``method`` string that says what it searches and a ``[bounds]`` table whose entries replace those of the default box:

.. code-block:: text

   $ make study SEED=2 TRIALS=36 STUDY=attempt2 BOUNDS=studies/attempts/attempt2.toml

A bounds file can also give a ``[choices]`` table that lists the devices the sampler chooses from for generator_device (MB5 and MB6):

.. code-block:: text

   [choices]
   generator_device = ["sg13_lv_pmos", "sg13_hv_pmos"]

Each bound is checked with each choice, so an hv generator refuses an L under 0.4 um. A bound that the study does not search, a bound that MirrorSpec refuses, a choice field other than generator_device, a device that MirrorSpec refuses for it or a file without a method stops the study with a message that names the key. The stored study keeps its method, its choices, the base spec file with its fields and the make command that reproduces it.

``python -m javelin_bias.study.attempts studies/NAME.json --attempt N`` writes one record for each row out of reach that no trial meets, as ``studies/attempts/ROW_N.json``. A record holds the method, the bounds that differ from the default box, the command and seed, the trial that the row's own ranking picks, its sizing, its best figure, the limit and the corner, temperature, supply and input current where the row is worst. :doc:`out_of_reach` gives the three attempts and what they show.

The stored study
----------------

``studies/seed1.json`` holds the study of seed 1 with 48 trials over the box above, run by ``make study SEED=1`` on commit 60cc7ca pinned to four cores (``taskset -c 0-3``). It took 17 minutes. A rerun of the same command on commit 3153c78, pinned to two cores (``taskset -c 4,5``), took 35 minutes and wrote the same trials and the same best trial. A rerun on commit 75b00ae, whose decks set one ngspice thread, pinned to two cores (``taskset -c 6,7``) while a CI run used cores 0 and 1, took 1274 s (21 minutes) and wrote a file equal to the stored one. Only the best trial of each out-of-reach row changed, to trial 3, because the first run still ranked those rows by the guard band and the rerun ranks them among the trials that meet the reachable rows (see Ranking). The stored file is that of the rerun. Every trial completed, 29 of the 48 meet every reachable row at the schematic level, and 18 of them reach the band on every reachable row, all within the count of 260 devices. The best trial is number 38, which the default spec object now uses. The three that rank highest are below, with trial 3, the best of each out-of-reach row among the trials that meet the reachable rows:

.. list-table::
   :header-rows: 1

   * - Trial
     - W, L
     - j, k, m, n
     - Devices
     - input_voltage
     - ratio_error
     - body_current
     - compliance
     - supply
     - mismatch
     - copy_gain
   * - 38
     - 6 um, 5.4 um
     - 3, 26, 5, 2
     - 231
     - 567.7 mV
     - 37.8 %
     - 37.8 %
     - 1.42 %
     - 2.10 %
     - 0.454 %
     - 1.17 %
   * - 43
     - 6.5 um, 5.7 um
     - 3, 24, 4, 2
     - 213
     - 570.9 mV
     - 37.9 %
     - 37.9 %
     - 1.37 %
     - 2.06 %
     - 0.464 %
     - 1.16 %
   * - 23
     - 5 um, 3.7 um
     - 3, 20, 6, 6
     - 209
     - 589.8 mV
     - 39.1 %
     - 39.0 %
     - 1.79 %
     - 2.26 %
     - 0.446 %
     - 1.35 %
   * - 3
     - 10 um, 2.8 um
     - 3, 36, 8, 1
     - 363
     - 451.7 mV
     - 28.9 %
     - 28.9 %
     - 1.94 %
     - 1.63 %
     - 0.571 %
     - 1.26 %

Trial 38 reaches the band with 29 % on supply, its reachable row of least margin. The band and the 10 um finger move the best lv trial a long way from the sizing adopted before them (15 um by 2 um fingers, 418.8 mV, 27.8 % and 27.9 %): the compliance row now needs 1.8 % or less at the schematic level, and every trial of this study that meets 1.8 % has an L of 3.3 um or more (the 18 trials at the band have 3.4 to 6.6 um). Trial 3 keeps 451.7 mV and 28.9 % with compliance at 1.94 %, only 2.8 % inside the limit, and 363 devices, above the count. The eight trials that rank highest have m of 3 to 6 and L of 3.7 to 5.7 um.

The tail ratio moves no gated row. The sampler drew r of 20 or more in 43 of the 48 trials. The study-only figures at the tail current grow with r: over the five trials with r under 20, the best input voltage at r times Isat is 468 mV and the best body share 22.8 %, while every trial with r of 20 or more reads at least 663 mV and 53.4 %. The best designs for the tail figures therefore lie at low r, as expected.

Study of the hv form
--------------------

The hv form (body_mirror_pmos_hv) has the pair M1/M2 and the replica MB7 on sg13_hv_pmos. Its study takes the base spec ``specs/body_mirror_pmos_hv.toml`` and the box of ``studies/hv/bounds_devices.toml``:

.. code-block:: text

   $ make study SEED=13 TRIALS=48 STUDY=hv_seed13 SPEC=specs/body_mirror_pmos_hv.toml BOUNDS=studies/hv/bounds_devices.toml

The box keeps the fingers within the 0.3 to 10 um for which cornerMOShv.lib states its models, at L of 0.7 to 1.3 um, around the lengths where the earlier hv studies met every row. j and k run from 2 to 4 and from 24 to 60, which spans pairs of 0.29 to 2.4 mm, and the sampler's lower score for a trial above the count of 390 devices keeps it mostly within the count (40 of the 48 trials). m(1 + n) runs high, because the ratio error at 5 uA falls as it grows. The sampler also chooses the device of MB5 and MB6. All gated rows bind, compliance included.

.. list-table::
   :header-rows: 1

   * - Field
     - Low
     - High
     - Step
   * - unit_w_um (W)
     - 6.0
     - 10.0
     - 0.5
   * - unit_l_um (L)
     - 0.7
     - 1.3
     - 0.1
   * - j
     - 2
     - 4
     - 1
   * - k
     - 24
     - 60
     - 2
   * - m
     - 4
     - 10
     - 1
   * - n
     - 2
     - 8
     - 1
   * - tail_ratio (r)
     - 10
     - 50
     - 1
   * - generator_device
     - sg13_lv_pmos or sg13_hv_pmos
     -
     -

``studies/hv_seed13.json`` holds that study, run with the make command above on commit 60cc7ca pinned to four cores (``taskset -c 4-7``) in 21 minutes. Every trial completed, 21 of the 48 meet all gated rows at the schematic level, and 18 of those lie within the count of 390 devices. None reaches the band of 10 % on every row. The sampler drew MB5 and MB6 on sg13_lv_pmos in 5 trials, and none of them meets every row. The best trial is trial 33, the adopted sizing of the hv form (``specs/body_mirror_pmos_hv.toml``): W = 9 um, L = 1 um, j = 4, k = 36, m = 6, n = 7 and a tail ratio of 13, with MB5 and MB6 on sg13_hv_pmos, so each of M1 and M2 has 144 fingers (1.30 mm), and the mirror has 388 devices. The worst point of each of its rows is:

.. list-table::
   :header-rows: 1

   * - Row
     - Value
     - Limit
     - Margin
     - Worst at
   * - input_voltage
     - 333.4 mV
     - 350 mV
     - 4.75 %
     - ss, 125 C, 0.9 V, 50 uA
   * - ratio_error
     - 4.55 %
     - 5 %
     - 9.08 %
     - ff, -40 C, 1.32 V, 5 uA
   * - body_current
     - 0.484 %
     - 1 %
     - 51.6 %
     - sf, 125 C, 0.9 V
   * - compliance
     - 0.915 %
     - 2 %
     - 54.3 %
     - ff, -40 C, 1.32 V
   * - supply
     - 0.573 %
     - 3 %
     - 80.9 %
     - ff, -40 C
   * - mismatch (sigma)
     - 0.886 %
     - 1.6666 %
     - 46.8 %
     - ff, -40 C, 1.32 V
   * - copy_gain
     - 1.58 %
     - 5 %
     - 68.4 %
     - ff, 27 C, 1.32 V
   * - bias_current (stretch)
     - 0.786 uA
     - 2 uA
     - 60.7 %
     - ff, 125 C, 1.32 V

Trial 40 of the same study has a least margin of 4.96 % (332.6 mV), in the same point as trial 33, but 420 devices, so it is stored and not adopted. The input voltage is the row of least margin. The sizing adopted before, trial 26 of ``studies/hv_seed12.json`` (W = 8.5 um, j = 6, k = 38, m = 9, n = 4, pairs of 1.94 mm), had 6.9 % on the input voltage at the schematic level, but 698 devices as it was then drawn and 612 with the folds of :doc:`mirror` (Layout), both above the count.

``studies/hv_seed12.json`` is kept as stored. It searched fingers of 5 to 10 um at L of 0.8 to 1 um (``studies/hv/bounds_model_width.toml``, commit 0171d68) and was ranked by the two keys of its time, the least margin capped at zero and then the same margin uncapped. Ranked again with the present keys and the present folds, its trial 21 (586 devices, 6.81 %) and trial 26 (612 devices, 6.89 %) lie in the same point, and its best would be trial 5 (552 devices, also in that point). Every one of them lies above the count of 390. The first hv study, seed 11, searched fingers of 10 to 20 um, outside the range of cornerMOShv.lib. Its stored file and its bounds file are removed, because MirrorSpec now refuses that box. They remain in the history of the repository up to commit 4660767.

Checks of the study
-------------------

The study's figures of the best trial at tt, 27 C and 1.2 V are held to ``signoff sim`` of the dc, vout and supply testbenches on the committed schematic within 1 % by ``tests/test_study_signoff.py``. In its run on commit 3153c78 plus the changes of the same session, on the stored study of that rerun, they agree to within 0.06 % (549.25 mV input voltage, 9.1189 % ratio error and 1.0048 % droop in both, and a body share of 0.16332 % against 0.16323 %).

The mismatch sigma of the study is not rerun by ``signoff sim``, so it was compared by hand at the worst point of each form with ``signoff sim ... mc --samples N`` on the schematic and on the extracted layout, on commit 3153c78:

.. list-table::
   :header-rows: 1

   * - Form and point
     - Study, 40 copies
     - Schematic, 40 and 300 samples
     - Extracted layout, 40 and 300 samples
   * - body_mirror_pmos, ss, 125 C, 0.9 V
     - 0.454 %
     - 0.463 and 0.426 %
     - 0.380 and 0.494 %
   * - body_mirror_pmos_hv, ff, -40 C, 1.32 V
     - 0.886 %
     - 0.682 and 0.883 %
     - 0.477 and 0.502 %

The extracted figures with 40 samples are those of the sign-off runs. A sigma from 40 samples has a standard error of about 11 %, which is the spread of the 40-sample figures here. The study agrees with 300 samples of the schematic within 7 % on the lv form and 0.4 % on the hv form, so its copies carry the mismatch section and its sigma is taken in percent. The extracted hv layout reads 0.57 times the schematic, beyond the sampling error. The schematic draws one mismatch sample for each device of 144 fingers, while the extracted netlist holds each finger as a device with its own sample, and the hv models do not give the same sigma for the two. The study's mismatch figure of the hv form is therefore 1.76 times that of its layout, and it ranks trials on the safe side. On the lv form the extracted layout reads 1.16 times the schematic with 300 samples, a difference of about three standard errors whose cause was not looked for.

Benchmark of the batching
-------------------------

``tools/study_benchmark.py`` runs one batch of three candidates (the default spec and two others of other L, m and n) at the five corners in two ways, both with two ngspice processes at a time: as the study does, with one deck per corner, and with one ngspice process per candidate and corner. It prints the number of processes and the wall time of each way and then compares their figures within 1 %. In its run on the code of commit ab05836, pinned to two cores (``taskset -c 4,5``) while a test run used two other cores, it printed:

.. list-table::
   :header-rows: 1

   * - Way
     - ngspice processes
     - Wall time
   * - one deck per corner
     - 5
     - 73.1 s
   * - one process per candidate and corner
     - 15
     - 61.2 s

All 1800 figures agree within 1 % (or 0.001 absolute). Batching saves the model loads, one for each corner instead of one for each candidate and corner, but not wall time. A batched deck solves its copies in one matrix, so every copy is evaluated at each Newton iteration of the slowest. The batched deck at tt took 22.6 s of analysis in 1736 iterations, and the three decks of one candidate took 5.3, 5.9 and 8.8 s in 1853, 1475 and 2049 iterations, each run alone on one core. The earlier run on commit 3153c78 printed 123.1 s for the batched way and 176.1 s for the other, when every ngspice run evaluated its devices on two threads (:doc:`ci_time`).

An earlier run on commit 522ce9b, with the candidates of 15 um fingers of that time, failed on 8 of 1395 figures: at sf, 125 C and 1.32 V the batched deck converged the 5 uA point of one candidate 0.16 % off in Iout, which moved its droop from 1.349 % to 1.503 %, and a reltol of 1e-4 did not remove it. Those candidates lie outside the range of cornerMOSlv.lib and cannot be built now, and the cause was not found. ``tests/test_study_benchmark.py::test_sf_corner_agrees_within_one_percent``, which held that case as an expected failure, now passes at sf with the present candidates, and so did the same three candidates with their fingers narrowed to 10 um in a run at sf on commit 3153c78. Note that only the sign-off run on the extracted layout decides a row.
