Design review
=============

The plan of the mirror and the ROM read path was reviewed by reading it against the specification. This page lists the cases that held, what was done about each, and the test or run that covers it.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 28 28

   * - Case
     - Failing case
     - Fix
     - Test or run
   * - 1
     - The study ranks trials first by the least margin over the reachable rows. That key is continuous, so two trials never tie and the margins of the out-of-reach rows (input voltage, ratio error, body current) never decide. The best figures that the attempts record for those rows would then not be the best the sizing can give.
     - Not built yet. The study caps the first key at zero, so that every trial that meets the reachable rows ties, and each out-of-reach row's attempt ranks by that row's own margin.
     - Not built yet. The rule stands in the reason of the ``javelin:study`` row of ``signoff/pending``.
   * - 2
     - With MB7 as one unit and M1 as k j units, M1 saturates at j times the saturation current. At k = 10 and j = 10 with ideal bias sinks, the input voltage at 50 uA reads 117 mV, which meets the 350 mV row falsely, while Iout/Iin reads 6.99 at 5 uA.
     - Fixed. MB7 is j units, MB6 2j and MB5 2 j m, so that M1 over MB7 is k for every j. At k = j = 10 the same deck reads 493 mV and 1.048.
     - ``tests/test_unit_rule.py`` runs ``tests/cases/unit_rule_j10.sp`` with both rules at tt and 27 C. ``tests/test_spec.py::test_unit_rule_keeps_m1_over_mb7_at_k`` holds the ratio of units.
   * - 3
     - While ratio_error fails on the clean design, the faults width_halved_ratio and well_merged_ratio cannot be caught, and no other binding row breaks under a gross gain error: compliance and supply measure relative changes, and mismatch measures the spread of Iout/Iin.
     - Fixed for the halved width. The project row copy_gain holds \|Iout/Iin - 1\| at 15 uA and 27 C within 5 %, and the fault width_halved_copy fails it. ratio_error and both ratio faults are kept, and the faults stay listed as misses. The merged well cannot be caught by any spec row, because signoff does not extract a layout whose ports VDD and BODY are shorted. well_merged_lvs catches it, and well_merged_copy is listed as a miss with that reason.
     - The faults of ``signoff/mirror.toml`` in ``signoff run signoff/mirror.toml``.
