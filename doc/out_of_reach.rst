Rows out of reach on sg13_lv_pmos
=================================

The input voltage, ratio error and body current rows of the mirror are set by the input device itself. Its drain is tied to its well, so the input current moves the body voltage, and the body transconductance of sg13_lv_pmos is weak. This page gives the device bound that shows how far any size of that device can go, a hand calculation that checks the bound's simulation, the three sizing attempts on the whole mirror, and the conclusion for each row. The specification's limits are 350 mV for the input voltage, 5 % for the ratio error and 1 % for the body current at 125 C.

The device bound
----------------

The bound looks at the pair alone, with ideal bias, and asks what the best size can do. For each size and each edge voltage it sets the gate so that M1, with its drain and well held at VDD minus the edge voltage, carries the saturation current of 5 uA. With that gate it draws an input current of 0.5 to 50 uA in steps of 0.5 uA from M1's drain and well (M2 at half supply with its well on the same node) and reads:

- the input voltage where the input current (M1's drain and the well current of M1 and M2) reaches 50 uA,
- the copy error at 5 uA, which puts M1 at the edge with M2 at half supply and the same gate and well voltage,
- the ratio error at 50 uA,
- the body share at 50 uA and 125 C (the input current that does not flow through M1's channel).

Each figure is the worst over the five corners, -40, 27 and 125 C and 0.9, 1.2 and 1.32 V. The widths run by decades from 10 um to 30 mm in fingers of 10 um, the lengths from the device's least (0.13 um on sg13_lv_pmos, 0.4 um on sg13_hv_pmos) to 8 um, and the edge voltage from 50 mV up to the highest that the generator sets, in steps of 10 mV. One more row for each size takes the edge that the generator of the default sizing sets at each corner and temperature, from the EKV model (``edge_mv`` is ``generator``). That edge is at least UT ln(1 + m(1 + n)), which is 54, 70 and 93 mV at -40, 27 and 125 C for m = 7 and n = 1, the sizing of the run below. The present default (m = 5, n = 2) gives 56, 72 and 95 mV, and its generator sets 64, 80 and 104 mV in the cell at tt. The bound was not run again for it, so its generator rows below are those of m = 7 and n = 1, and the present edge at 125 C lies just above the highest swept edge of 100 mV.

You run the bound with ``make bound``. It writes ``studies/out_of_reach/bound_sg13_lv_pmos.csv`` and ``bound_sg13_hv_pmos.csv``, one row for each size and edge, and ``swing_DEVICE.csv`` with the hand calculation. One deck for each corner holds every size, so the models are loaded once per corner. A size that never carries 5 uA at the edge with up to 3 V on its gate, or never reaches 50 uA with up to the supply across it, gets no input voltage, fails rows 1 and 2 and names the point in its ``note`` column. A simulation that fails, or a gate that the deck set away from its own sweep, stops the bound and names the point.

The tables below come from ``make bound`` at commit 5e9e6a7 (sg13_lv_pmos on five cores in 41 minutes, sg13_hv_pmos on three cores in 21 minutes). They give, for each width and the generator's edge (58.0, 74.5 and 98.5 mV at -40, 27 and 125 C, the worst over the corners), the least input voltage over the lengths with its length and worst point, and the least copy error at 5 uA and the least body share at 50 uA and 125 C over the lengths with their lengths.

.. list-table:: sg13_lv_pmos at the generator's edge
   :header-rows: 1

   * - W
     - Input voltage at 50 uA
     - Copy error at 5 uA
     - Body share at 125 C
   * - 10 um
     - 590.9 mV (L 0.13 um, ss, 125 C, 1.32 V)
     - 45.21 % (L 0.5 um)
     - 12.50 % (L 0.13 um)
   * - 100 um
     - 485.9 mV (L 0.13 um, ss, 125 C, 1.32 V)
     - 16.62 % (L 2 um)
     - 7.62 % (L 0.13 um)
   * - 300 um
     - 455.9 mV (L 0.13 um, ss, 125 C, 1.32 V)
     - 10.84 % (L 2 um)
     - 12.17 % (L 0.13 um)
   * - 1 mm
     - 416.3 mV (L 0.5 um, ss, 125 C, 1.32 V)
     - 7.59 % (L 2 um)
     - 19.44 % (L 0.5 um)
   * - 3 mm
     - 390.8 mV (L 0.5 um, ss, 27 C, 1.32 V)
     - 9.61 % (L 8 um)
     - 31.12 % (L 0.5 um)
   * - 30 mm
     - 374.4 mV (L 0.5 um, ss, 27 C, 1.32 V)
     - 45.41 % (L 8 um)
     - 62.14 % (L 0.5 um)

.. list-table:: sg13_hv_pmos at the generator's edge
   :header-rows: 1

   * - W
     - Input voltage at 50 uA
     - Copy error at 5 uA
     - Body share at 125 C
   * - 10 um
     - 556.7 mV (L 0.4 um, ss, 125 C, 1.32 V)
     - 47.41 % (L 0.4 um)
     - 12.33 % (L 0.4 um)
   * - 100 um
     - 371.0 mV (L 0.4 um, ss, 125 C, 1.32 V)
     - 11.64 % (L 1 um)
     - 0.18 % (L 0.4 um)
   * - 300 um
     - 326.8 mV (L 0.5 um, tt, 125 C, 1.32 V)
     - 8.08 % (L 2 um)
     - 0.12 % (L 0.4 um)
   * - 1 mm
     - 302.2 mV (L 0.5 um, tt, 125 C, 1.32 V)
     - 6.14 % (L 2 um)
     - 0.20 % (L 0.5 um)
   * - 3 mm
     - 291.0 mV (L 0.5 um, tt, 125 C, 1.32 V)
     - 5.40 % (L 4 um)
     - 0.45 % (L 0.5 um)
   * - 30 mm
     - 274.2 mV (L 1 um, tt, 125 C, 1.32 V)
     - 5.69 % (L 8 um)
     - 3.20 % (L 1 um)

What the whole lv table shows (336 rows, every edge from 50 to 100 mV and the generator's):

- Input voltage. At the generator's edge no size reaches 350 mV; the least is 374.4 mV at W = 30 mm, L = 0.5 um. Only three rows meet the row, all at W = 30 mm with the edge held at 50 mV (343.9, 345.2 and 348.7 mV at L = 0.5, 1 and 2 um, worst at ss, 27 C, 1.32 V). At that edge the copy error at 5 uA is 84 to 88 % and the body share 47 to 49 %. A generator can set such an edge, because UT ln(1 + m(1 + n)) is UT ln 3 for m = n = 1, which is 22, 28 and 38 mV at -40, 27 and 125 C. The edge then costs rows 2 and 3 what these rows show: at a 50 mV edge no size of the table has a copy error at 5 uA under 33.2 % (W = 1 mm, L = 2 um), against the 5 % of the ratio error row, and the sizes that meet the input voltage carry 47 to 49 % of their input in the well at 125 C, against 1 %.
- Ratio error. No row meets 5 %. The least of the copy error at 5 uA and the ratio error at 50 uA, taking the larger of the two, is 11.72 % (W = 300 um, L = 0.5 um, edge 90 mV), and 14.04 % at the generator's edge (W = 300 um, L = 0.5 um).
- Body current. No row meets 1 %. The least body share is 1.79 % (W = 30 um, L = 0.13 um, edge 50 mV), and 6.58 % at the generator's edge (W = 30 um, L = 0.13 um), where that size needs 531.9 mV of input voltage.

The three rows pull the width in opposite directions on sg13_lv_pmos: the input voltage falls with width, while the body share rises with it, because the well diode grows with the device and the body swing that one decade of current needs (361 mV, below) forward-biases it at 125 C. No size in the table meets any two of the three rows together.

The hv form of the mirror was sized from the hv table (:doc:`study`). At the generator's edge 25 sizes meet the input voltage row and 18 the body current row, but none meets the ratio error row (the least copy error is 5.26 % at W = 10 mm, L = 8 um). With the edge held at 100 mV at every temperature two sizes meet all three rows: W = 3 mm at L = 2 um (305.1 mV, 5.00 %, 0.61 %) and at L = 4 um (320.9 mV, 4.60 %, 0.84 %). The generator's edge is lower than 100 mV at -40 and 27 C, and a lower edge raises the copy error at 5 uA, so the hv form needs a generator whose edge stays near 100 mV when cold. Three rows of the hv table, all at W = 10 um and L = 8 um, have no input voltage and name the point in their note column: with the edge at 50 or 60 mV the device never carries 5 uA at the edge with up to 3 V on the gate, and with the edge at 100 mV it never reaches 50 uA with up to 0.9 V across it (tt, -40 C).

Hand calculation
----------------

In weak inversion the drain current rises by one decade for n UT ln(10) of gate voltage and for n UT ln(10) / (n - 1) of forward body bias, where n is the slope factor. The bound tool takes n from a gate sweep of the widest device (W = 30 mm, L = 1 um, tt, 27 C, 0.6 V across it) at the gate voltage of least slope, and compares the body swing of the same device at the same bias with the formula. ``tests/test_bound.py::test_body_swing_agrees_with_the_slope_factor`` holds the two within 15 %.

.. list-table:: Hand calculation, W = 30 mm, L = 1 um, tt, 27 C, 0.6 V across the device (``make bound`` at commit 5e9e6a7)
   :header-rows: 1

   * - Device
     - Gate slope
     - n
     - Body swing (simulated)
     - n UT ln(10) / (n - 1)
     - Difference
   * - sg13_lv_pmos
     - 72.93 mV per decade
     - 1.2246
     - 361.29 mV per decade
     - 324.72 mV per decade
     - 11.26 %
   * - sg13_hv_pmos
     - 91.59 mV per decade
     - 1.5378
     - 173.34 mV per decade
     - 170.29 mV per decade
     - 1.79 %

Both agree within 15 %. The lv device is further from the formula because its slope factor is close to 1, where a small error in n moves n / (n - 1) by much; the body swing is the simulated figure and the one the bound uses.

The lv device needs more than twice the body swing of the hv device for a decade of current, which is why the rows below are out of reach on it. A factor of 2 or a body bias of the wrong sense would show as a difference far beyond 15 %.

Two more checks hold the bound's figures to a second simulation. ``test_input_voltage_agrees_with_a_sweep_of_one_pair`` sweeps one pair (W = 1 mm, L = 1 um, edge 80 mV, tt, 27 C) in steps of 0.5 mV at the gate that the bound found, and the two input voltages agree within 0.5 mV. ``test_generator_edge_agrees_with_the_cell`` compares the EKV edge with the drain-source voltage of MB6 in the default cell at tt: 66.9, 86.2 and 114.2 mV from the model against 64.3, 80.2 and 103.6 mV in the cell at -40, 27 and 125 C (run on commit 4660767 plus the changes of the same session). The model's edge is therefore up to 10 % high at 125 C, which makes the generator rows of the bound slightly pessimistic there.

The three attempts
------------------

Each attempt is a run of the sizing study on the whole mirror (MB1 to MB7 included) at the schematic level, over the five corners and the whole grid. Its record under ``studies/attempts/`` gives the method, the bounds it changed, the command and seed that reproduce it, and for each row the best figure and where it is worst.

.. list-table::
   :header-rows: 1

   * - Attempt
     - What it searched
     - Run
     - input_voltage
     - ratio_error
     - body_current
   * - 1
     - the full search box (:doc:`study`), fingers of 1 to 10 um
     - ``make study SEED=1``, 48 trials
     - 451.7 mV (trial 3, ss, 27 C, 0.9 V, 50 uA)
     - 28.9 % (trial 3, ss, 125 C, 0.9 V, 50 uA)
     - 28.9 % (trial 3, ss, 125 C, 0.9 V)
   * - 2
     - unit width 8 to 10 um, j 3 or 4 and k 30 to 40 (pairs of 0.72 to 1.6 mm), L 1.5 to 3 um, m 1 to 4 and n 1 or 2
     - ``make study SEED=2 TRIALS=36 STUDY=attempt2 BOUNDS=studies/attempts/attempt2.toml``
     - 414.5 mV (trial 34, ss, 27 C, 0.9 V, 50 uA)
     - 23.7 % (trial 19, ss, 125 C, 0.9 V, 50 uA)
     - 21.6 % (trial 34, ss, 125 C, 0.9 V)
   * - 3
     - unit width 1 to 5 um, j 1 or 2 and k 2 to 10 (pairs of 2 to 100 um), L 6 to 8 um, tail ratio 10
     - ``make study SEED=3 TRIALS=36 STUDY=attempt3 BOUNDS=studies/attempts/attempt3.toml``
     - 787.1 mV (trial 31, ss, -40 C, 0.9 V, 50 uA)
     - 58.4 % (trial 31, ss, 125 C, 0.9 V, 50 uA)
     - 58.3 % (trial 31, ss, 125 C, 0.9 V)

Every figure is the best trial of that row among the trials that meet the reachable rows (compliance, supply, mismatch and copy_gain), at the schematic level, whatever their device count. Every size of the three attempts lies within the range for which cornerMOSlv.lib states its models (fingers of at most 10 um, L of 0.13 to 10 um). Attempt 1 is the stored study ``studies/seed1.json``, run on commit 60cc7ca on four cores in 17 minutes. Attempt 2 ran on commit 3153c78 on two cores (``taskset -c 0,1``) in 24 minutes, and attempt 3 with the study code of commit e0c889b on two cores in 31 minutes 3 seconds. All trials of each completed, and 29 of attempt 1, 22 of attempt 2 and 14 of attempt 3 meet the reachable rows. Attempt 3 already lay inside the range and is kept as it ran. Its records, written again from ``studies/attempt3.json`` with the present ranking, are unchanged.

The earlier attempts 1 and 2 searched fingers of up to 20 um, outside the range of cornerMOSlv.lib, and reached 418.8 mV, 27.8 % and 27.8 % (attempt 1) and 360.4 mV, 29.1 % and 20.1 % (attempt 2). Those figures are not the process's and are no longer quoted. A first run of the new attempt 2 with L of 0.5 to 2 um (commit 3027917) met the compliance row in none of its 36 trials, the least droop being 2.10 % against 2 %, so the box was moved to L of 1.5 to 3 um, where 22 of 36 meet it.

Attempts 2 and 3 were chosen from the bound, not at random. The bound on sg13_lv_pmos shows the input voltage falling with width and with a lower edge, so attempt 2 takes the widest pairs that the study's unit grid allows within the model's finger width (0.72 to 1.6 mm) and the lowest edge that m and n can give (m from 1 to 4, n 1 or 2, so that 1 + m(1 + n) is as small as 3). The bound also shows the body share lowest for small and long devices (1.5 % at W = 10 um, L = 8 um with a 50 mV edge at tt in the early points of the bound), so attempt 3 takes the smallest pairs at the longest lengths, with the tail ratio at its top.

Attempt 2 lowered the input voltage from 451.7 to 414.5 mV, the ratio error from 28.9 to 23.7 % and the body share from 28.9 to 21.6 %, but not to the limits. Its best trials for the three rows have m of 2 or 3 and n = 1, and none of its trials drew m = n = 1. Attempt 3 went the wrong way on all three rows: small long pairs need much more body swing for the same current, so the input voltage rose to 787.1 mV, and the body junction then carries more than half of the input at 125 C. The trials of attempt 2 that give its best figures have 382 and 496 devices, above the count of 260 for the lv form, and are not adopted.

Conclusion
----------

All three rows are out of reach on sg13_lv_pmos, and the signed-off lv form keeps the sizing of :doc:`study`.

- Input voltage (350 mV). The bound's least at the generator's edge is 374.4 mV (``make bound``, commit 5e9e6a7), and the best whole mirror reached 414.5 mV (attempt 2, trial 34, ss, 27 C, 0.9 V, 50 uA). The only sizes under 350 mV in the bound hold the edge at 50 mV. A generator with m = n = 1 sets an edge as low as that, but those sizes then fail the other two rows by a factor of 9 or more (copy error 84 to 88 %, body share 47 to 49 %).
- Ratio error (5 %). The bound's least over every size and edge is 11.72 %. The best whole mirror of the attempts reached 23.7 % (attempt 2, trial 19, ss, 125 C, 0.9 V, 50 uA).
- Body current (1 %). The bound's least over every size and edge is 1.79 %, and the best whole mirror reached 21.6 % (attempt 2, trial 34, ss, 125 C, 0.9 V).

The pending list prints the best figure reached for each row. These are schematic-level figures of attempt 2, whose trials are not drawn. The signed-off lv cell itself measures 573.3 mV, 38.3 % and 38.3 % on its extracted netlist (:doc:`mirror`), because the adopted sizing is ranked for the guard band of the reachable rows and the device count, not for these rows. The locked limits file signoff/mirror.limits.toml names the three attempt records of each row in that row's out_of_reach key:

.. list-table::
   :header-rows: 1

   * - Row
     - Records in its out_of_reach key
   * - input_voltage
     - ``studies/attempts/input_voltage_1.json``, ``input_voltage_2.json`` and ``input_voltage_3.json``
   * - ratio_error
     - ``studies/attempts/ratio_error_1.json``, ``ratio_error_2.json`` and ``ratio_error_3.json``
   * - body_current
     - ``studies/attempts/body_current_1.json``, ``body_current_2.json`` and ``body_current_3.json``

``signoff run signoff/mirror.toml --only spec`` on commit cf4dcfe with the lock copied (2026-12-26) printed each of the three rows as failed and open, with the note that it is unmet and recorded as out of reach, followed by its three records. The rows stay in signoff/pending with their best figures, because a row out of reach stays printed as unmet. The hv bound shows that the three rows can be met together on sg13_hv_pmos, and the hv form, body_mirror_pmos_hv, meets them on its extracted layout (:doc:`mirror`).
