Design review
=============

The plan of the mirror, its second form and the ROM read path was reviewed by reading it against the specification and by rerunning its probes. Each table below lists a failing case that the review found, how severe it is, what was done about it, and the test or run that covers it. A case whose fix or test is not built yet says so, and its part stays in ``signoff/pending``. Figures from signoff come from the sign-off runs of commit 4660767 (``signoff run signoff/mirror.toml`` and ``signoff/mirror_hv.toml``), unless a row names another run.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 27 27

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 1
     - high
     - ratio_error fails at both ends of the input range. At 5 uA M1 sits at the edge of saturation, and at 50 uA and 125 C the body current that enters through IN is lost to OUT. While the row fails on the clean design, the faults width_halved_ratio and well_merged_ratio have no passing item to break.
     - ratio_error joins the out-of-reach rows, and the sizing study searches L and m (1 + n) for it among them. Both ratio faults are written and listed in ``signoff/pending`` as misses. The device bound and the three recorded attempts are in :doc:`out_of_reach`.
     - ``spec:ratio_error`` of ``signoff run signoff/mirror.toml`` at the five corners: 38.3 % at ss, 125 C, 0.9 V, and 5.96 to 12.27 % at 5 uA (low_error_pct of the dc testbench). The faults width_halved_ratio and well_merged_ratio of the same run. The three attempts are ``studies/attempts/ratio_error_1.json`` to ``ratio_error_3.json``, and the bound table of ``make bound`` at commit 5e9e6a7 gives at least 11.72 % over every size and edge of sg13_lv_pmos (:doc:`out_of_reach`).
   * - 2
     - high
     - The study ranks trials by the least margin over every row. That margin is always the body-current row, so a trial that makes compliance five times worse can win by lowering the body share a little.
     - Fixed. Trials are ranked first by the least margin over the reachable rows, capped at zero, and then by the least margin over the out-of-reach rows. The gated rows are evaluated over 5 to 50 uA as the testbenches do, and the tail ratio only sets the study-only tail figures.
     - ``tests/test_study.py::test_ranking_caps_the_reachable_rows_in_both_orders`` and the other ranking tests with two trials in both orders. The stored study ``studies/seed1.json`` (:doc:`study`).
   * - 3
     - high
     - With an empty HOME and no KLAYOUT_PATH, KLayout loads only its Basic library, create_cell returns None for every SG13_dev device, and a fresh CI build draws nothing.
     - Fixed. The Makefile sets KLAYOUT_PATH for the layout step, and ``build.py`` exits non-zero and names SG13_dev when the library is missing or a device is not created.
     - ``tests/test_build.py::test_builds_a_primitive_with_an_empty_home`` and ``test_missing_library_stops_the_build_and_names_it``. ``bash .ci/run`` on a clean clone with an empty HOME (:doc:`ci_time`).
   * - 4
     - high
     - The plan ran signoff twice per CI run and gave its budgets for 8 cores, which would take up to 100 minutes on the 2-core machine.
     - Fixed. ``make views``, ``make test`` and ``make signoff`` are separate targets, ``.ci/run`` calls each once, and a fault build never runs signoff. Budgets are stated as wall time on two cores.
     - The timed ``bash .ci/run`` of commit a853456 under ``taskset -c 0,1``: 1957 s in all, within 60 minutes, but 1673 s of it in the mirror's sign-off run, which misses its budget of 12 minutes since the study's sizing was adopted. The timed run of commit eae065c in :doc:`ci_time`, with both forms of the mirror, takes 4202 s in all and misses the 60 minutes.
   * - 5
     - medium
     - Two devices of an odd unit count cannot share a centroid in one row, plain ABAB interdigitation is a pitch off, an odd m leaves MB5 and MB6 apart, and MB7 as M1 over k needs a fraction of a finger.
     - Fixed. Only symmetric orders are drawn. Sizes are given in units (MB7 j, M1 and M2 k j, MB6 2 j, MB5 2 j m), and the spec refuses an odd unit count for a pair that shares a centroid.
     - ``tests/test_spec.py::test_centroid_pair_needs_even_units`` (3 units refused, 4 accepted), ``tests/test_netlist.py::test_rows_share_centroids_without_breaks`` and ``test_odd_units_are_refused_in_a_row``. ``make check-centroids`` on the drawn layout: every matched group within 0.00 nm (:doc:`checks`).
   * - 6
     - medium
     - Measuring the reverse current of MB6 as a saturated copy minus the actual current depends on the drain voltage of the copy. It reads 27.6 to 10.5 for a target of 21, and n = 3 can read exactly 21, so the check could neither hold 21 nor tell n = 3 from n = 4.
     - Fixed. The forward and reverse currents are measured directly as the saturated currents of two copies of MB6 with equal gate, well and drain-source voltage, one with its source at VDD and one at VX, and their ratio is held to the EKV model within 5 %.
     - ``tests/test_ekv.py::test_mb6_ratio_matches_the_model_at_three_corners`` at tt (27 C, 1.2 V), ss (-40 C, 0.9 V) and ff (125 C, 1.32 V), for m = n = 4 and m = 4, n = 3, at 0.2, 0.4 and 0.6 V. ``test_check_fails_with_n3_held_to_21`` and ``test_check_fails_on_the_inverted_ratio`` show that the check catches both errors.
   * - 7
     - medium
     - The study needs the mismatch section for its Monte Carlo copies and the nominal section for the rest, which loads the models twice per corner and batch.
     - Fixed. One deck per corner and batch loads the mismatch section with mm_ok=0 on the nominal copies, and a deck holds at most 160 copies.
     - ``tests/test_study.py::test_mismatch_switch_off_equals_the_nominal_section`` and ``test_two_batch_study_reproduces_its_stored_result``, which counts one ngspice run per corner and batch. ``tools/study_benchmark.py`` in :doc:`study`.
   * - 8
     - medium
     - compliance fails at the sizing of the feasibility probe (2.38 to 2.39 % droop at 1.32 V and -40 C against 2 %).
     - Fixed. The sizing study treats compliance as a reachable row, so no trial may trade it away, and the adopted sizing (L = 5.4 um) meets it.
     - ``spec:compliance`` of ``signoff run signoff/mirror.toml`` at the five corners: 1.42 % at ff, -40 C, 1.32 V.

