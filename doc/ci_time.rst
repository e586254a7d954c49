CI time
=======

The times below are the wall time of each step of ``bash .ci/run`` on a clean clone of commit 94dc5a7 with an empty HOME, pinned to two cores with ``taskset -c 0,1``, on 2026-12-25. Every cell is extracted with wire resistance and capacitance, and the specification runs at the five corners (tt, ss, ff, sf, fs). The run ended green with ``SIGNOFF OPEN``.

.. list-table::
   :header-rows: 1

   * - Step
     - Time
     - Budget
   * - set-up of the virtual environment
     - 7 s
     - 5 minutes
   * - make views
     - 2 s
     - 5 minutes
   * - make test
     - 7 s
     - 10 minutes
   * - make signoff (mirror)
     - 500 s
     - 12 minutes
   * - CI as a whole
     - 516 s
     - 60 minutes

The sign-off run spends 443 s of its 500 s on the specification, most of it on the 1,800 runs of the mismatch row. The hv form of the mirror and the ROM are not built yet, so their budgets of 12 and 10 minutes are not measured.
