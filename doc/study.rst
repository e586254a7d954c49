Sizing study
============

The sizing study searches the unit width W, the length L, the replica count j, the mirror ratio k, the generator factors m and n and the tail ratio r of the mirror. Each trial is a complete MirrorSpec, including the nMOS sinks that the EKV model sizes, and it is simulated at the schematic level over the five corners and the whole temperature and supply grid of the specification. The default sizing of the library is the best trial of the stored study ``studies/seed1.json``.

Running a study
---------------

You run a study with its seed:

.. code-block:: text

   $ make study SEED=1
   .venv/bin/python -m javelin_bias.study --seed 1 --trials 48 --name seed1

The study prints one line for each trial as it completes and writes ``studies/NAME.json``. The decks and raw files stay under ``build/study/NAME``. ``TRIALS`` and ``STUDY`` on the make command line set the number of trials and the name. The same seed, trial count and code give the same stored file, because the sampler and the mismatch draws both take the seed and ngspice runs with one thread.

The search box is the one below. Every bound is checked against MirrorSpec before the study starts, and a bound that MirrorSpec refuses stops the study with a message that names it.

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

The study proposes trials with Optuna's TPE sampler in batches of three and asks for two batches before it tells the sampler their results. The two batches are fixed rather than taken from the core count, so a stored study does not depend on the machine that ran it. Each batch is simulated by one ngspice deck per process corner, so the models are loaded once per corner and batch. A deck loads the corner's mismatch section. Each candidate has 44 copies of its circuit, each with its own testbench sources:

.. list-table::
   :header-rows: 1

   * - Copy
     - mm_ok
     - What it measures
   * - dc
     - 0
     - input swept from 5 to 50 uA in 1 uA steps, output at half supply, as in the dc testbench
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

Three candidates make 132 copies, within the limit of 160 copies in one deck. The vout and supply copies ride on the dc sweep, so their sweeps have 46 points instead of the 51 and 43 of their testbenches. A ``.control`` loop steps the temperature and the supply over the grid of the specification (-40, 27 and 125 C, 0.9, 1.2 and 1.32 V) and writes every dc sweep into one raw file. spicelib runs the decks, one ngspice process per deck with one thread, and no more processes at once than the cores of the study process. A raw file that is missing, short or garbled fails every candidate of its deck, and a candidate whose vectors are missing or not finite fails alone. A failed trial keeps its reason and never ranks.

Ranking
-------

The margin of a row is (limit - value) / limit at its worst corner and point. The feasibility analysis expects input_voltage, ratio_error and body_current to be out of reach on sg13_lv_pmos, and compliance, supply, mismatch and the project row copy_gain to be reachable. A trial is ranked by two keys:

1. the least margin over the reachable rows, capped at zero, so that every trial that meets them ties;
2. the least margin over the out-of-reach rows.

A trial can therefore never win by trading a reachable row for one that is out of reach. The attempt record of an out-of-reach row picks the trial with the same first key and that row's own margin as the second. The stretch row bias_current is reported and ranks nothing. The tail ratio only sets the study-only tail figures.

Directed studies and attempt records
------------------------------------

A directed study searches a narrower box. Its bounds file (TOML) gives a ``method`` string that says what it searches and a ``[bounds]`` table whose entries replace those of the default box:

.. code-block:: text

   $ make study SEED=2 TRIALS=36 STUDY=attempt2 BOUNDS=studies/attempts/attempt2.toml

A bound that the study does not search, a bound that MirrorSpec refuses or a file without a method stops the study with a message that names the key. The stored study keeps its method and the make command that reproduces it.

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