Review of the second form
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 27 27

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 9
     - high
     - The device bound held the edge of saturation at 80 mV, but the generator sets about 130 mV at 125 C, so a pair of 300 um misses input_voltage (378 mV at ff, 125 C).
     - ``make bound`` runs the bound with the edge that the EKV model of the generator sets at each corner and temperature, beside a sweep of fixed edges, on both pMOS devices. The hv form is sized by the study on the whole circuit, and its pair is 1.94 mm at L = 1 um.
     - The bound tables of ``make bound`` at commit 5e9e6a7 (:doc:`out_of_reach`) and ``tests/test_bound.py::test_generator_edge_agrees_with_the_cell``, which holds the model's edge within 15 % of both cells. Row 1 of the hv form in ``signoff run signoff/mirror_hv.toml`` (:doc:`mirror`).
   * - 10
     - high
     - A run of ``signoff/mirror_hv.toml`` with only the wildcard row ``mirror_hv:*`` pending ends SIGNOFF FAIL, because a wildcard row covers nothing.
     - Once the configuration runs in CI, ``signoff/pending`` holds one row for each of its open items in place of the wildcard. The same holds for the ROM.
     - ``bash .ci/run`` runs ``signoff/mirror_hv.toml`` as a step of its own, and ``signoff/pending`` names each open item of it.
   * - 11
     - high
     - Ideal bias sinks hide the drain-voltage error of MB4. The gate of the hv pair moves over most of the supply across the corners, so a sink of L = 2 um carries 0.775 uA for 0.5 uA and the saturation current drifts to 7.7 uA.
     - The study and every bound use the whole circuit with MB1 to MB4, and the dc testbench prints the saturation current (isat_ua) at every corner and point, from a copy of MB7 that it biases at the cell's VG and VX. No row of the hv form is lost to the drift, so the sinks are kept.
     - ``tests/test_study.py::test_deck_holds_the_sink_devices`` shows that every study deck simulates MB1 to MB4. ``tests/test_benches.py::test_saturation_current_agrees_with_the_current_of_mb7`` holds isat_ua to k times the current of MB7 itself in both cells. The range of isat_ua over the sign-off runs is in :doc:`mirror`.
   * - 12
     - medium
     - A pair of 1 mm at L = 1 um takes 1,568 um2 per device, so the hv form misses the 2,500 um2 stretch row, and a shorter L costs compliance.
     - The study searches L up to 1 um with compliance binding, and the datasheet prints the area row as missed. The datasheet is not built yet.
     - The area figure of ``signoff run signoff/mirror_hv.toml`` (:doc:`mirror`). The datasheet is not built yet (``javelin:datasheet``).
   * - 13
     - medium
     - The budgets had no line for the hv mirror, and at 15 minutes per mirror run the lines added up to the whole 60 minutes.
     - Each mirror signoff run has a budget of 12 minutes on two cores.
     - The timed ``bash .ci/run`` of commit eae065c in :doc:`ci_time` measures the lv mirror at 1151 s and the hv mirror at 2776 s, both over their 12 minutes.

