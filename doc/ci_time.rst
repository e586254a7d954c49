CI time
=======

The times below are the wall time of each step of ``bash .ci/run`` on a clean clone of commit a853456 with an empty HOME, pinned to two cores with ``taskset -c 0,1``, on 2026-12-25. Every cell is extracted with wire resistance and capacitance, and the specification runs at the five corners (tt, ss, ff, sf, fs). A rerun of the sizing study ran on two other cores of the machine at the same time. The run ended green with ``SIGNOFF OPEN``.

.. list-table::
   :header-rows: 1

   * - Step
     - Time
     - Budget
   * - set-up of the virtual environment
     - 25 s
     - 5 minutes
   * - make views
     - 4 s
     - 5 minutes
   * - make test
     - 255 s
     - 10 minutes
   * - make signoff (mirror)
     - 1673 s
     - 12 minutes
   * - CI as a whole
     - 1957 s
     - 60 minutes

The mirror's sign-off run misses its budget of 12 minutes by a factor of 2.3. It spends 1140 s on the specification, most of it on the 1,800 runs of the mismatch row, and 532 s on the faults. The sizing adopted from the study has 108 fingers in each of M1 and M2, and its extracted netlist holds 2413 wire resistors against 702 for the sizing before it (516 s in all and 500 s for the sign-off run of commit 94dc5a7). ``make test`` spends about 100 s on the benchmark of the sf corner, which is held as an expected failure (:doc:`study`). The hv form of the mirror and the ROM are not built yet, so their budgets of 12 and 10 minutes are not measured.
