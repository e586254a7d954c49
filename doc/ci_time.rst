CI time
=======

The times below are the wall time of each step of ``bash .ci/run`` on a clean clone of commit c807122 with an empty HOME, pinned to two cores with ``taskset -c 0,1``, on 2026-12-25. The run ended green with ``SIGNOFF OPEN``.

.. list-table::
   :header-rows: 1

   * - Step
     - Time
     - Budget
   * - set-up of the virtual environment
     - 8 s
     - 5 minutes
   * - make views
     - 3 s
     - 5 minutes
   * - make test
     - 8 s
     - 10 minutes
   * - make signoff (mirror)
     - 529 s
     - 15 minutes
   * - CI as a whole
     - 548 s
     - 60 minutes

The sign-off run spends 470 s of its 529 s on the specification, most of it on the 1,800 runs of the mismatch row. The ROM is not built yet, so its budget of 10 minutes is not measured.