Second review of the plan
-------------------------

These cases were given without a severity.

.. list-table::
   :header-rows: 1
   :widths: 4 40 28 28

   * - Case
     - Failing case
     - Fix
     - Test or run
   * - 1
     - The study ranks trials first by the least margin over the reachable rows. That key is continuous, so two trials never tie and the margins of the out-of-reach rows (input voltage, ratio error, body current) never decide. The best figures that the attempts record for those rows would then not be the best the sizing can give.
     - Fixed. The study caps the first key at zero, so that every trial that meets the reachable rows ties, and each out-of-reach row's attempt ranks by that row's own margin.
     - ``tests/test_study.py::test_ranking_caps_the_reachable_rows_in_both_orders`` and ``test_attempt_ranks_by_its_own_row_in_both_orders``.
   * - 2
     - With MB7 as one unit and M1 as k j units, M1 saturates at j times the saturation current. At k = 10 and j = 10 with ideal bias sinks, the input voltage at 50 uA reads 117 mV, which meets the 350 mV row falsely, while Iout/Iin reads 6.99 at 5 uA.
     - Fixed. MB7 is j units, MB6 2j and MB5 2 j m, so that M1 over MB7 is k for every j. At k = j = 10 the same deck reads 493 mV and 1.048.
     - ``tests/test_unit_rule.py`` runs ``tests/cases/unit_rule_j10.sp`` with both rules at tt and 27 C. ``tests/test_spec.py::test_unit_rule_keeps_m1_over_mb7_at_k`` holds the ratio of units.
   * - 3
     - While ratio_error fails on the clean design, the faults width_halved_ratio and well_merged_ratio cannot be caught, and no other binding row breaks under a gross gain error: compliance and supply measure relative changes, and mismatch measures the spread of Iout/Iin.
     - Fixed for the halved width. The project row copy_gain holds \|Iout/Iin - 1\| at 15 uA and 27 C within 5 %, and the fault width_halved_copy fails it. ratio_error and both ratio faults are kept, and the faults stay listed as misses. The merged well cannot be caught by any spec row, because signoff does not extract a layout whose ports VDD and BODY are shorted. well_merged_lvs catches it, and well_merged_copy is listed as a miss with that reason.
     - The faults of ``signoff/mirror.toml`` in ``signoff run signoff/mirror.toml``.

Third review of the plan
------------------------

