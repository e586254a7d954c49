Rows out of reach on sg13_lv_pmos
=================================

The input voltage, ratio error and body current rows of the mirror are set by the input device itself. Its drain is tied to its well, so the input current moves the body voltage, and the body transconductance of sg13_lv_pmos is weak. This page gives the device bound that shows how far any size of that device can go, a hand calculation that checks the bound's simulation, the three sizing attempts on the whole mirror, and the conclusion for each row. The specification's limits are 350 mV for the input voltage, 5 % for the ratio error and 1 % for the body current at 125 C.

The device bound
----------------

The bound looks at the pair alone, with ideal bias, and asks what the best size can do. For each size and each edge voltage it sets the gate so that M1, with its drain and well held at VDD minus the edge voltage, carries the saturation current of 5 uA. With that gate it sweeps the voltage across M1 (drain and well tied, M2 at half supply with its well on the same node) and reads:

- the input voltage where the input current (M1's drain and the well current of M1 and M2) reaches 50 uA,
- the copy error at 5 uA, which puts M1 at the edge with M2 at half supply and the same gate and well voltage,
- the ratio error at 50 uA,
- the body share at 50 uA and 125 C (the input current that does not flow through M1's channel).

Each figure is the worst over the five corners, -40, 27 and 125 C and 0.9, 1.2 and 1.32 V. The widths run by decades from 10 um to 30 mm in fingers of 10 um, the lengths from the device's least (0.13 um on sg13_lv_pmos, 0.4 um on sg13_hv_pmos) to 8 um, and the edge voltage from 50 mV up to the highest that the generator sets, in steps of 10 mV. One more row for each size takes the edge that the generator of the default sizing sets at each corner and temperature, from the EKV model (``edge_mv`` is ``generator``). That edge is at least UT ln(1 + m(1 + n)), which is 54, 70 and 93 mV at -40, 27 and 125 C for m = 7 and n = 1.

You run the bound with ``make bound``. It writes ``studies/out_of_reach/bound_sg13_lv_pmos.csv`` and ``bound_sg13_hv_pmos.csv``, one row for each size and edge, and ``swing_DEVICE.csv`` with the hand calculation. One deck for each corner holds every size, so the models are loaded once per corner. A size that never carries 5 uA at the edge with up to 3 V on its gate, or never reaches 50 uA with up to the supply across it, gets no input voltage, fails rows 1 and 2 and names the point in its ``note`` column. A simulation that fails, or a gate that the deck set away from its own sweep, stops the bound and names the point.

BOUND_TABLE

Hand calculation
----------------

In weak inversion the drain current rises by one decade for n UT ln(10) of gate voltage and for n UT ln(10) / (n - 1) of forward body bias, where n is the slope factor. The bound tool takes n from a gate sweep of the widest device (W = 30 mm, L = 1 um, tt, 27 C, 0.6 V across it) at the gate voltage of least slope, and compares the body swing of the same device at the same bias with the formula. ``tests/test_bound.py::test_body_swing_agrees_with_the_slope_factor`` holds the two within 15 %.

SWING_TABLE

The lv device needs more than twice the body swing of the hv device for a decade of current, which is why the rows below are out of reach on it. A factor of 2 or a body bias of the wrong sense would show as a difference far beyond 15 %.

Two more checks hold the bound's figures to a second simulation. ``test_input_voltage_agrees_with_a_sweep_of_one_pair`` sweeps one pair (W = 1 mm, L = 1 um, edge 80 mV, tt, 27 C) in steps of 0.5 mV at the gate that the bound found, and the two input voltages agree within 0.5 mV. ``test_generator_edge_agrees_with_the_cell`` compares the EKV edge with the drain-source voltage of MB6 in the default cell at tt: 57.9, 74.5 and 98.0 mV from the model against 56.0, 71.4 and 89.1 mV in the cell at -40, 27 and 125 C. The model's edge is therefore up to 10 % high at 125 C, which makes the generator rows of the bound slightly pessimistic there.

The three attempts
------------------

Each attempt is a run of the sizing study on the whole mirror (MB1 to MB7 included) at the schematic level, over the five corners and the whole grid. Its record under ``studies/attempts/`` gives the method, the bounds it changed, the command and seed that reproduce it, and for each row the best figure and where it is worst.

ATTEMPTS_TABLE

Conclusion
----------

CONCLUSION
