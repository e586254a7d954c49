CI time
=======

The times below are the wall time of each step of ``bash .ci/run`` on clean clones with an empty HOME, each pinned to two cores with ``taskset``, on 2026-12-26. Commit 361ba4f ran under ``taskset -c 0,1`` and commit d91a6e1 under ``taskset -c 2,3``, partly at the same time, while tests and short sign-off runs used other cores of the machine. Every cell is extracted with wire resistance and capacitance, and the specification runs at the five corners (tt, ss, ff, sf, fs). Both runs ended green, with ``SIGNOFF OPEN`` for both forms of the mirror.

.. list-table::
   :header-rows: 1

   * - Step
     - 361ba4f
     - d91a6e1
     - Budget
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
