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

The search box is the one below. Each bound is checked against the base spec before the study starts, and a bound that MirrorSpec refuses stops the study with a message that names it. The least L depends on the device, so L = 0.35 um is accepted on the lv form and refused on the hv form.

.. list-table::
   :header-rows: 1

   * - Field
     - Low
     - High
     - Step
   * - unit_w_um (W)
     - 1.0
     - 20.0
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

Each copy is the block's SPICE view without its end dummies, whose terminals all lie on their well net, so that a copy holds only the devices that carry current. Three candidates make 132 copies, within the limit of 160 copies in one deck. The vout and supply copies ride on the dc sweep, so their sweeps have 46 points instead of the 51 and 43 of their testbenches. A ``.control`` loop steps the temperature and the supply over the grid of the specification (-40, 27 and 125 C, 0.9, 1.2 and 1.32 V) and writes every dc sweep into one raw file. spicelib runs the decks, one ngspice process per deck with one thread, and no more processes at once than the cores of the study process. A raw file that is missing, short or garbled fails every candidate of its deck, and a candidate whose vectors are missing or not finite fails alone. A failed trial keeps its reason and never ranks.

Ranking
-------

The margin of a row is (limit - value) / limit at its worst corner and point. The feasibility analysis expects input_voltage, ratio_error and body_current to be out of reach when the pair is on sg13_lv_pmos, and compliance, supply, mismatch and the project row copy_gain to be reachable. A trial is ranked by two keys:

1. the least margin over the reachable rows, capped at zero, so that every trial that meets them ties;
2. the least margin over the out-of-reach rows.

A trial can therefore never win by trading a reachable row for one that is out of reach. The attempt record of an out-of-reach row picks the trial with the same first key and that row's own margin as the second. The stretch row bias_current is reported and ranks nothing. The tail ratio only sets the study-only tail figures.

When the pair is on sg13_hv_pmos, no row is out of reach and all gated rows bind. The first key is then the least margin over them capped at zero, and the second key is the same least margin uncapped, so that among the trials that meet all gated rows the one with the largest least margin ranks first. The stored study keeps the rows that it treats as out of reach in ``out_of_reach``, which is empty for the hv form.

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

``studies/seed1.json`` holds the study of seed 1 with 48 trials, run by ``make study SEED=1`` on commit d2fe914 with ``TRIALS=48`` on two cores (``taskset -c 0,1``). It took 46 minutes 21 seconds, within the budget of 60 minutes for a full study. A rerun of the same command on commit a853456 (on cores 2 and 3, beside a CI run) wrote a file identical to the stored one in 49 minutes 30 seconds. The stored file was written again on commit 35b7978 plus the change that records the input current of each worst point (43 minutes 34 seconds on cores 2 and 3), and apart from the added current and the method and command keys it is identical to the earlier one. Every trial completed, and 32 of the 48 meet every reachable row at the schematic level. The best trial is number 44, which the default spec object now uses:

.. list-table::
   :header-rows: 1

   * - Trial
     - W, L
     - j, k, m, n
     - input_voltage
     - ratio_error
     - body_current
     - compliance
     - supply
     - mismatch
   * - 44
     - 15 um, 2.0 um
     - 3, 36, 7, 1
     - 418.8 mV
     - 27.8 %
     - 27.9 %
     - 1.96 %
     - 1.70 %
     - 0.645 %
   * - 22
     - 16 um, 2.7 um
     - 3, 22, 7, 1
     - 449.7 mV
     - 28.2 %
     - 28.3 %
     - 1.99 %
     - 1.46 %
     - 0.448 %
   * - 26
     - 13.5 um, 3.1 um
     - 3, 16, 6, 1
     - 487.0 mV
     - 28.6 %
     - 28.6 %
     - 2.00 %
     - 1.31 %
     - 0.446 %

The best trial is also the best of each out-of-reach row, so the three attempt records name trial 44. The eight trials that rank highest have n of 1 or 2 and m of 6 to 8, and most of them lie within 3 % of the compliance limit. The sign-off run of the adopted design on the extracted layout gives 414.5 mV, 26.5 % and 26.6 % for the three rows and 1.9985 % for compliance (:doc:`mirror`).

The tail ratio moves no gated row, so the sampler drew it at random. The study-only figures at the tail current grow with r: over the trials with r from 10 to 19, the best input voltage at r times Isat is 436 mV and the best body share 18.5 %, while every trial with r of 20 or more reads at least 617 mV and 53 %. The best designs for the tail figures therefore lie at r = 10, as expected.

Study of the hv form
--------------------