The third round reviewed the cost of a sign-off run, the models' stated ranges and the study's ranking. Cases 15 to 17 belong to the re-sizing of both forms within the models' ranges (:doc:`study`, :doc:`mirror`).

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 27 27

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 14
     - high
     - At the per-run costs measured in the review of commit d912d98 the budget lines cannot hold. Two cores give the lv form 15.9 minutes and the hv form 23.5 minutes with a starting guess (33 without) for the mismatch row alone, before the 60 faulted dc runs of each form, and the expansion of the kit's subcircuits alone costs the hv mismatch row 20 minutes at 698 devices.
     - Every testbench gives its operating point a starting guess, and the project row op_stepping fails any mismatch run that needs gmin or source stepping. The dc testbench sweeps in 5 uA steps, the mc testbench solves with KLU, and the width_halved fault halves M2 in the description, so that its dc runs cost what clean runs cost (:doc:`mirror`, Testbenches). The budget lines are lv 17 and hv 22 minutes. The re-sized forms have 231 and 388 devices, within the counts of 260 and 390 that the measured cost per device gives (:doc:`ci_time`).
     - The timed ``bash .ci/run`` of commits a5b8338, 701a777 and ae0c629 under ``taskset -c 0,1`` in :doc:`ci_time`. In the runs of 701a777 and ae0c629 both sign-off lines hold (829 and 914 s for the lv form, 1165 and 1200 s for the hv form), and make test does not hold its line reliably (245, 216 and 279 s), as ``javelin:budgets`` lists. The row op_stepping of both sign-off runs: none of the 1,800 mismatch runs of either form needed stepping, and no run of any testbench did (:doc:`ci_time`). ``tests/test_guess.py`` holds the figures with and without the guess, of the coarse and the fine dc sweep, and with and without KLU.
   * - 15
     - high
     - A check of the models' stated ranges refuses the default MirrorSpec (15 um fingers), so ``make views`` and CI fail on every landing, ``make study SEED=1`` stops at its bound check, and attempts 1 and 2 and the pending best figures come from sizings outside the range. The planned ranges also left out W of 0.30 to 10 um and L up to 10 um of sg13_hv_nmos.
     - MirrorSpec, PairSpec and BitSpec refuse a finger width or length outside the range that cornerMOSlv.lib or cornerMOShv.lib states for the device, naming the field and the range, for all four devices. The check landed together with the in-range default (trial 38 of the new ``studies/seed1.json``, 6 um by 5.4 um fingers), the study box of 1 to 10 um fingers, attempt 1 rerun as that study and attempt 2 rerun with fingers of 8 to 10 um. Attempt 3 already lay inside the range and is kept. The hv form is trial 33 of ``studies/hv_seed13.json`` (9 um by 1 um fingers), and the hv study of 10 to 20 um fingers is removed.
     - ``tests/test_spec.py::test_finger_width_within_the_model_range`` and ``test_length_within_the_model_range`` at 10.00 and 10.01 um and at each lower limit on every device. ``tests/test_study.py::test_bounds_outside_the_spec_stop_the_study`` with a bound of 10.01 um. The attempt records under ``studies/attempts/`` (:doc:`out_of_reach`).
   * - 16
     - medium
     - Re-ranked with the planned keys, 11 trials of the earlier seed1 reach the 10 % band and differ in the second key, so the finger count never decides. No trial of hv_seed12 reaches the band, and its trial 26 (6.89 %) beats trial 21 (6.81 %) on a difference that extraction exceeds.
     - The study ranks by the least reachable margin capped at 10 %, then by the out-of-reach rows, then by the device count, dummies included, and floors both margins to whole percentage points, so that trials within the same point tie. A trial above its form's device count (260 lv, 390 hv, from the per-run cost of :doc:`ci_time`) is stored but not adopted. The adopted sizings have 231 and 388 devices (:doc:`mirror`).
     - ``tests/test_study.py``: ``test_first_key_decides_in_both_orders``, ``test_second_key_decides_in_both_orders``, ``test_device_count_decides_at_the_band_in_both_orders``, ``test_trials_within_a_point_tie_and_the_device_count_decides_in_both_orders`` (the 6.81 and 6.89 % case), ``test_band_edge_in_both_orders`` (9.99 and 10.01 %) and ``test_trial_above_the_device_count_is_not_adopted_in_both_orders``.
   * - 17
     - medium
     - The sinks are drawn at L = 10 um, the top of the stated range, so the first remedy for the drift of the saturation current, a longer MB4, would be refused.
     - No sink is longer than 10 um. On the hv form the drift (4.91 to 6.32 uA) costs the ratio error 16 points of margin but gives the input voltage, the row of least margin, 2 points, so a cascoded MB4 or a series stack of 10 um units would lower the least margin (to 2.6 and 3.8 % at the schematic level, against 4.8 %). The sinks are kept as drawn, and the comparison is given in :doc:`mirror`.
     - The saturation-current figure of the dc testbench on both forms in the sign-off runs named in :doc:`mirror`.

