CI time
=======

The times below are the wall time of each step of ``bash .ci/run`` on a clean clone of commit eae065c with an empty HOME, pinned to two cores with ``taskset -c 0,1``, on 2026-12-25. Every cell is extracted with wire resistance and capacitance, and the specification runs at the five corners (tt, ss, ff, sf, fs). A sign-off run of the hv form and short ngspice runs used other cores of the machine at the same time. The run ended green, with ``SIGNOFF OPEN`` for both forms of the mirror.

.. list-table::
   :header-rows: 1

   * - Step
     - Time
     - Budget
   * - set-up of the virtual environment
     - 23 s
     - 5 minutes
   * - make views
     - 6 s
     - 5 minutes
   * - make test
     - 245 s
     - 10 minutes
   * - signoff mirror (body_mirror_pmos)
     - 1151 s
     - 12 minutes
   * - signoff mirror_hv (body_mirror_pmos_hv)
     - 2776 s
     - 12 minutes
   * - CI as a whole
     - 4202 s
     - 60 minutes

CI as a whole takes 70 minutes and misses its budget of 60 minutes, and both sign-off runs of the mirror miss their budget of 12 minutes. The lv run spends 1005 s on the specification, most of it on the 1,800 runs of the mismatch row, and 145 s on the faults. The hv run spends 2265 s on the specification and 510 s on the faults, because its pair of 228 fingers in each device gives an extracted netlist of 4044 wire resistors against 2418 for the lv form. ``make test`` spends about 100 s on the benchmark of the sf corner, which is held as an expected failure (:doc:`study`). The ROM is not built yet, so its budget of 10 minutes is not measured.