The hv form (body_mirror_pmos_hv) has the pair M1/M2 and the replica MB7 on sg13_hv_pmos. Its study takes the base spec ``specs/body_mirror_pmos_hv.toml`` and the box of ``studies/hv/bounds.toml``:

.. code-block:: text

   $ make study SEED=11 TRIALS=32 STUDY=hv_seed11 SPEC=specs/body_mirror_pmos_hv.toml BOUNDS=studies/hv/bounds.toml
   .venv/bin/python -m javelin_bias.study --seed 11 --trials 32 --name hv_seed11 --spec specs/body_mirror_pmos_hv.toml --bounds studies/hv/bounds.toml

The box lies around the least input voltage of the hv bound table (``studies/out_of_reach/bound_sg13_hv_pmos.csv``), where the input voltage falls as the pair widens. The pair width k j W runs from 0.4 to 3.2 mm. m starts at 4 because the ratio error at 5 uA falls as m(1 + n) grows. The sampler also chooses the device of MB5 and MB6. All gated rows bind, compliance included.

.. list-table::
   :header-rows: 1

   * - Field
     - Low
     - High
     - Step
   * - unit_w_um (W)
     - 10.0
     - 20.0
     - 0.5
   * - unit_l_um (L)
     - 0.4
     - 1.0
     - 0.1
   * - j
     - 2
     - 4
     - 1
   * - k
     - 20
     - 40
     - 2
   * - m
     - 4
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
   * - generator_device
     - sg13_lv_pmos or sg13_hv_pmos
     -
     -

``studies/hv_seed11.json`` holds the study of seed 11 with 32 trials, run with the python command above on commit 78e2bdd plus the changes of the hv study, pinned to four cores (``taskset -c 4-7``, ``--cores 4``). It took 16 minutes 5 seconds, and a rerun of the same command on the final code wrote an identical file in 16 minutes 25 seconds. Every trial completed, and 12 of the 32 meet all gated rows at the schematic level. The three that rank highest are below, with the pair width k j W:

.. list-table::
   :header-rows: 1

   * - Trial
     - W, L
     - j, k, m, n
     - Pair
     - MB5, MB6
     - input_voltage
     - ratio_error
     - body_current
     - compliance
     - supply
     - mismatch
     - copy_gain
   * - 23
     - 14 um, 1.0 um
     - 4, 30, 8, 5
     - 1.68 mm
     - sg13_hv_pmos
     - 330.4 mV
     - 4.40 %
     - 0.562 %
     - 0.926 %
     - 0.571 %
     - 1.082 %
     - 1.568 %
   * - 22
     - 16.5 um, 0.9 um
     - 4, 34, 8, 7
     - 2.24 mm
     - sg13_hv_pmos
     - 331.9 mV
     - 4.56 %
     - 0.741 %
     - 1.106 %
     - 0.691 %
     - 1.102 %
     - 1.794 %
   * - 25
     - 17.5 um, 0.9 um
     - 4, 38, 8, 8
     - 2.66 mm
     - sg13_hv_pmos
     - 333.0 mV
     - 4.39 %
     - 0.881 %
     - 1.116 %
     - 0.695 %
     - 1.092 %
     - 1.773 %

The best trial is number 23. The worst point of each of its rows is:

.. list-table::
   :header-rows: 1

   * - Row
     - Value
     - Limit
     - Margin
     - Worst at
   * - input_voltage
     - 330.4 mV
     - 350 mV
     - 5.6 %
     - ss, 125 C, 0.9 V, 50 uA
   * - ratio_error
     - 4.40 %
     - 5 %
     - 11.9 %
     - ff, -40 C, 1.32 V, 5 uA
   * - body_current
     - 0.562 %
     - 1 %
     - 43.8 %
     - sf, 125 C, 0.9 V
   * - compliance
     - 0.926 %
     - 2 %
     - 53.7 %
     - ff, -40 C, 1.32 V
   * - supply
     - 0.571 %
     - 3 %
     - 81.0 %
     - ff, -40 C
   * - mismatch
     - 1.082 %
     - 1.6666 %
     - 35.1 %
     - ff, -40 C, 1.32 V
   * - copy_gain
     - 1.568 %
     - 5 %
     - 68.6 %
     - ff, 27 C, 1.32 V
   * - bias_current (stretch)
     - 0.957 uA
     - 2 uA
     - 52.2 %
     - ff, 125 C, 1.32 V

The input voltage is the row of least margin in the best trial, and the best trial lies at the top of the box in L, j and m. The sampler drew MB5 and MB6 on sg13_lv_pmos in 4 of the 32 trials, all at L of 0.4 to 0.6 um, and none of them meets the ratio error row. The hv trials at the same lengths miss it as well, so this study does not separate the device of MB5 and MB6 from the length. The figures are schematic-level figures, and only the sign-off run on the extracted layout decides a row.

