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

The study proposes trials with Optuna's TPE sampler in batches of three. Each batch is simulated by one ngspice deck per process corner, so the models are loaded once per corner and batch. A deck loads the corner's mismatch section. Each candidate has 44 copies of its circuit, each with its own testbench sources:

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