Review of the ROM read path
---------------------------

The fourth round reviewed the plan of the ROM read path against schematic-level probes of the whole path, and the fifth its half-cell reference. The whole ROM cells are drawn and signed off (:doc:`rom`).

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 27 27

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 18
     - high
     - With eight 468 um copies of M2 sourcing the bit lines, the all-ones code reads its first cycle wrong at tt and ss, -40 and 27 C. The eight outputs leave their linear region at once, their channel charge pulls VG down, and the BODY loop needs 150 to 200 ns to recover.
     - One instance of body_mirror_pmos drives an nMOS diode, whose copy feeds a pMOS and eight small pMOS sources at L = 1 um, one per bit line (:doc:`rom`, Parts). The nMOS diode holds M2 between 0.3 V and half supply. The ROM's supply is 0.9 V only.
     - The read bench of all three codes at all nine points, from the operating point with every word line low, in ``signoff run signoff/rom.toml`` on the extracted layouts (:doc:`rom`, Figures after extraction): no error in any code, margins of at least 320.3 mV, and vm2_mv of 345.9 to 413.4 mV (the sign-off of commit f1ed30d).
   * - 19
     - high
     - The eight-output path costs 19.9 s a run flattened, so its 65 transients would miss the ROM's 10 minutes before DRC, LVS and extraction.
     - The distribution of case 18 brings the path to 114 devices as signoff runs it (324 with every finger of the mirror a device of its own). The ROM's cost is timed on the schematic now and on the extracted path once it is drawn.
     - ``tools/run_cost.py`` on the tt, 27 C run of read_checkerboard, on the schematic as signoff runs it and flattened, and on the extracted path (8.5 to 10.9 s a run, 360 devices and 3,110 wire resistors), and the timed ``bash .ci/run`` in :doc:`ci_time`. The ROM's sign-off took 351 s on two cores at commit 546a40a (:doc:`rom`, Cost).
   * - 20
     - high
     - Under a layout fault signoff names an unlabelled inner net by its place, so the bench's measures of the bit lines would find no vector, and neither via_missing nor replica_single could be caught.
     - BL0 to BL7, IN, OUT, PBIAS and the mirror's VG, VX and VC (as ``xmirror_VG``, ``xmirror_VX`` and ``xmirror_VC``) are labelled on metal in the top cell of each ROM layout (:doc:`rom`, Layout).
     - ``signoff sim`` of the read bench on a patched copy for each fault, in which every bit-line measure ran, and the faults check of ``signoff/rom.toml`` (:doc:`rom`, Faults). ``tests/test_rom_path.py`` finds every one of those labels on metal in the top cell. Both faults are caught, replica_single by the reference bench's row ref_ratio_high.
   * - 21
     - medium
     - access_ns timed from the word line of its own cycle is negative for a falling DOUT, which follows the previous word line falling, and a measure that finds no edge would void the run.
     - A rising DOUT is timed from its own word line rising and a falling DOUT from the previous word line falling, each searched between the previous strobe and its own. A measure that finds no edge makes the bench print no access_ns.
     - access_ns of ``signoff run signoff/rom.toml`` at all nine points (the stretch row access_time). ``tests/test_rom.py::test_margin_and_access_read_off_the_waveform`` reads it off the waveform at tt, 27 C, and ``test_word_line_that_never_rises_prints_no_access_time`` shows that a missing edge prints no figure.
   * - 22
     - high
     - MC's drain sat at PBIAS, far below MD's, so bit lines got 0.31 to 0.44 of a cell's current.
     - A cascode holds MD's drain at PBIAS (:doc:`rom`, Parts).
     - The ref rows, 0.417 to 0.571 at commit f1ed30d.