Every trial of seed 11 that meets all gated rows has fingers of 13 to 19 um, while cornerMOShv.lib states its models for widths of 0.3 to 10 um. A second study therefore keeps the fingers at 5 to 10 um, at L of 0.8 to 1 um where the first study met every row, with MB5 and MB6 on sg13_hv_pmos, and allows more units (j up to 6, k up to 50) and a larger m(1 + n) to reach the same pair width:

.. code-block:: text

   $ make study SEED=12 TRIALS=32 STUDY=hv_seed12 SPEC=specs/body_mirror_pmos_hv.toml BOUNDS=studies/hv/bounds_model_width.toml

``studies/hv_seed12.json`` holds that study, run with the make command above on commit 0171d68, pinned to six cores (``taskset -c 2-7``) in about 12 minutes. Every trial completed, and 23 of the 32 meet all gated rows at the schematic level. The best trial, trial 26, is the adopted sizing of the hv form (``specs/body_mirror_pmos_hv.toml``):

.. list-table::
   :header-rows: 1

   * - Row
     - Worst figure
     - Limit
     - Where
   * - input_voltage
     - 325.2 mV
     - 350 mV
     - ss, 125 C, 0.9 V, 50 uA
   * - ratio_error
     - 4.66 %
     - 5 %
     - ff, -40 C, 1.32 V, 5 uA
   * - body_current
     - 0.60 %
     - 1 %
     - sf, 125 C, 0.9 V
   * - compliance
     - 0.94 %
     - 2 %
     - ff, -40 C, 1.32 V
   * - supply
     - 0.59 %
     - 3 %
     - ff, -40 C
   * - mismatch (sigma)
     - 0.86 %
     - 1.6666 %
     - ff, -40 C, 1.32 V
   * - copy_gain
     - 1.61 %
     - 5 %
     - ff, 27 C, 1.32 V

Trial 26 has W = 8.5 um, L = 1 um, j = 6, k = 38, m = 9, n = 4 and a tail ratio of 38, so each of M1 and M2 has 228 fingers (1.94 mm), and MB5 and MB6 are on sg13_hv_pmos. Its least relative margin, 6.9 % on the input voltage, is larger than that of the best trial of seed 11 (5.6 %).

Checks of the study
-------------------

The study's figures of the best trial at tt, 27 C and 1.2 V are held to ``signoff sim`` of the dc, vout and supply testbenches on the committed schematic within 1 % by ``tests/test_study_signoff.py``. In the run of ``make test`` on commit 522ce9b they agree to within 0.01 % (for example 408.76 mV input voltage, 8.199 % ratio error and 1.1857 % against 1.1858 % droop).

The mismatch sigma of the study is not rerun by ``signoff sim``. At ss, 125 C and 0.9 V the study reads 0.645 % on the schematic with its 40 copies, and the sign-off run of commit 522ce9b reads 0.597 % on the extracted layout with its own 40 samples. The two draw different samples, so they are compared only to 8 %, which still shows that the copies carry the mismatch section and that the sigma is taken in percent.

Benchmark of the batching
-------------------------

``tools/study_benchmark.py`` runs one batch of three candidates (the default spec and two others) at the five corners in two ways, both with two ngspice processes at a time: as the study does, with one deck per corner, and with one ngspice process per candidate and corner. It prints the number of processes and the wall time of each way and then compares their figures. In its run on commit 522ce9b, pinned to two cores (``taskset -c 2,3``) while other jobs ran on the remaining cores, it printed:

.. list-table::
   :header-rows: 1

   * - Way
     - ngspice processes
     - Wall time
   * - one deck per corner
     - 5
     - 204.7 s
   * - one process per candidate and corner
     - 15
     - 234.2 s

Batching saves the model loads and 13 % of the wall time at this size. The comparison then failed on 8 of 1395 figures. At sf, 125 C and 1.32 V, the batched deck converged the 5 uA point of one candidate 0.16 % off in Iout, which is within ngspice's default reltol of 1e-3 but moves its droop from 1.349 % to 1.503 % and its supply change by 3 %. The same deck with reltol = 1e-4 runs 7.5 times slower and moves that point further (a droop of 3.25 %), so a tighter tolerance is not the cure, and the cause is not found yet. The single-candidate deck at reltol = 1e-3 and 1e-4 gives the same 1.349 %. Note that the study's compliance and supply figures can therefore be off by up to about 10 % of their value at a single point, and that only the sign-off run on the extracted layout decides a row. ``tests/test_study_benchmark.py::test_sf_corner_agrees_within_one_percent`` holds this case as an expected failure.
